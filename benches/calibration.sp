duccalmix calibration from reset, RF muted
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp
.include $ROOT/circuits/duccalmix.sp
.param lo_delay=0

* SUPPLIES AND SETTLE
* Both supplies rise from zero, so the operating point is the trivial one at zero
* supply; a full-supply operating point of the whole macro does not converge in
* ngspice at 3.6 V or at -40 C. Reset is released once the macro's 0.5 us settle
* time has passed after the supplies are up. The LO starts 100 ns before auto-zero
* ends, which is all the IF nodes and the comparator poles need to settle with the
* quad switching.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XCLK clk rst_n vddl clock_reset release=800n
XLO lop lon lo_source level=0 delay={lo_delay} start=950n
XRF rfp rfn rf_source start=10u step=10u
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn clk rst_n done c5 c4 c3 c2 c1 c0 duccalmix

* The 50 ps cap holds the whole run. A 1 ns cap with a breakpoint at the LO start
* stalled ('timestep too small') in the limiter at tt, and breakpoints every 50 ps
* from the LO start, through the step pacer, took longer than the cap alone.
.options klu

.control
save v(ifp) v(ifn) v(rst_n) v(done) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0) i(vcc) i(vdl) v(vcc) v(vddl) v(x1.xa.xcmp.latp) v(x1.xa.xcmp.latn)
tran 50p 1.75u 0 50p
let vif = v(ifp) - v(ifn)

* MEASURE
* AZ falls at 1.05 us and the first trial code lands at 1.15 us, so the offset
* before trim is taken in between, once the IF pins have recovered from the
* auto-zero load. Windows hold whole LO periods, so the coherent ripple averages out.
meas tran before avg vif from=1090n to=1140n
meas tran after avg vif from=1700n to=1750n
meas tran release_at when v(rst_n)=0.6 rise=1
meas tran done_at when v(done)=0.6 rise=1
meas tran pcc avg i(vcc) from=1700n to=1750n
meas tran pddl avg i(vdl) from=1700n to=1750n

* The latch gates must have reached the reference by the end of auto-zero, which
* falls at 1.05 us, or the difference left on them shifts every decision.
let latch_gates = v(x1.xa.xcmp.latp) - v(x1.xa.xcmp.latn)
meas tran az_residual find latch_gates at=1049n
let offset_before_mv = before * 1e3
let offset_after_mv = after * 1e3
let az_residual_mv = az_residual * 1e3
let cal_time_us = (done_at - release_at) * 1e6
let power_mw = -(pcc * v(vcc)[length(v(vcc)) - 1] + pddl * v(vddl)[length(v(vddl)) - 1]) * 1e3
let magnitude = (v(c4) gt 0.6)*16 + (v(c3) gt 0.6)*8 + (v(c2) gt 0.6)*4 + (v(c1) gt 0.6)*2 + (v(c0) gt 0.6)
let signed = magnitude * (2*(v(c5) gt 0.6) - 1)
meas tran code find signed at=1.74u

* The datasheet's calibration waveform
wrdata calibration.dat vif signed
echo "offset_before_mv = $&offset_before_mv"
echo "offset_after_mv = $&offset_after_mv"
echo "cal_time_us = $&cal_time_us"
echo "power_mw = $&power_mw"
echo "code = $&code"
echo "az_residual_mv = $&az_residual_mv"
.endc
.end
