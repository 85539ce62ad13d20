duccalmix model block run: limited LO at the quad bases
.include $ROOT/benches/fixtures.sp

* SUPPLIES AND BIAS
VCC vcc 0 PWL(0 0 200n {vdd})
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias

* LIMITER WITH ITS LOAD
* The quad loads the limiter's coupling capacitors, so the core is in place with
* the RF muted. The IF average over whole LO periods is the offset with the quad
* switching, which holds the quad's share of it.
XLO lop lon lo_source level=0 start=700n
XLIM vcc 0 lop lon vblo vbq vbn loqp loqn lo_limiter
XRF rfp rfn rf_source start=10u step=10u
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
XLOAD ifp ifn if_load
XPACE step_pacer start=700n steps=32

.control
save v(loqp) v(loqn) v(ifp) v(ifn)
tran 1n 950n 0 1n
let vlo = v(loqp) - v(loqn)
let vif = v(ifp) - v(ifn)
wrdata lo_drive.dat vlo vif
.endc
.end
