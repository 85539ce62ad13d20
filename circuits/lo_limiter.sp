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
* Each tail is a row of the VBN reference's 10 um fingers, with the junctions of that row.
XMT1 E1 VBN VSS VSS sg13_hv_nmos w=200u l=2u ng=20 as=41p ad=38p ps=228.2u pd=207.6u  ; 1.0 mA, 20 fingers

* STAGE 2
XQ3 C2N C1P E2 VSS npn13G2 Nx=2
XQ4 C2P C1N E2 VSS npn13G2 Nx=2
XRL2N VCC C2N VSS rppd w=4u l=2u b=0                ; 150 ohm
XRL2P VCC C2P VSS rppd w=4u l=2u b=0
XMT2 E2 VBN VSS VSS sg13_hv_nmos w=400u l=2u ng=40 as=79p ad=76p ps=435.8u pd=415.2u  ; 2.0 mA, 40 fingers

* OUTPUT COUPLING
* Each half period tilts by about 13% through 4 pF into the 2 kohm bias. With 2 pF the tilt
* was 25% and the quad saw only 0.23 V before the next edge.
XCCP LOQP C2P cap_cmim w=52u l=52u                  ; 4 pF, bottom plate on the driven side
XCCN LOQN C2N cap_cmim w=52u l=52u
XRBQP LOQP VBQ VSS rppd w=1u l=7.4u b=0             ; 2.0 kohm
XRBQN LOQN VBQ VSS rppd w=1u l=7.4u b=0

* DUMMIES
* Held off at both ends of each pair row.
XDQ1 VSS VSS VSS VSS npn13G2 Nx=2
XDQ2 VSS VSS VSS VSS npn13G2 Nx=2
XDQ3 VSS VSS VSS VSS npn13G2 Nx=2
XDQ4 VSS VSS VSS VSS npn13G2 Nx=2
.ends lo_limiter
