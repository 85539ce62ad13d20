lo_limiter testbench with the switching quad as load

.param lo_amp = 0.4472    ; per-side source peak for 0 dBm available from 2 x 50 ohm

* SUPPLIES AND BIAS
VCCL VCCL 0 {vdd}
VCCQ VCCQ 0 {vdd}
VBLO VBLO 0 {0.85*vdd}
VBQS VBQS 0 {0.705*vdd}
RBQ VBQS VBQ 1k
IBN VCCQ VBN 50u
XMBN VBN VBN 0 0 sg13_hv_nmos w=10u l=2u ng=1 as=5p ad=5p ps=21u pd=21u

* LO SOURCE
VLOP SRCP 0 SIN(0 {lo_amp} 440meg)
VLON SRCN 0 SIN(0 {-lo_amp} 440meg)
RSP SRCP ACP 50
RSN SRCN ACN 50
CCP ACP LOP 1n
CCN ACN LON 1n

XDUT VCCL 0 LOP LON VBLO VBQ VBN LOQP LOQN lo_limiter
XCWP LOQP 0 cparasitic c=20f
XCWN LOQN 0 cparasitic c=20f

* SWITCHING QUAD
* Ideal 1.5 mA sinks stand in for the RF pair collectors, which are of high impedance.
XQ1 IFP LOQP EA 0 npn13G2 Nx=2
XQ2 IFN LOQN EA 0 npn13G2 Nx=2
XQ3 IFP LOQN EB 0 npn13G2 Nx=2
XQ4 IFN LOQP EB 0 npn13G2 Nx=2
IEA EA 0 1.5m
IEB EB 0 1.5m
XCEA EA 0 cparasitic c=20f
XCEB EB 0 cparasitic c=20f
XRLP VCCQ IFP 0 rppd w=2u l=3.65u b=0
XRLN VCCQ IFN 0 rppd w=2u l=3.65u b=0
XCIP IFP 0 cparasitic c=20f
XCIN IFN 0 cparasitic c=20f

.control
let period = 1/440e6
let tstart = 6*period
let tstop = 11*period

foreach level -3 0 3
  let amp = 0.4472136*10^($level/20)
  alterparam lo_amp = $&amp
  reset
  save v(lop) v(lon) v(loqp) v(loqn) i(vccl) v(xdut.c1p) v(xdut.c1n) v(xdut.e1) v(xdut.c2p) v(xdut.c2n) v(xdut.e2)
  tran 5p $&tstop 0 5p

  * swing and duty cycle over five whole periods
  let lo_diff = v(loqp) - v(loqn)
  meas tran vdmax max lo_diff from=$&tstart to=$&tstop
  meas tran vdmin min lo_diff from=$&tstart to=$&tstop
  meas tran trise1 when lo_diff=0 rise=1 from=$&tstart
  meas tran trise2 when lo_diff=0 rise=2 from=$&tstart
  meas tran tfall1 when lo_diff=0 fall=1 from=$&tstart
  let level10 = vdmin + 0.1*(vdmax - vdmin)
  let level90 = vdmin + 0.9*(vdmax - vdmin)
  meas tran tedge10 when lo_diff=$&level10 rise=1 from=$&tstart
  meas tran tedge90 when lo_diff=$&level90 rise=1 from=$&tedge10
  let high = tfall1 - trise1
  if high < 0
    let high = high + trise2 - trise1
  end
  meas tran iavg avg i(vccl) from=$&tstart to=$&tstop

  * stress over the whole run
  let vce1_t = v(xdut.c1n) - v(xdut.e1)
  let vce2_t = v(xdut.c1p) - v(xdut.e1)
  let vce3_t = v(xdut.c2n) - v(xdut.e2)
  let vce4_t = v(xdut.c2p) - v(xdut.e2)
  let vbc1_t = v(lop) - v(xdut.c1n)
  let vbc2_t = v(lon) - v(xdut.c1p)
  let vbc3_t = v(xdut.c1p) - v(xdut.c2n)
  let vbc4_t = v(xdut.c1n) - v(xdut.c2p)
  meas tran vce1 max vce1_t
  meas tran vce2 max vce2_t
  meas tran vce3 max vce3_t
  meas tran vce4 max vce4_t
  meas tran vbc1 max vbc1_t
  meas tran vbc2 max vbc2_t
  meas tran vbc3 max vbc3_t
  meas tran vbc4 max vbc4_t
  let vcemax = max(max(vce1, vce2), max(vce3, vce4))
  let vbcmax = max(max(vbc1, vbc2), max(vbc3, vbc4))

  let swing = 1000*(vdmax - vdmin)/2
  let duty = 100*high/(trise2 - trise1)
  let icc = -1000*iavg
  let rise = 1e12*(tedge90 - tedge10)
  echo "lo_dbm = $level"
  echo "swing_mv = $&swing"
  echo "duty_pct = $&duty"
  echo "rise_ps = $&rise"
  echo "icc_ma = $&icc"
  echo "vce_max_v = $&vcemax"
  echo "vbc_max_v = $&vbcmax"
end
.endc

.end
