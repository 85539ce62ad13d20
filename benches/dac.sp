duccalmix offset DAC span at the IF pins
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* The run starts from the operating point at code 0 with both supplies up. The LO
* starts at 60 ns, once the supply current has been read twice, and every later
* event keeps its old distance from the LO start (codes +31 at 260 ns and -31 at
* 460 ns, end at 660 ns).
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0 delay=60n start=60n
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=260n second=460n
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog
XPACE step_pacer start=60n

* KLU at the default reltol finds the operating point at the three corners, where
* reltol=1e-4 fails it on the conversion bench's slow_cold netlist.
* rshunt (1 Tohm from every node to ground) lets KLU find the operating point on every draw
* (design notes, "Operating point on two new mismatch draws").
.options klu rshunt=1e12

.control
save v(ifp) v(ifn) i(vcc)
save @q.x1.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xcore.xrf_xqt8.qnpn13g2[ic]
tran 1n 660n 0 1n

* OPERATING POINT
* A missing tail probe stops the run before the record is written.
let probed = 0
let tail = @q.x1.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt8.qnpn13g2[ic]
let probed = length(tail) > 0
if probed = 0
  echo "error: a tail HBT probe is missing"
  quit 1
end
let first_tail_ma = tail[0] * 1e3
let first_icc_ma = -i(vcc)[0] * 1e3
meas tran icc_held find i(vcc) at=55n
let icc_drift_pct = (-icc_held * 1e3 - first_icc_ma) / first_icc_ma * 100
echo "first_tail_ma = $&first_tail_ma"
echo "first_icc_ma = $&first_icc_ma"
echo "icc_drift_pct = $&icc_drift_pct"

* RECORD
let vif = v(ifp) - v(ifn)
wrdata dac.dat vif
.endc
.end
