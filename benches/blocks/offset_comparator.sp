offset_comparator threshold at the IF pins after auto-zero, found by one search run
.include $ROOT/circuits/bias.sp

.param vcm={vdd-0.8}
.param range=8m first=300n

* SUPPLIES
* The run starts from the operating point with every supply up. Bias, drivers and load
* run from their own sources so that VCC and VDDL carry the block alone.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
VBS vcc_bench 0 {vdd}
VDB vddl_bench 0 {vddl}

* BIAS
XBIAS vcc_bench 0 vbq vbrf vblo vbt vbn bias

* THRESHOLD SEARCH
* A successive approximation of the differential input, held on a bench capacitor. After each
* decision a window moves it by a quarter of the bracket towards the threshold, and the input
* then settles for 70 ns before the next strobe. A step is the window's exact area (18 ns) times
* the current, so the level after the twelfth step is the middle of a 4 uV bracket.
VWIN window 0 PULSE(0 1 {first+10n} 2n 2n 16n 100n)
BSTEP 0 search I=1p*{range/2}/18n*v(window)*pow(0.5, floor((time - {first})/100n))
+ *(1 - 2*v(dec)/v(vddl))
CSEARCH search 0 1p
RSEARCH search 0 1e12

* IF PINS
VCM cm 0 {vcm}
BSP srcp 0 V=v(cm) + v(search)/2
BSN srcn 0 V=v(cm) - v(search)/2
RSP srcp ifp 485
RSN srcn ifn 485
CIP ifp 0 2.5p
CIN ifn 0 2.5p

* CLOCKING
* Auto-zero ends on the falling strobe edge at 250 ns, as in the macro's calibration bench,
* and the first decision is taken at 300 ns.
VST strobe_src 0 PULSE(0 {vddl} 0 1n 1n 49n 100n)
XBST strobe strobe_src vddl_bench 0 sg13g2_buf_1
VAZ az_src 0 PWL(0 {vddl} {first-51n} {vddl} {first-50n} 0)
XBAZ az az_src vddl_bench 0 sg13g2_buf_1

* DEVICE UNDER TEST
XDUT vcc vddl 0 ifp ifn strobe az vbn dec offset_comparator

* REGISTER INPUT
XLOAD dec_load dec vddl_bench 0 sg13g2_buf_1
CWD dec 0 20f

* The latch's decision is resolved to about 0.01 mV only with reltol at 1e-4. At the default,
* one mismatch draw gave thresholds 0.19 mV apart for step caps of 0.05, 0.1 and 0.2 ns, and
* at 0.2 ns a preamp HBT stopped the run ('timestep too small') near a metastable decision.
.options reltol=1e-4

.control
save v(dec) v(search) i(VCC) i(VDL)
tran 0.1n 1.46u 0 0.1n
meas tran vcc_avg avg i(VCC) from=50n to=250n
meas tran vddl_avg avg i(VDL) from=290n to=490n
meas tran threshold find v(search) at=1.46u
let offset_mv = threshold*1e3
let icc_ma = -vcc_avg*1e3
let iddl_ua = -vddl_avg*1e6
echo "offset_mv = $&offset_mv"
echo "icc_ma = $&icc_ma"
echo "iddl_ua = $&iddl_ua"
.endc

.end
