* offset_dac: signed 6-bit current DAC on the IF nodes
.subckt offset_dac VCC VDDL VSS IFP IFN VBN C5 C4 C3 C2 C1 C0 HALF

* COMPLEMENTS
XI5 C5B C5 VDDL VSS sg13g2_inv_1
XI4 C4B C4 VDDL VSS sg13g2_inv_1
XI3 C3B C3 VDDL VSS sg13g2_inv_1
XI2 C2B C2 VDDL VSS sg13g2_inv_1
XI1 C1B C1 VDDL VSS sg13g2_inv_1
XI0 C0B C0 VDDL VSS sg13g2_inv_1

* LEVEL SHIFTERS
XL5 VCC VSS C5 C5B SP SN dac_level_up
XL4 VCC VSS C4 C4B B4 D4 dac_level_up
XL3 VCC VSS C3 C3B B3 D3 dac_level_up
XL2 VCC VSS C2 C2B B2 D2 dac_level_up
XL1 VCC VSS C1 C1B B1 D1 dac_level_up
XL0 VCC VSS C0 C0B B0 D0 dac_level_up

* HALF-LSB STEERING
* With HALF high the half sink goes to the side that the sign leaves alone, so
* the comparator sees the residue plus half an LSB and the search rounds.
XIH HALFB HALF VDDL VSS sg13g2_inv_1
XNHP HPB HALF C5B VDDL VSS sg13g2_nand2_1
XIHP HPL HPB VDDL VSS sg13g2_inv_1
XNHN HNB HALF C5 VDDL VSS sg13g2_nand2_1
XIHN HNL HNB VDDL VSS sg13g2_inv_1
XLHP VCC VSS HPL HPB HP HPX dac_level_up
XLHN VCC VSS HNL HNB HN HNX dac_level_up
XLHD VCC VSS HALFB HALF HD HDX dac_level_up

* SINKS
* One unit sink repeated: 31 in binary groups on K0..K4 and two in series for the half LSB.
* A narrow finger tracks the w=10u l=2u bias diode poorly: at w=0.7u the unit ran 14% high at
* ss, -40 C and 9% low at ff, 125 C against tt. At w=1.2u l=3.2u it takes 3.7 uA within 2% at
* every corner, close to a 0.7 um share of the old wide MSB sink, for about 1.8 mV a step at
* the IF pins. The long gate also keeps the output resistance high at the 2.2 V drain.
XU0 K0 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

XU1_0 K1 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU1_1 K1 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

XU2_0 K2 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU2_1 K2 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU2_2 K2 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU2_3 K2 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

XU3_0 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_1 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_2 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_3 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_4 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_5 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_6 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU3_7 K3 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

XU4_0 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_1 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_2 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_3 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_4 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_5 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_6 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_7 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_8 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_9 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_10 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_11 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_12 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_13 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_14 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XU4_15 K4 VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

XMH1 KH VBN KHM VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u  ; the LSB unit, so the width error is shared
XMH2 KHM VBN VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u  ; second unit in series halves the current

* DUMMY RING
* Every terminal on VSS, so LVS drops them as shorted devices.
XDU0 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU1 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU2 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU3 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU4 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU5 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU6 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU7 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU8 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU9 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU10 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU11 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU12 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU13 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU14 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU15 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU16 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU17 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU18 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU19 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU20 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU21 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU22 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU23 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU24 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU25 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU26 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU27 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU28 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU29 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU30 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u
XDU31 VSS VSS VSS VSS sg13_hv_nmos w=1.2u l=3.2u ng=1 as=0.6p ad=0.6p ps=3.4u pd=3.4u

* MAGNITUDE STEERING
* A bit that is off dumps to VCC, so its sink never leaves saturation.
XS4 SUM B4 K4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XD4 VCC D4 K4 VSS sg13_hv_nmos w=4u l=0.45u ng=1 as=2p ad=2p ps=9u pd=9u
XS3 SUM B3 K3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XD3 VCC D3 K3 VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XS2 SUM B2 K2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XD2 VCC D2 K2 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XS1 SUM B1 K1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XD1 VCC D1 K1 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XS0 SUM B0 K0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u
XD0 VCC D0 K0 VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u

* SIGN STEERING
* Sign high sinks the sum from IFP.
XSP IFP SP SUM VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.4p ad=2p ps=10.4u pd=8.2u
XSN IFN SN SUM VSS sg13_hv_nmos w=8u l=0.45u ng=2 as=2.4p ad=2p ps=10.4u pd=8.2u

* HALF-LSB SWITCHES
* Off, the half sink dumps to VCC like a magnitude bit.
XHP IFP HP KH VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    ; the LSB's switch, ample for 2 uA
XHN IFN HN KH VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    ; the LSB's switch, ample for 2 uA
XHD VCC HD KH VSS sg13_hv_nmos w=1u l=0.45u ng=1 as=0.5p ad=0.5p ps=3u pd=3u    ; the LSB's switch, ample for 2 uA

.ends offset_dac

* dac_level_up: VDDL to VCC, true and complement outputs
.subckt dac_level_up VCC VSS IN INB OUT OUTB
* Pull-downs wide enough to overcome the PMOS at 1.08 V and -40 C.
XN1 OUTB IN VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XN2 OUT INB VSS VSS sg13_hv_nmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XP1 OUTB OUT VCC VCC sg13_hv_pmos w=0.3u l=0.9u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
XP2 OUT OUTB VCC VCC sg13_hv_pmos w=0.3u l=0.9u ng=1 as=0.15p ad=0.15p ps=1.6u pd=1.6u
.ends dac_level_up
