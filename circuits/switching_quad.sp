* switching_quad: npn13G2 commutating quad with rppd loads
.subckt switching_quad VCC VSS LOQP LOQN CP CN IFP IFN

* QUAD
* Nx=2 keeps each device well below its high-injection knee at the 1.5 mA
* that a device carries while switched on.
XQ1 IFP LOQP CP VSS npn13G2 Nx=2
XQ2 IFN LOQN CP VSS npn13G2 Nx=2
XQ3 IFP LOQN CN VSS npn13G2 Nx=2
XQ4 IFN LOQP CN VSS npn13G2 Nx=2

* LOADS
* 510 ohm in parallel with half the filter's 20 kohm gives the 485 ohm that the
* gain is sized on, and drops 0.77 V at the 1.5 mA a side.
XRLP VCC IFP VSS rppd w=4u l=7.6u b=0
XRLN VCC IFN VSS rppd w=4u l=7.6u b=0

* WIRE LOADS
XCWP IFP VSS cparasitic c=30f
XCWN IFN VSS cparasitic c=30f
.ends switching_quad
