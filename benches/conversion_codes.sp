duccalmix conversion gain at trim codes 0, +31 and -31
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0
XRF rfp rfn rf_source start=0 step=300n period=600n small=-30 large=-10
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 az strobe vddl 0 code_sequence first=600n second=1200n
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 dec duccalmix_analog

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 20p 1.8u 0 20p
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata codes.dat vif vrf
.endc
.end
