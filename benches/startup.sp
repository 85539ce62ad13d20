duccalmix start-up on a slow supply ramp, LO off
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp

* Both supplies rise from zero together over 10 us; reset stays asserted and
* the clock is stopped, so only the analog blocks draw current.
VCC vcc 0 PWL(0 0 10u {vdd})
VDL vddl 0 PWL(0 0 10u {vddl})
XLO lop lon lo_source level=-200
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn 0 0 done c5 c4 c3 c2 c1 c0 duccalmix

.control
save i(vcc) v(vcc) v(x1.xa.vbt) v(x1.xa.vbn) v(x1.xa.vbq) v(x1.xa.vbrf) v(x1.xa.vblo)
tran 5n 12u 0 5n
meas tran icc avg i(vcc) from=11.5u to=12u
meas tran vbt_v find v(x1.xa.vbt) at=12u
meas tran vbn_v find v(x1.xa.vbn) at=12u
meas tran vbq find v(x1.xa.vbq) at=12u
meas tran vbrf find v(x1.xa.vbrf) at=12u
meas tran vblo find v(x1.xa.vblo) at=12u
meas tran supply find v(vcc) at=12u
let icc_ma = -icc * 1e3
let kq = vbq / supply
let krf = vbrf / supply
let klo = vblo / supply
echo "icc_ma = $&icc_ma"
echo "kq = $&kq"
echo "krf = $&krf"
echo "klo = $&klo"
.endc
.end
