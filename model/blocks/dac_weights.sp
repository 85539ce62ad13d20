duccalmix model block run: offset DAC weights into IF nodes held at their operating level
.include $ROOT/benches/fixtures.sp

* SUPPLIES AND BIAS
VCC vcc 0 PWL(0 0 200n {vdd})
VDL vddl 0 PWL(0 0 200n {vddl})
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias

* IF NODES
* Held 0.77 V below VCC, the load drop at the core's 1.5 mA a side; the
* sources' currents are the DAC's.
BHP ifp_hold 0 V=v(vcc) - 0.77
BHN ifn_hold 0 V=v(vcc) - 0.77
VSP ifp_hold ifp 0
VSN ifn_hold ifn 0
XDAC vcc vddl 0 ifp ifn vbn c5 c4 c3 c2 c1 c0 half offset_dac

* CODES
* 40 ns each from 700 ns: zero, then each magnitude bit alone with the sign
* high (sinking from IFP), then each alone with the sign low, then HALF alone
* with the sign high (sinking from IFN) and with the sign low.
VS5 sign_src 0 PWL(0 0 740n 0 740.1n 1 940n 1 940.1n 0 1140n 0 1140.1n 1 1180n 1 1180.1n 0)
VS4 bit4_src 0 PWL(0 0 900n 0 900.1n 1 940n 1 940.1n 0 1100n 0 1100.1n 1 1140n 1 1140.1n 0)
VS3 bit3_src 0 PWL(0 0 860n 0 860.1n 1 900n 1 900.1n 0 1060n 0 1060.1n 1 1100n 1 1100.1n 0)
VS2 bit2_src 0 PWL(0 0 820n 0 820.1n 1 860n 1 860.1n 0 1020n 0 1020.1n 1 1060n 1 1060.1n 0)
VS1 bit1_src 0 PWL(0 0 780n 0 780.1n 1 820n 1 820.1n 0 980n 0 980.1n 1 1020n 1 1020.1n 0)
VS0 bit0_src 0 PWL(0 0 740n 0 740.1n 1 780n 1 780.1n 0 940n 0 940.1n 1 980n 1 980.1n 0)
VSH half_src 0 PWL(0 0 1140n 0 1140.1n 1)
B5 sign_level 0 V=v(sign_src)*v(vddl)
B4 bit4_level 0 V=v(bit4_src)*v(vddl)
B3 bit3_level 0 V=v(bit3_src)*v(vddl)
B2 bit2_level 0 V=v(bit2_src)*v(vddl)
B1 bit1_level 0 V=v(bit1_src)*v(vddl)
B0 bit0_level 0 V=v(bit0_src)*v(vddl)
BH half_level 0 V=v(half_src)*v(vddl)
XB5 c5 sign_level vddl 0 sg13g2_buf_1
XB4 c4 bit4_level vddl 0 sg13g2_buf_1
XB3 c3 bit3_level vddl 0 sg13g2_buf_1
XB2 c2 bit2_level vddl 0 sg13g2_buf_1
XB1 c1 bit1_level vddl 0 sg13g2_buf_1
XB0 c0 bit0_level vddl 0 sg13g2_buf_1
XBH half half_level vddl 0 sg13g2_buf_1

.control
save i(VSP) i(VSN)
tran 0.5n 1220n 0 1n
let sink_ifp = i(VSP)
let sink_ifn = i(VSN)
wrdata dac_weights.dat sink_ifp sink_ifn
.endc
.end
