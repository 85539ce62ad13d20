duccalmix offset DAC steps at the latch input, 16 and 8 LSB
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* The search changes the code on a falling clock edge and strobes 50 ns later,
* less the buffer and level-shifter delays, so a step that brings the residue to
* zero must have settled at the latch gates by then. The LO is off, so the coherent
* ripple does not hide the settling tail. After auto-zero at code 0 the code steps
* to +16 and back to 0, then to -8 and back to 0, each back step read 1 ns before
* the next strobe against the level held two cycles later; code +1 at the end
* gives the size of one LSB at the latch gates.
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XLO lop lon lo_source level=0 start=10u
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog

* REGISTER OUTPUTS
* Kit buffers drive every digital input of the analog top, as the register's do. The
* levels step through PWL sources, whose breakpoints the solver meets. From 10 ns
* before the first strobe the LTE pacer holds the step near 40 ps, as the old 50 ps
* cap did (with a 200 ps cap the run stalled, 'timestep too small', at fast_hot);
* the supply ramp and settle before it run under a 1 ns cap.
VSTB strobe_src 0 PULSE(0 1 700n 1n 1n 49n 100n)
BSTB strobe_level 0 V=v(strobe_src)*v(vddl)
VAZ az_src 0 PWL(0 1 750n 1 750.1n 0)
VB5 sign_src 0 PWL(0 0 850n 0 850.1n 1 1050n 1 1050.1n 0 1650n 0 1650.1n 1)
VB4 bit4_src 0 PWL(0 0 850n 0 850.1n 1 1050n 1 1050.1n 0)
VB3 bit3_src 0 PWL(0 0 1250n 0 1250.1n 1 1450n 1 1450.1n 0)
VB0 bit0_src 0 PWL(0 0 1650n 0 1650.1n 1)
BAZ az_level 0 V=v(az_src)*v(vddl)
B5 sign_level 0 V=v(sign_src)*v(vddl)
B4 bit4_level 0 V=v(bit4_src)*v(vddl)
B3 bit3_level 0 V=v(bit3_src)*v(vddl)
B0 bit0_level 0 V=v(bit0_src)*v(vddl)
XBS strobe strobe_level vddl 0 sg13g2_buf_2
XBA az az_level vddl 0 sg13g2_buf_1
XB5 c5 sign_level vddl 0 sg13g2_buf_1
XB4 c4 bit4_level vddl 0 sg13g2_buf_1
XB3 c3 bit3_level vddl 0 sg13g2_buf_1
XB2 c2 0 vddl 0 sg13g2_buf_1
XB1 c1 0 vddl 0 sg13g2_buf_1
XB0 c0 bit0_level vddl 0 sg13g2_buf_1
XBH half 0 vddl 0 sg13g2_buf_1
XLD dec_load dec vddl 0 sg13g2_buf_1

XPACE lte_pacer start=690n freq=2e9
.options klu

.control
save v(x1.xcmp.latp) v(x1.xcmp.latn)
tran 50p 1.9u 0 1n
let latch = v(x1.xcmp.latp) - v(x1.xcmp.latn)

* MEASURE
meas tran back16 find latch at=1099n
meas tran zero16 find latch at=1249n
meas tran back8 find latch at=1499n
meas tran zero8 find latch at=1599n
meas tran one find latch at=1899n
let lsb = one - zero8
let step16_error_lsb = (back16 - zero16) / lsb
let step8_error_lsb = (back8 - zero8) / lsb
let step_error_lsb = max(abs(step16_error_lsb), abs(step8_error_lsb))
let latch_lsb_mv = lsb * 1e3
echo "latch_lsb_mv = $&latch_lsb_mv"
echo "step16_error_lsb = $&step16_error_lsb"
echo "step8_error_lsb = $&step8_error_lsb"
echo "step_error_lsb = $&step_error_lsb"
.endc
.end
