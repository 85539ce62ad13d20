duccalmix noise figure estimate with the quad held switched
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp
.include $ROOT/circuits/duccalmix_analog.sp

* ngspice has no periodic noise analysis. The LO pins are held apart by a DC
* current, so the quad stays switched and .noise sees an amplifier; the folding
* of the LO harmonics' noise bands is added afterwards as pi^2/8.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
ILO lop lon DC 4m

* RF source: 100 ohm differential, noise of its own resistors only
VRF sp sn DC 0 AC 1
RP sp cp 50
RN sn cn 50
RG sn 0 1G
CP cp rfp 100p
CN cn rfn 100p

XLOAD ifp ifn if_load
XCODE c5 c4 c3 c2 c1 c0 az strobe vddl 0 code_sequence first=1 second=2
X1 vcc vddl 0 rfp rfn lop lon ifp ifn strobe az c5 c4 c3 c2 c1 c0 dec duccalmix_analog

.control
noise v(ifp,ifn) VRF lin 3 9e6 11e6
setplot noise1
let f_held = inoise_spectrum[1]^2 / (4 * 1.380649e-23 * ({temp} + 273.15) * 100)
let nf_held_db = 10 * log10(f_held)
let nf_dsb_db = nf_held_db + 10 * log10(3.14159265^2 / 8)
echo "nf_held_db = $&nf_held_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
