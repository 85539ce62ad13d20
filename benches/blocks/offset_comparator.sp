offset_comparator testbench

.param vcm={vdd-0.8}
.param vaz=0 vfirst=0 vtest=0 ripple=0 rphase=0

* SUPPLIES
* Bias, drivers and load run from their own sources so that VCC and VDDL carry the block alone.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
VDB vddl_bench 0 {vddl}
VBS vcc_bench 0 {vdd}

* BIAS
IB vcc_bench vbn 50u
XMB vbn vbn 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=5p ad=5p ps=24u pd=24u

* IF PINS
* The differential input is vaz during auto-zero, vfirst for the first decision and vtest after the
* falling edge at 650 ns. The ripple is coherent with the clock, 6 mV peak differential at ripple=6m.
VSP srcp_dc 0 PWL(0 {vcm+vaz/2} 550n {vcm+vaz/2} 551n {vcm+vfirst/2} 650n {vcm+vfirst/2} 651n {vcm+vtest/2})
VSN srcn_dc 0 PWL(0 {vcm-vaz/2} 550n {vcm-vaz/2} 551n {vcm-vfirst/2} 650n {vcm-vfirst/2} 651n {vcm-vtest/2})
VRP srcp srcp_dc SIN(0 {ripple/2} 440meg 0 0 {rphase})
VRN srcn srcn_dc SIN(0 {-ripple/2} 440meg 0 0 {rphase})
RSP srcp ifp 485
RSN srcn ifn 485
CIP ifp 0 2.5p
CIN ifn 0 2.5p

* CLOCKING
VST strobe_src 0 PULSE(0 {vddl} 0 1n 1n 49n 100n)
XBST strobe strobe_src vddl_bench 0 sg13g2_buf_1
VAZ az_src 0 PWL(0 {vddl} 549n {vddl} 550n 0)
XBAZ az az_src vddl_bench 0 sg13g2_buf_1

* DEVICE UNDER TEST
XDUT vcc vddl 0 ifp ifn strobe az vbn dec offset_comparator

* REGISTER INPUT
XLOAD dec_load dec vddl_bench 0 sg13g2_buf_1
CWD dec 0 20f

.control
save v(dec) i(VCC) i(VDL) v(xdut.prep) v(xdut.pren) v(xdut.tail)

* OFFSET SEARCH
* Each run leaves its last DEC in a string variable and drops its plot, so the search vectors
* stay in the constant plot. DEC is read after the strobe at 700 ns.
let low = -8m
let high = 8m
let pass = 0
while pass < 10
  let mid = (low + high)/2
  alterparam vfirst = $&mid
  alterparam vtest = $&mid
  reset
  tran 0.2n 790n
  let decision = v(dec)[length(v(dec)) - 1]
  set decision = "$&decision"
  if pass = 0
    meas tran vcc_avg avg i(VCC) from=100n to=500n
    meas tran vddl_avg avg i(VDL) from=590n to=790n
    set vcc_avg = "$&vcc_avg"
    set vddl_avg = "$&vddl_avg"
  end
  destroy all
  if $decision gt 0.5
    let high = mid
  else
    let low = mid
  end
  let pass = pass + 1
end
let offset = (low + high)/2
let offset_mv = offset*1e3
let icc_ma = -$vcc_avg*1e3
let iddl_ua = -$vddl_avg*1e6
echo "offset_mv = $&offset_mv"
echo "icc_ma = $&icc_ma"
echo "iddl_ua = $&iddl_ua"

* STEP RECOVERY
* A 52 mV step on the falling edge must leave a 0.2 mV decision right at the next strobe.
let vstart = offset - 51.8m
let vend = offset + 0.2m
alterparam vfirst = $&vstart
alterparam vtest = $&vend
reset
tran 0.2n 790n
let decision = v(dec)[length(v(dec)) - 1]
set rise_decision = "$&decision"
let vce_p = vecmax(v(xdut.prep) - v(xdut.tail))
let vce_n = vecmax(v(xdut.pren) - v(xdut.tail))
set vce_rise = "$&vce_p $&vce_n"
destroy all
let vstart = offset + 51.8m
let vend = offset - 0.2m
alterparam vfirst = $&vstart
alterparam vtest = $&vend
reset
tran 0.2n 790n
let decision = v(dec)[length(v(dec)) - 1]
set fall_decision = "$&decision"
let vce_p = vecmax(v(xdut.prep) - v(xdut.tail))
let vce_n = vecmax(v(xdut.pren) - v(xdut.tail))
set vce_fall = "$&vce_p $&vce_n"
destroy all
let step_ok = ($rise_decision gt 0.5)*($fall_decision lt 0.5)
echo "step_ok = $&step_ok"
compose vce values $vce_rise $vce_fall
let vce_max_v = vecmax(vce)
echo "vce_max_v = $&vce_max_v"

* AUTO-ZERO WITH AN IF OFFSET
* A 10 mV untrimmed offset during auto-zero drives current through the short, and part of it is stored.
alterparam vaz = 10m
let low = offset - 0.64m
let high = offset + 0.64m
let pass = 0
while pass < 6
  let mid = (low + high)/2
  alterparam vfirst = $&mid
  alterparam vtest = $&mid
  reset
  tran 0.2n 790n
  let decision = v(dec)[length(v(dec)) - 1]
  set decision = "$&decision"
  destroy all
  if $decision gt 0.5
    let high = mid
  else
    let low = mid
  end
  let pass = pass + 1
end
let az_shift_mv = ((low + high)/2 - offset)*1e3
echo "az_shift_mv = $&az_shift_mv"
alterparam vaz = 0

* RIPPLE
* Search again around the offset with the ripple on, at two LO phases a quarter period apart.
alterparam ripple = 6m
let worst = 0
let phase = 0
while phase < 180
  alterparam rphase = $&phase
  let low = offset - 0.32m
  let high = offset + 0.32m
  let pass = 0
  while pass < 5
    let mid = (low + high)/2
    alterparam vfirst = $&mid
    alterparam vtest = $&mid
    reset
    tran 0.2n 790n 0 50p
    let decision = v(dec)[length(v(dec)) - 1]
    set decision = "$&decision"
    destroy all
    if $decision gt 0.5
      let high = mid
    else
      let low = mid
    end
    let pass = pass + 1
  end
  let shift = abs((low + high)/2 - offset)
  if shift gt worst
    let worst = shift
  end
  let phase = phase + 90
end
let ripple_shift_mv = worst*1e3
echo "ripple_shift_mv = $&ripple_shift_mv"
.endc

.end
