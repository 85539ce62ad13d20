duccalmix noise figure estimate with the quad held switched
.include $ROOT/benches/fixtures.sp
.include $ROOT/circuits/gilbert_core.sp

* ngspice has no periodic noise analysis. The quad bases are held 0.3 V apart,
* as at the flat of the limited LO, so .noise sees an amplifier; the folding of
* the LO harmonics' noise bands is added afterwards as pi^2/8. The limiter is
* left out because its output is AC coupled, and the DAC at code 0 carries no
* current into the IF nodes.
VCC vcc 0 {vdd}
VDL vddl 0 {vddl}
XBIAS vcc 0 vbq vbrf vblo vbt vbn bias
BQP lo_p 0 V=v(vbq)+0.15
BQN lo_n 0 V=v(vbq)-0.15
RQP lo_p loqp 600
RQN lo_n loqn 600
XCORE vcc 0 rfp rfn loqp loqn ifp ifn vbt vbrf gilbert_core
XCMP vcc vddl 0 ifp ifn 0 0 vbn dec offset_comparator

* RF source: 100 ohm differential; its resistors are the reference noise
VRF sp sn DC 0 AC 1
RP sp cp 50
RN sn cn 50
RG sn 0 1G
CP cp rfp 100p
CN cn rfn 100p

* simulation temperature, for the source resistors' noise
BT tkelvin 0 V=temper+273.15

XLOAD ifp ifn if_load
XCIFP ifp 0 cap_cmim w=57u l=57u
XCIFN ifn 0 cap_cmim w=57u l=57u

.control
op
let kelvin = v(tkelvin)
set kelvin = "$&kelvin"
noise v(ifp,ifn) VRF lin 3 9e6 11e6
setplot noise1
let f_held = inoise_spectrum[1]^2 / (4 * 1.380649e-23 * $kelvin * 100)
let nf_held_db = 10 * log10(f_held)
let nf_dsb_db = nf_held_db + 10 * log10(3.14159265^2 / 8)
echo "nf_held_db = $&nf_held_db"
echo "nf_dsb_db = $&nf_dsb_db"
.endc
.end
