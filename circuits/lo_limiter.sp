.subckt lo_limiter VCC VSS LOP LON VBLO VBQ VBN LOQP LOQN

* INPUT
* The bias resistors are high so that the 100 ohm termination alone sets the match, and the
* pins then see 447 mV differential peak at 0 dBm. An open input would double that and drive
* stage 1 into saturation at +3 dBm.
XRTERM LOP LON VSS rppd w=4u l=1.25u b=0            ; 99 ohm differential termination
XRBIASP LOP VBLO VSS rppd w=1u l=11u b=0            ; 2.9 kohm
XRBIASN LON VBLO VSS rppd w=1u l=11u b=0

* STAGE 1
XQ1 C1N LOP E1 VSS npn13G2 Nx=2
XQ2 C1P LON E1 VSS npn13G2 Nx=2
XRL1N C1N CM1 VSS rppd w=4u l=2.8u b=0              ; 200 ohm, 0.2 V swing switches stage 2 hard
XRL1P C1P CM1 VSS rppd w=4u l=2.8u b=0
XRCM1 VCC CM1 VSS rppd w=4u l=2u b=0                ; 150 ohm common-mode drop keeps stage 2 out of saturation
XMT1 E1 VBN VSS VSS sg13_hv_nmos w=200u l=2u ng=1 as=100p ad=100p ps=401u pd=401u  ; 1.0 mA
XCW1P C1P VSS cparasitic c=20f
XCW1N C1N VSS cparasitic c=20f

* STAGE 2
XQ3 C2N C1P E2 VSS npn13G2 Nx=2
XQ4 C2P C1N E2 VSS npn13G2 Nx=2
XRL2N VCC C2N VSS rppd w=4u l=2u b=0                ; 150 ohm
XRL2P VCC C2P VSS rppd w=4u l=2u b=0
XMT2 E2 VBN VSS VSS sg13_hv_nmos w=400u l=2u ng=1 as=200p ad=200p ps=801u pd=801u  ; 2.0 mA
XCW2P C2P VSS cparasitic c=20f
XCW2N C2N VSS cparasitic c=20f

* OUTPUT COUPLING
* Each half period tilts by about 13% through 4 pF into the 2 kohm bias. With 2 pF the tilt
* was 25% and the quad saw only 0.23 V before the next edge.
XCCP LOQP C2P cap_cmim w=52u l=52u                  ; 4 pF, bottom plate on the driven side
XCCN LOQN C2N cap_cmim w=52u l=52u
XRBQP LOQP VBQ VSS rppd w=1u l=7.4u b=0             ; 2.0 kohm
XRBQN LOQN VBQ VSS rppd w=1u l=7.4u b=0

.ends lo_limiter
