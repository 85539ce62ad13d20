duccalmix model block run: RF pair, quad held by DC, IF network and comparator poles
.include $ROOT/benches/fixtures.sp

* SUPPLIES AND BIAS
* Both supplies rise from zero, because a full-supply operating point of the
* bias does not converge at every corner, and settle for 0.5 us.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias

* CORE AND IF NETWORK
* As in the analog top, with the limiter replaced by DC at the quad bases.
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
XCWIP ifp 0 cparasitic c=40f
XCWIN ifn 0 cparasitic c=40f
XLOAD ifp ifn if_load
XDAC vcc vddl 0 ifp ifn vbn c5 c4 c3 c2 c1 c0 half offset_dac
XCMP vcc vddl 0 ifp ifn strobe az vbn dec offset_comparator
XB5 c5 0 vddl 0 sg13g2_buf_1
XB4 c4 0 vddl 0 sg13g2_buf_1
XB3 c3 0 vddl 0 sg13g2_buf_1
XB2 c2 0 vddl 0 sg13g2_buf_1
XB1 c1 0 vddl 0 sg13g2_buf_1
XB0 c0 0 vddl 0 sg13g2_buf_1
XBH half 0 vddl 0 sg13g2_buf_1
XBA az 0 vddl 0 sg13g2_buf_1
XBS strobe 0 vddl 0 sg13g2_buf_1
XLD dec_load dec vddl 0 sg13g2_buf_1

* STIMULUS
* Windows of 100 ns from 700 ns: LO +0.3 and -0.3 V with the RF pins shorted,
* then -0.3 and +0.3 V with +10 mV across the RF pins, -10 mV at +0.3 V (the
* RF step that gives the poles), 10 uA sunk from IFP (the load), and from
* 1300 ns the LO swept in 40 ns steps at +10 mV (the switching curve).
VRD rfp rfn PWL(0 0 900n 0 901n 10m 1100n 10m 1101n -10m 1200n -10m 1201n 0 1300n 0 1301n 10m)
BLO lo_diff 0 V=v(lo_sweep)
VLO lo_sweep 0 PWL(0 0.3 800n 0.3 801n -0.3 1000n -0.3 1001n 0.3 1300n 0.3 1301n 0
+ 1340n 0 1341n 0.01 1380n 0.01 1381n 0.02 1420n 0.02 1421n 0.03 1460n 0.03 1461n 0.045
+ 1500n 0.045 1501n 0.06 1540n 0.06 1541n 0.08 1580n 0.08 1581n 0.1 1620n 0.1 1621n 0.13
+ 1660n 0.13 1661n 0.17 1700n 0.17 1701n 0.22)
BQP loqp_src 0 V=v(vbq) + v(lo_diff)/2
BQN loqn_src 0 V=v(vbq) - v(lo_diff)/2
RQP loqp_src loqp 150
RQN loqn_src loqn 150
ITEST ifp 0 PWL(0 0 1200n 0 1201n 10u 1300n 10u 1301n 0)

.control
save v(ifp) v(ifn) v(xcmp.inp) v(xcmp.inn) v(xcmp.prep) v(xcmp.pren) v(rfp) v(rfn) v(loqp) v(loqn)
tran 0.1n 1740n 0 1n
let vif = v(ifp) - v(ifn)
let vinput = v(xcmp.inp) - v(xcmp.inn)
let vpreamp = v(xcmp.prep) - v(xcmp.pren)

let vrf = v(rfp) - v(rfn)
let vlo = v(loqp) - v(loqn)
wrdata core_dc.dat vif vinput vpreamp vrf vlo
.endc
.end
