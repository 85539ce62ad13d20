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
* gives the size of one LSB at the latch gates. The run starts from the operating
* point with both supplies up and auto-zero closed, and the first strobe comes at
* 60 ns, once the supply current has been read twice.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0 start=10u
XRF rfp rfn rf_source
XLOAD ifp ifn if_load
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog

* REGISTER OUTPUTS
* Kit buffers drive every digital input of the analog top, as the register's do. The
* levels step through PWL sources, whose breakpoints the solver meets. From 10 ns
* before the first strobe the LTE pacer holds the step near 40 ps, as the old 50 ps
* cap did (with a 200 ps cap the run stalled, 'timestep too small', at fast_hot);
* the two current readings before it run under a 1 ns cap.
VSTB strobe_src 0 PULSE(0 1 60n 1n 1n 49n 100n)
BSTB strobe_level 0 V=v(strobe_src)*v(vddl)
VAZ az_src 0 PWL(0 1 110n 1 110.1n 0)
VB5 sign_src 0 PWL(0 0 210n 0 210.1n 1 410n 1 410.1n 0 1010n 0 1010.1n 1)
VB4 bit4_src 0 PWL(0 0 210n 0 210.1n 1 410n 1 410.1n 0)
VB3 bit3_src 0 PWL(0 0 610n 0 610.1n 1 810n 1 810.1n 0)
VB0 bit0_src 0 PWL(0 0 1010n 0 1010.1n 1)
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

XPACE lte_pacer start=50n freq=2e9

* KLU at the default reltol finds the operating point at the three corners, where
* reltol=1e-4 fails it on the conversion bench's slow_cold netlist.
* rshunt (1 Tohm from every node to ground) lets KLU find the operating point on every draw
* (design notes, "Operating point on two new mismatch draws").
.options klu rshunt=1e12

.control
save v(x1.xcmp.latp) v(x1.xcmp.latn) i(vcc)
save @q.x1.xcore.xrf_xqt1.qnpn13g2[ic] @q.x1.xcore.xrf_xqt2.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt3.qnpn13g2[ic] @q.x1.xcore.xrf_xqt4.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt5.qnpn13g2[ic] @q.x1.xcore.xrf_xqt6.qnpn13g2[ic]
save @q.x1.xcore.xrf_xqt7.qnpn13g2[ic] @q.x1.xcore.xrf_xqt8.qnpn13g2[ic]
tran 50p 1.26u 0 1n
let latch = v(x1.xcmp.latp) - v(x1.xcmp.latn)

* OPERATING POINT
* A missing tail probe stops the run before any figure is printed.
let probed = 0
let tail = @q.x1.xcore.xrf_xqt1.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt2.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt3.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt4.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt5.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt6.qnpn13g2[ic]
+ + @q.x1.xcore.xrf_xqt7.qnpn13g2[ic] + @q.x1.xcore.xrf_xqt8.qnpn13g2[ic]
let probed = length(tail) > 0
if probed = 0
  echo "error: a tail HBT probe is missing"
  quit 1
end
let first_tail_ma = tail[0] * 1e3
let first_icc_ma = -i(vcc)[0] * 1e3
meas tran icc_held find i(vcc) at=55n
let icc_drift_pct = (-icc_held * 1e3 - first_icc_ma) / first_icc_ma * 100

* MEASURE
meas tran back16 find latch at=459n
meas tran zero16 find latch at=609n
meas tran back8 find latch at=859n
meas tran zero8 find latch at=959n
meas tran one find latch at=1259n
let lsb = one - zero8
let step16_error_lsb = (back16 - zero16) / lsb
let step8_error_lsb = (back8 - zero8) / lsb
let step_error_lsb = max(abs(step16_error_lsb), abs(step8_error_lsb))
let latch_lsb_mv = lsb * 1e3
echo "latch_lsb_mv = $&latch_lsb_mv"
echo "step16_error_lsb = $&step16_error_lsb"
echo "step8_error_lsb = $&step8_error_lsb"
echo "step_error_lsb = $&step_error_lsb"
echo "first_tail_ma = $&first_tail_ma"
echo "first_icc_ma = $&first_icc_ma"
echo "icc_drift_pct = $&icc_drift_pct"
.endc
.end
