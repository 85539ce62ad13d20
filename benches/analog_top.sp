duccalmix analog top drawn and extracted as one cell, code held at 0
.include $ROOT/benches/fixtures.sp

* The extracted top stands for duccalmix_analog, wiring between the blocks included. The
* code is held at 0 with the auto-zero switch open and the strobe stopped, as after DONE,
* and the run starts from the operating point as the conversion bench does. It ends after
* the one -30 dBm window at 210 ns, as the row needs no compression figure.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0 delay=60n start=60n
XRF rfp rfn rf_source start=120n step=1 period=2 small=-30
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=1 second=1
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog

* rshunt ties every node to ground through 1 Tohm. Without it KLU stopped at the first step
* after the operating point at tt ('timestep too small' on a comparator preamp HBT), and Sparse
* took up to 286 s a run.
.options klu rshunt=1e12

.control
save v(ifp) v(ifn) v(rfp) v(rfn) i(vcc)
tran 25p 311n 0 25p

* OPERATING POINT
let first_icc_ma = -i(vcc)[0] * 1e3
meas tran icc_held find i(vcc) at=55n
let icc_drift_pct = (-icc_held * 1e3 - first_icc_ma) / first_icc_ma * 100
echo "first_icc_ma = $&first_icc_ma"
echo "icc_drift_pct = $&icc_drift_pct"

* RECORD
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata analog_top.dat vif vrf
.endc
.end
