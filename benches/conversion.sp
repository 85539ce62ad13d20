duccalmix conversion gain in the trimmed state
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* The nominal macro calibrates to code 0, so the analog top is held there with
* the auto-zero switch open and the strobe stopped, as after DONE. The run starts
* from the operating point with both supplies up. The LO starts at 60 ns, once the
* supply current has been read twice, and every later event keeps its old distance
* from the LO start, so the waveform is the ramped deck's shifted by 640 ns.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0 delay=60n start=60n
XRF rfp rfn rf_source start=120n step=200n period=1 small=-30 large=-10
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=1 second=1
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog

* KLU at the default reltol found the operating point on every netlist of the bench,
* where reltol=1e-4 fails it at slow_cold and at tt, 3.0 V, 125 C. A 25 ps cap over
* the whole run, without the step pacer, then reads the gain and the LO feedthrough
* as close to a 12.5 ps run at reltol=1e-4 as the old ramped deck did.
* rshunt (1 Tohm from every node to ground) lets KLU find the operating point on every draw
* (design notes, "Operating point on two new mismatch draws").
.options klu rshunt=1e12

.control
save v(ifp) v(ifn) v(rfp) v(rfn) i(vcc)
save @q.x1.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xcore.xrf_xqt8.qnpn13g2[ic]
tran 25p 510n 0 25p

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
let vrf = v(rfp) - v(rfn)
wrdata conversion.dat vif vrf
.endc
.end
