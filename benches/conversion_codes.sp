duccalmix conversion gain at trim codes +31 and -31
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* Both supplies rise from zero, so the operating point is the trivial one at zero
* supply; a full-supply operating point of the whole macro does not converge in
* ngspice at 3.6 V or at -40 C. The LO starts once the macro's 0.5 us settle time
* has passed after the supplies are up.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XLO lop lon lo_source level=0 start=700n
XRF rfp rfn rf_source start=760n step=200n period=400n small=-30 large=-10
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=700n second=1160n
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog
XPACE step_pacer start=700n

.options klu

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 1n 1.55u 0 1n
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata codes.dat vif vrf
.endc
.end
