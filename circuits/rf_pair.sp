* rf_pair: degenerated npn13G2 transconductor with its tail
.subckt rf_pair RFP RFN VBRF VBT CP CN VSS

* INPUT BIAS
* 2 kohm is 20 times the source, and drops 10 mV of base current.
XRBP VBRF RFP VSS rppd w=1u l=7.5u b=0
XRBN VBRF RFN VSS rppd w=1u l=7.5u b=0

* POSITIVE HALF
* Four repeated Nx=2 instances a side, each with its own 414 ohm emitter resistor,
* so RE plus the ohmic 14.3 ohm per instance is 107 ohm a side. The row is drawn
* QP1 QN1 QN2 QP2 QP3 QN3 QN4 QP4, and the emitter resistors follow it.
XQP1 CP RFP EP1 VSS npn13G2 Nx=2
XQP2 CP RFP EP2 VSS npn13G2 Nx=2
XQP3 CP RFP EP3 VSS npn13G2 Nx=2
XQP4 CP RFP EP4 VSS npn13G2 Nx=2
XREP1 EP1 TAIL VSS rppd w=2u l=2.92u b=0
XREP2 EP2 TAIL VSS rppd w=2u l=2.92u b=0
XREP3 EP3 TAIL VSS rppd w=2u l=2.92u b=0
XREP4 EP4 TAIL VSS rppd w=2u l=2.92u b=0

* NEGATIVE HALF
XQN1 CN RFN EN1 VSS npn13G2 Nx=2
XQN2 CN RFN EN2 VSS npn13G2 Nx=2
XQN3 CN RFN EN3 VSS npn13G2 Nx=2
XQN4 CN RFN EN4 VSS npn13G2 Nx=2
XREN1 EN1 TAIL VSS rppd w=2u l=2.92u b=0
XREN2 EN2 TAIL VSS rppd w=2u l=2.92u b=0
XREN3 EN3 TAIL VSS rppd w=2u l=2.92u b=0
XREN4 EN4 TAIL VSS rppd w=2u l=2.92u b=0

* TAIL
* Eight repeated copies of the reference device in bias, 375 uA each, so the
* tail mismatch that moves the load drop averages over eight draws.
XQT1 TAIL VBT ET1 VSS npn13G2 Nx=2
XQT2 TAIL VBT ET2 VSS npn13G2 Nx=2
XQT3 TAIL VBT ET3 VSS npn13G2 Nx=2
XQT4 TAIL VBT ET4 VSS npn13G2 Nx=2
XQT5 TAIL VBT ET5 VSS npn13G2 Nx=2
XQT6 TAIL VBT ET6 VSS npn13G2 Nx=2
XQT7 TAIL VBT ET7 VSS npn13G2 Nx=2
XQT8 TAIL VBT ET8 VSS npn13G2 Nx=2
XRET1 ET1 VSS VSS rppd w=2u l=1u b=0
XRET2 ET2 VSS VSS rppd w=2u l=1u b=0
XRET3 ET3 VSS VSS rppd w=2u l=1u b=0
XRET4 ET4 VSS VSS rppd w=2u l=1u b=0
XRET5 ET5 VSS VSS rppd w=2u l=1u b=0
XRET6 ET6 VSS VSS rppd w=2u l=1u b=0
XRET7 ET7 VSS VSS rppd w=2u l=1u b=0
XRET8 ET8 VSS VSS rppd w=2u l=1u b=0
.ends rf_pair
