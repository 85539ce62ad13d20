duccalmix conversion gain in the trimmed state
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* The nominal macro calibrates to code 0, so the analog top is held there with
* the auto-zero switch open and the strobe stopped, as after DONE. Both supplies
* rise from zero, because a full-supply operating point of the whole macro does
* not converge in ngspice at 3.6 V or at -40 C, and the LO starts once the
* macro's 0.5 us settle time has passed after the supplies are up.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XLO lop lon lo_source level=0 start=700n
XRF rfp rfn rf_source start=760n step=200n period=1 small=-30 large=-10
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=1 second=1
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog
XPACE step_pacer start=700n

.options klu
* With the drawn blocks the run at tt, 3.6 V, 125 C stopped 119 ns into the supply ramp
* ('timestep too small' on a self-heating tail HBT); a tighter reltol lets it finish.
.options reltol=1e-4

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 1n 1.15u 0 1n
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata conversion.dat vif vrf
.endc
.end
