* Bench sources and loads shared by the macro benches

* LO SOURCE
* 100 ohm differential, AC coupled; level is the available power in dBm, which
* the macro's 100 ohm termination receives. Off until start.
.subckt lo_source LOP LON level=0 delay=0 start=1u
BP SP 0 V=(time < {start} ? 0 : {sqrt(800e-3*pow(10, level/10))/2}*sin(2*3.14159265*440e6*(time-{delay})))
BN SN 0 V=-v(SP)
RP SP CP 50
RN SN CN 50
CP CP LOP 10p
CN CN LON 10p
.ends lo_source

* LO LEVEL STEPS
* -3, 0 and +3 dBm available, dwell each from start, repeating. Each new level is
* reached over 10 ns, so the amplitude never steps inside one LO period.
.subckt lo_steps LOP LON start=1u dwell=300n
.func level_amplitude(k) {sqrt(800e-3)*pow(10, (3*k - 3)/20)}
BT T 0 V=max(time - {start}, 0)
BK K 0 V=floor(v(T)/{dwell}) - 3*floor(v(T)/{3*dwell})
BS S 0 V=(time < {start} ? 0 : ((v(T) < {dwell} ? 0 : level_amplitude(v(K) + 2 - 3*floor((v(K) + 2)/3)))
+ + (level_amplitude(v(K)) - (v(T) < {dwell} ? 0 : level_amplitude(v(K) + 2 - 3*floor((v(K) + 2)/3))))
+ * min((v(T) - {dwell}*floor(v(T)/{dwell}))/10n, 1)) * sin(2*3.14159265*440e6*time))
BP SP 0 V=v(S)/2
BN SN 0 V=-v(S)/2
RP SP CP 50
RN SN CN 50
CP CP LOP 10p
CN CN LON 10p
.ends lo_steps

* RF SOURCE
* Off until start, then small (dBm) for step and large for the rest of each
* period. The gates fall on whole RF periods, so the tone starts and changes
* level at a zero crossing. The coupling is the macro's largest allowed, 5 pF a pin.
.subckt rf_source RFP RFN start=1 step=1 period=1 small=-30 large=-10
BS S 0 V=(time < {start} ? 0 : ((time-{start}) - {period}*floor((time-{start})/{period}) < {step} ?
+ {sqrt(200e-3*pow(10, small/10))} : {sqrt(200e-3*pow(10, large/10))})) * sin(2*3.14159265*450e6*time)
BP SP 0 V=v(S)/2
BN SN 0 V=-v(S)/2
RP SP CP 50
RN SN CN 50
CP CP RFP 5p
CN CN RFN 5p
.ends rf_source

* TRIM CODE
* Codes 0, +31 and -31 in turn through kit buffers, auto-zero open, the half-LSB
* sink off and the strobe stopped, as the macro stands after calibration.
.subckt code_sequence C5 C4 C3 C2 C1 C0 HALF AZ STROBE VDDL VSS first=300n second=600n
BSIGN SS 0 V=(time > {first} && time < {second}) ? v(VDDL) : 0
BMAG SM 0 V=(time > {first}) ? v(VDDL) : 0
XB5 C5 SS VDDL VSS sg13g2_buf_1
XB4 C4 SM VDDL VSS sg13g2_buf_1
XB3 C3 SM VDDL VSS sg13g2_buf_1
XB2 C2 SM VDDL VSS sg13g2_buf_1
XB1 C1 SM VDDL VSS sg13g2_buf_1
XB0 C0 SM VDDL VSS sg13g2_buf_1
XBH HALF VSS VDDL VSS sg13g2_buf_1
XBA AZ VSS VDDL VSS sg13g2_buf_1
XBS STROBE VSS VDDL VSS sg13g2_buf_2
.ends code_sequence

* IF LOAD
* Input of the following filter.
.subckt if_load IFP IFN
R IFP IFN 20k
CP IFP 0 1p
CN IFN 0 1p
.ends if_load

* CLOCK AND RESET
* 10 MHz with 1 ns edges; reset is released 1 ns after the rising edge at release.
.subckt clock_reset CLK RST_N VDDL release=300n
VC SC 0 PULSE(0 1 0 1n 1n 49n 100n)
BC SCL 0 V=v(SC)*v(VDDL)
RC SCL CLK 50
VR SR 0 PWL(0 0 {release+1n} 0 {release+2n} 1)
BR SRL 0 V=v(SR)*v(VDDL)
RR SRL RST_N 50
.ends clock_reset

* STEP PACER
* A behavioural sine sets no breakpoints, so the benches run with a 1 ns step cap
* and this pulse puts steps breakpoints on every LO period from start on. Sixteen
* cost about half the timepoints of a 40 ps cap and read the gain within 0.02 dB.
.subckt step_pacer start=700n steps=16
VPACE PACE 0 PULSE(0 1 {start} {2.272727n/steps} {2.272727n/steps} {2.272727n/steps} {4*2.272727n/steps})
RPACE PACE 0 1k
.ends step_pacer

* LTE PACER
* Four isolated dummy nodes, each a behavioural sine of freq across 1 pF,
* spaced by an eighth of a period. Their truncation-error control holds every
* step after start near a tenth of a period without setting a breakpoint (a
* breakpoint cuts the next step to a tenth) and without cutting the integration
* order, so a bench under a 1 ns cap takes small steps only from start on.
* Before start the nodes are constant and cost nothing. The step scales as
* (trtol * reltol)^(1/3) / freq, so freq is set per deck: 2 GHz gives about
* 40 ps at reltol 1e-3 with trtol 7 and gear, as the configuration runs.
.subckt lte_pacer start=940n freq=2e9
BLP0 LP0 0 V = 2 + sin(6.283185307*{freq}*max(time-{start}, 0) + 0.0000000000)
BLP1 LP1 0 V = 2 + sin(6.283185307*{freq}*max(time-{start}, 0) + 0.7853981634)
BLP2 LP2 0 V = 2 + sin(6.283185307*{freq}*max(time-{start}, 0) + 1.5707963268)
BLP3 LP3 0 V = 2 + sin(6.283185307*{freq}*max(time-{start}, 0) + 2.3561944902)
CLP0 LP0 0 1p
CLP1 LP1 0 1p
CLP2 LP2 0 1p
CLP3 LP3 0 1p
.ends lte_pacer
