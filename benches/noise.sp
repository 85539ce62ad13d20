duccalmix noise figure estimate over the LO period, quad held at each instant
.include $ROOT/benches/fixtures.sp

* ngspice has no periodic noise analysis. A transient of the limiter driving its
* own core gives the quad base voltages at instants of one LO period, and a second
* copy of the analog top without the limiter is held at each instant for .noise and
* .ac. benches/noise_estimate.py averages the held densities over the period and
* takes the conversion gain as the fundamental of the signed held gain. The figure
* is an estimate: it is quasi-static and leaves the LO's own noise out, because the
* two cross-coupled pairs cancel it while their tails carry equal currents.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}

* LIMITER COPY
* Its own bias and core, LO at 0 dBm from the operating point, RF muted.
XLOBIAS vcc 0 vbqlo vbrflo vblolo vbtlo vbnlo bias
XLO lop lon lo_source level=0 start=0
XLIMITER vcc 0 lop lon vblolo vbqlo vbnlo loqplo loqnlo lo_limiter
XLORF rfplo rfnlo rf_source
XLOCORE vcc 0 rfplo rfnlo loqplo loqnlo ifplo ifnlo vbtlo vbrflo gilbert_core
XLOCIFP ifplo 0 cap_cmim w=57u l=57u
XLOCIFN ifnlo 0 cap_cmim w=57u l=57u
XLOLOAD ifplo ifnlo if_load

* HELD COPY
* The analog top without the limiter: trim DAC at +16, auto-zero open, strobe low.
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XDAC vcc vddl 0 ifp ifn vbn c5 c4 c3 c2 c1 c0 half offset_dac
XCMP vcc vddl 0 ifp ifn strobe az vbn dec offset_comparator
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u
XLOAD ifp ifn if_load
XCWT vbt 0 cparasitic c=40f
XCWN vbn 0 cparasitic c=60f
XCWQ vbq 0 cparasitic c=30f
XCWR vbrf 0 cparasitic c=30f
XCWIP ifp 0 cparasitic c=40f
XCWIN ifn 0 cparasitic c=40f
XB5 c5 vddl vddl 0 sg13g2_buf_1
XB4 c4 vddl vddl 0 sg13g2_buf_1
XB3 c3 0 vddl 0 sg13g2_buf_1
XB2 c2 0 vddl 0 sg13g2_buf_1
XB1 c1 0 vddl 0 sg13g2_buf_1
XB0 c0 0 vddl 0 sg13g2_buf_1
XBH half 0 vddl 0 sg13g2_buf_1
XBA az 0 vddl 0 sg13g2_buf_1
XBS strobe 0 vddl 0 sg13g2_buf_2

* QUAD HOLD
* The limiter drives each base from its 150 ohm stage-2 load through the 4 pF
* coupling (90 ohm at 440 MHz), shunted by the 2 kohm bias: about 143 ohm real at the
* LO and 140 ohm at its third harmonic. The hold uses the 150 ohm load.
VHOLDP holdp 0 {0.706*vdd}
VHOLDN holdn 0 {0.706*vdd}
RHOLDP holdp loqp 150
RHOLDN holdn loqn 150

* RF SOURCE
* 100 ohm differential, the reference noise. In this bench alone the coupling is
* 100 pF a pin, so that the 2 kohm input bias resistors do not cut the held path at
* 10 MHz. The macro's own 5 pF would cut it by about 5 dB. The resistors are moved to 290 K by
* dtemp below, because ngspice 45 reads an instance temp= in .noise as TNOM plus
* temp in degrees C (temp=16.85 gave 317 K at every circuit temperature).
VRF sp sn DC 0 AC 1
RSP sp cp 50
RSN sn cn 50
RSG sn 0 1G
CSP cp rfp 100p
CSN cn rfn 100p

* simulation temperature, for the source resistors
BT tkelvin 0 V=temper+273.15

.control
save v(loqplo) v(loqnlo) v(tkelvin)

