duccalmix core conversion gain, drawn core with the bias and the LO limiter
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/bias.sp
.include $ROOT/circuits/lo_limiter.sp

* The run starts from the operating point with the supply up.
VCC vcc 0 {vdd}
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias
XLO lop lon lo_source level=0 delay=60n start=60n
XLIM vcc 0 lop lon vblo vbq vbn loqp loqn lo_limiter
XRF rfp rfn rf_source start=260n step=150n period=1 small=-30 large=-10
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
XLOAD ifp ifn if_load

XPACE step_pacer start=60n

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 1n 560n 0 1n
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata core.dat vif vrf
.endc
.end
