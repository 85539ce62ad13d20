duccalmix conversion gain against RF level in the trimmed state
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* As the conversion bench, from the operating point with both supplies up, with the
* RF level stepped every 150 ns from 120 ns through -30, -20, -15, -10, -7, -5, -3 and
* 0 dBm. Each step falls on a whole RF period, and the last 100 ns of each step hold
* whole IF and LO periods.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XLO lop lon lo_source level=0 delay=60n start=60n
XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 half az strobe vddl 0 code_sequence first=1 second=1
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 half dec duccalmix_analog
XPACE step_pacer start=60n

* RF SOURCE
VLEVEL dbm 0 PWL(0 -30 269.99n -30 270n -20 419.99n -20 420n -15 569.99n -15 570n -10
+ 719.99n -10 720n -7 869.99n -7 870n -5 1019.99n -5 1020n -3 1169.99n -3 1170n 0)
BS S 0 V=(time < 120n ? 0 : sqrt(200e-3*pow(10, v(dbm)/10))) * sin(2*3.14159265*450e6*time)
BP SP 0 V=v(S)/2
BN SN 0 V=-v(S)/2
RP SP CP 50
RN SN CN 50
CP CP rfp 5p
CN CN rfn 5p

.control
save v(ifp) v(ifn) v(rfp) v(rfn)
tran 0.5n 1.32u 0 0.5n
let vif = v(ifp) - v(ifn)
let vrf = v(rfp) - v(rfn)
wrdata sweep.dat vif vrf
.endc
.end
