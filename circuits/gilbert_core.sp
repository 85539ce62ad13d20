* gilbert_core: RF pair, switching quad and their dummies
.subckt gilbert_core VCC VSS RFP RFN LOQP LOQN IFP IFN VBT VBRF

XRF RFP RFN VBRF VBT CP CN VSS rf_pair
XQUAD VCC VSS LOQP LOQN CP CN IFP IFN switching_quad

* DUMMIES
* Row ends of the RF pair and the quad, held off, so every active device sees
* the same neighbours.
XD1 VSS VSS VSS VSS npn13G2 Nx=2
XD2 VSS VSS VSS VSS npn13G2 Nx=2
XD3 VSS VSS VSS VSS npn13G2 Nx=2
XD4 VSS VSS VSS VSS npn13G2 Nx=2
.ends gilbert_core
