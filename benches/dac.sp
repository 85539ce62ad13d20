duccalmix offset DAC span at the IF pins
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 az strobe vddl 0 code_sequence first=300n second=600n
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 dec duccalmix_analog

.control
save v(ifp) v(ifn)
tran 20p 900n 0 20p
let vif = v(ifp) - v(ifn)
wrdata dac.dat vif
.endc
.end
