lo_limiter at -3 dBm, loaded by the drawn core and biased by the bias block
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/bias.sp

* The run starts from the operating point with the supply up. The core's RF pair is
* biased with the RF source muted.
VCC vcc 0 {vdd}
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias
XLO lop lon lo_source level=-3 delay=60n start=60n
XLIM vcc 0 lop lon vblo vbq vbn loqp loqn lo_limiter
XRF rfp rfn rf_source start=10u step=10u
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
XLOAD ifp ifn if_load

* Sixteen breakpoints a period read the edge about 20% slow against 128; 64 agree with 128
* within 0.5%.
XPACE step_pacer start=60n steps=64

.control
* The coupling settles within about 30 ns of the LO start, so eight whole
* periods from 90 ns are measured.
let period = 1/440e6
let start = 90n
let periods = 8
let stop = start + (periods + 1.5)*period
save v(loqp) v(loqn)
tran 1n $&stop 0 1n
let lo = v(loqp) - v(loqn)

* PEAKS
let high_sum = 0
let low_sum = 0
let k = 0
while k lt periods
  let from = start + k*period
  let to = from + period
  meas tran peak_high max lo from=$&from to=$&to
  meas tran peak_low min lo from=$&from to=$&to
  let high_sum = high_sum + peak_high
  let low_sum = low_sum + peak_low
  let k = k + 1
end
let high = high_sum/periods
let low = low_sum/periods
let swing = 1000*(high - low)/2

* DUTY CYCLE AND EDGES
* Each edge is timed from a quarter period before its zero crossing, where the
* output is still flat.
let level10 = low + 0.1*(high - low)
let level90 = low + 0.9*(high - low)
let on_sum = 0
let edge_sum = 0
let k = 1
while k le periods
  meas tran cross_rise when lo=0 rise=$&k from=$&start
  meas tran cross_fall when lo=0 fall=1 from=$&cross_rise
  let on_sum = on_sum + cross_fall - cross_rise
  let from = cross_rise - period/4
  meas tran rise10 when lo=$&level10 rise=1 from=$&from
  meas tran rise90 when lo=$&level90 rise=1 from=$&from
  let from = cross_fall - period/4
  meas tran fall90 when lo=$&level90 fall=1 from=$&from
  meas tran fall10 when lo=$&level10 fall=1 from=$&from
  let edge_sum = edge_sum + rise90 - rise10 + fall10 - fall90
  let k = k + 1
end
meas tran first_rise when lo=0 rise=1 from=$&start
let last = periods + 1
meas tran last_rise when lo=0 rise=$&last from=$&start
let duty = 100*on_sum/(last_rise - first_rise)
let edge = 1e12*edge_sum/(2*periods)

echo "swing_mv = $&swing"
echo "duty_pct = $&duty"
echo "edge_ps = $&edge"
rusage all
.endc
.end