* LIMITER TRANSIENT
* From the operating point the quad base difference is within 0.5 mV of its final
* waveform after 20 periods. With a cap of a 128th of a period the figure reads
* 0.015 dB above a 256th, and with a 64th 0.05 dB above.
let period = 1/440e6
let settled = 20*period
let stop = settled + 2*period
let cap = period/128
tran 1p $&stop 0 $&cap
set limiter_plot = $curplot
let lo = v(loqplo) - v(loqnlo)
meas tran rise_time when lo=0 rise=1 from=$&settled
meas tran fall_time when lo=0 fall=1 from=$&rise_time
setplot const
let rise = {$limiter_plot}.rise_time
let fall = {$limiter_plot}.fall_time
let kelvin = {$limiter_plot}.v(tkelvin)[0]

* INSTANTS
* The quad switches within about 30 ps of a crossing at tt and 60 ps at fast_hot, so
* each half period has 10 ps steps for 60 ps after its first crossing and before its
* second, and three even steps over the flat between: 32 instants. At tt and fast_hot
* they read the figure within 0.007 dB of 42 instants at 8 ps steps, which read it
* within 0.005 dB of 178 instants at 1 and 2 ps steps.
let step = 10e-12
let side = 6
let flat = 3
let per_half = 2*side + 1 + flat
let count = 2*per_half
let instants = vector(count)
let base_p = vector(count)
let base_n = vector(count)
let k = 0
let half = 0
while half lt 2
  if half eq 0
    let start = rise
    let length = fall - rise
  else
    let start = fall
    let length = rise + period - fall
  end
  let j = 0
  while j lt per_half
    if j le side
      let instant = start + j*step
    else
      if j le side + flat
        let instant = start + side*step + (j - side)*(length - 2*side*step)/(flat + 1)
      else
        let instant = start + length - (per_half - j)*step
      end
    end
    setplot $limiter_plot
    meas tran held_p find v(loqplo) at=$&instant
    meas tran held_n find v(loqnlo) at=$&instant
    setplot const
    let instants[k] = instant - rise
    let base_p[k] = {$limiter_plot}.held_p
    let base_n[k] = {$limiter_plot}.held_n
    let k = k + 1
    let j = j + 1
  end
  let half = half + 1
end

* The save list would also stop .noise from writing its vectors.
delete all
destroy all

* SOURCE AT 290 K
let offset = 290 - kelvin
alter rsp dtemp = $&offset
alter rsn dtemp = $&offset

* HELD INSTANTS
* .ac and .noise each find the instant's operating point, and the tail current is
* read from the .ac's. A tail HBT that is missing is an error, which voids the run,
* and the values of a failed instant are dropped before the next. Every operating
* point here fails plain Newton and is found by gmin stepping, yet skipping the
* first attempt (noopiter) failed every fallback at one fast_hot instant.
echo "# time_s density_v2_per_hz gain_re gain_im tail_a" > noise.dat
let k = 0
while k lt count
  let held = base_p[k]
  alter vholdp dc = $&held
  let held = base_n[k]
  alter vholdn dc = $&held

  * One frequency point makes onoise_spectrum a scalar, so three are swept.
  noise v(ifp,ifn) vrf lin 3 9.99e6 10.01e6
  setplot previous
  set spectrum = $curplot
  setplot const
  let density = {$spectrum}.onoise_spectrum[1]^2

  ac lin 3 9.99e6 10.01e6
  set response = $curplot
  setplot const
  let gain_re = real({$response}.v(ifp)[1] - {$response}.v(ifn)[1])
  let gain_im = imag({$response}.v(ifp)[1] - {$response}.v(ifn)[1])
  let tail = @q.xcore.xrf_xqt1.qnpn13g2[ic] + @q.xcore.xrf_xqt2.qnpn13g2[ic]
  + + @q.xcore.xrf_xqt3.qnpn13g2[ic] + @q.xcore.xrf_xqt4.qnpn13g2[ic]
  + + @q.xcore.xrf_xqt5.qnpn13g2[ic] + @q.xcore.xrf_xqt6.qnpn13g2[ic]
  + + @q.xcore.xrf_xqt7.qnpn13g2[ic] + @q.xcore.xrf_xqt8.qnpn13g2[ic]

  let instant = instants[k]
  echo "$&instant $&density $&gain_re $&gain_im $&tail" >> noise.dat
  unlet density gain_re gain_im tail
  destroy all
  let k = k + 1
end
rusage all
.endc
.end
