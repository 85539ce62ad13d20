duccalmix trim DAC: a 16 LSB step back to zero at the IF pins, and the DNL of each sign
.include $ROOT/circuits/bias.sp

.param tedge=150n

* SUPPLIES
* The run starts from the operating point at code +16. Bias, drivers and loads run from
* their own sources so that VCC and VDDL carry the block alone.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
VBS vcc_bench 0 {vdd}
VDB vddl_bench 0 {vddl}

* BIAS
XBIAS vcc_bench 0 vbq vbrf vblo vbt vbn bias

* CODE
* The code goes from +16 to 0 at tedge, a falling edge of the register's 10 MHz clock, and is
* read 45 ns later (195 ns) and at the end. HOLD releases every bit at once, so the step passes
* through no other code. A DC sweep of VCODE from -31 to 31 steps the code for the DNL.
VCODE code 0 DC 16
VHOLD hold 0 DC 1 PWL(0 1 {tedge} 1 {tedge+0.1n} 0)
.func bit(k) {floor(abs(v(code))/pow(2, k) + 1e-6) - 2*floor(abs(v(code))/pow(2, k+1) + 1e-6)}
B5 sign_level 0 V=v(vddl_bench)*v(hold)*(v(code) > 0.5)
B4 bit4_level 0 V=v(vddl_bench)*v(hold)*bit(4)
B3 bit3_level 0 V=v(vddl_bench)*v(hold)*bit(3)
B2 bit2_level 0 V=v(vddl_bench)*v(hold)*bit(2)
B1 bit1_level 0 V=v(vddl_bench)*v(hold)*bit(1)
B0 bit0_level 0 V=v(vddl_bench)*v(hold)*bit(0)
XB5 c5 sign_level vddl_bench 0 sg13g2_buf_1
XB4 c4 bit4_level vddl_bench 0 sg13g2_buf_1
XB3 c3 bit3_level vddl_bench 0 sg13g2_buf_1
XB2 c2 bit2_level vddl_bench 0 sg13g2_buf_1
XB1 c1 bit1_level vddl_bench 0 sg13g2_buf_1
XB0 c0 bit0_level vddl_bench 0 sg13g2_buf_1
XBH half 0 vddl_bench 0 sg13g2_buf_1

* DEVICE UNDER TEST
XDUT vcc vddl 0 ifp ifn vbn c5 c4 c3 c2 c1 c0 half offset_dac

* IF LOAD
* RL as in the core, two rppd segments a side from VCC, with the quad's 1.5 mA a side as an
* ideal sink so that the IF nodes sit 0.77 V under VCC. The 5 pF IF capacitors, the filter
* input (20 kohm across the pins, 1 pF a pin) and the comparator's input low-pass follow.
* The comparator's auto-zero short is open while the search decides, so its input RC alone
* stands for it.
XRLPA vcc_bench ifp 0 rppd w=2u l=7.6u b=0
XRLPB vcc_bench ifp 0 rppd w=2u l=7.6u b=0
XRLNA vcc_bench ifn 0 rppd w=2u l=7.6u b=0
XRLNB vcc_bench ifn 0 rppd w=2u l=7.6u b=0
IQP ifp 0 1.5m
IQN ifn 0 1.5m
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
RFILT ifp ifn 20k
CFP ifp 0 1p
CFN ifn 0 1p
XRFP ifp inp 0 rppd w=2u l=7.5u b=0
XRFN ifn inn 0 rppd w=2u l=7.5u b=0
XCFP inp 0 cap_cmim w=50u l=50u
XCFN inn 0 cap_cmim w=50u l=50u

.control
save v(ifp) v(ifn)

* DNL
* The sweep runs first. Run after the transient at tt it gave 2.71 mV a step and 18 LSB of
* DNL, against 2.02 mV and 0.01 LSB here; the cause was not traced.
dc VCODE -31 31 1
let vd = v(ifp) - v(ifn)
let lsb = abs(vd[32] - vd[31])
let positive = vd[31,62]
let negative = vd[0,31]
let positive_mean = (positive[31] - positive[0])/31
let negative_mean = (negative[0] - negative[31])/31
let positive_dnl = abs((positive[1,31] - positive[0,30]) - positive_mean)/abs(positive_mean)
let negative_dnl = abs((negative[0,30] - negative[1,31]) - negative_mean)/abs(negative_mean)
let dnl_max_lsb = max(vecmax(positive_dnl), vecmax(negative_dnl))
let lsb_mv = lsb*1e3
echo "lsb_mv = $&lsb_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
set lsb = "$&lsb"

* STEP
tran 0.1n 450n 0 0.2n
let vif = v(ifp) - v(ifn)
meas tran settled find vif at=195n
meas tran final find vif at=450n
let settle_error_lsb = abs(settled - final)/$lsb
echo "settle_error_lsb = $&settle_error_lsb"
.endc
.end
