* gilbert_core: RF pair, switching quad and their dummies
.subckt gilbert_core VCC VSS RFP RFN LOQP LOQN IFP IFN VBT VBRF

XRF RFP RFN VBRF VBT CP CN VSS rf_pair
XQUAD VCC VSS LOQP LOQN CP CN IFP IFN switching_quad

* DUMMIES
* Held off at both ends of the quad, RF pair and tail rows, so every active
* device sees the same neighbours. Dummy resistor segments close the RL, RE
* and tail resistor rows the same way.
XDQ1 VSS VSS VSS VSS npn13G2 Nx=1
XDQ2 VSS VSS VSS VSS npn13G2 Nx=1
XDP1 VSS VSS VSS VSS npn13G2 Nx=2
XDP2 VSS VSS VSS VSS npn13G2 Nx=2
XDT1 VSS VSS VSS VSS npn13G2 Nx=2
XDT2 VSS VSS VSS VSS npn13G2 Nx=2
XDRL1 VSS VSS VSS rppd w=2u l=7.6u b=0
XDRL2 VSS VSS VSS rppd w=2u l=7.6u b=0
XDRE1 VSS VSS VSS rppd w=2u l=2.92u b=0
XDRE2 VSS VSS VSS rppd w=2u l=2.92u b=0
XDRT1 VSS VSS VSS rppd w=2u l=1u b=0
XDRT2 VSS VSS VSS rppd w=2u l=1u b=0
.ends gilbert_core
