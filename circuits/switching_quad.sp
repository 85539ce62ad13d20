* switching_quad: npn13G2 commutating quad with rppd loads
.subckt switching_quad VCC VSS LOQP LOQN CP CN IFP IFN

* QUAD
* Each device is two Nx=1 halves placed Q1 Q2 Q4 Q3 Q3 Q4 Q2 Q1, so every device,
* both LO phases and both IF nodes share the row's centre. Nx=2 in total keeps a
* device well below its high-injection knee at the 1.5 mA it carries while on.
XQ1A IFP LOQP CP VSS npn13G2 Nx=1
XQ2A IFN LOQN CP VSS npn13G2 Nx=1
XQ4A IFN LOQP CN VSS npn13G2 Nx=1
XQ3A IFP LOQN CN VSS npn13G2 Nx=1
XQ3B IFP LOQN CN VSS npn13G2 Nx=1
XQ4B IFN LOQP CN VSS npn13G2 Nx=1
XQ2B IFN LOQN CP VSS npn13G2 Nx=1
XQ1B IFP LOQP CP VSS npn13G2 Nx=1

* LOADS
* 510 ohm in parallel with half the filter's 20 kohm gives the 485 ohm that the
* gain is sized on, and drops 0.77 V at the 1.5 mA a side. Each load is two
* parallel 1020 ohm segments, interleaved P N N P between dummy segments.
XRLPA VCC IFP VSS rppd w=2u l=7.6u b=0
XRLNA VCC IFN VSS rppd w=2u l=7.6u b=0
XRLNB VCC IFN VSS rppd w=2u l=7.6u b=0
XRLPB VCC IFP VSS rppd w=2u l=7.6u b=0
.ends switching_quad
