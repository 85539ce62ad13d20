.subckt offset_comparator VCC VDDL VSS IFP IFN STROBE AZ VBN DEC

* INPUT LOW-PASS
* 1 kohm plus the 485 ohm source against about 4.3 pF puts the pole near 25 MHz.
* A larger resistor would add base-current offset that auto-zero does not store.
XRFP IFP inp VSS rppd w=2u l=7.5u b=0
XRFN IFN inn VSS rppd w=2u l=7.5u b=0
XCFP inp VSS cap_cmim w=50u l=50u
XCFN inn VSS cap_cmim w=50u l=50u

* AUTO-ZERO SHORT
* About 40 ohm on, so the stored error stays near 1.3% of the IF offset present during auto-zero.
XMSH inp short_gate inn VCC sg13_hv_pmos w=200u l=0.45u ng=20 as=50p ad=50p ps=220u pd=220u

* PREAMP
* Two repeated instances a side halve the stored offset and its base-current error.
* Self-heating is off: a device dissipates at most 0.1 mW (about 1 K, with a 5 ns
* thermal time constant, gone before the next strobe), and the thermal node of a
* device driven off stalled ngspice ('timestep too small') at 125 C.
XQ1A pren inp tail VSS npn13G2 Nx=1 selft=0
XQ1B pren inp tail VSS npn13G2 Nx=1 selft=0
XQ2A prep inn tail VSS npn13G2 Nx=1 selft=0
XQ2B prep inn tail VSS npn13G2 Nx=1 selft=0
XMT tail VBN VSS VSS sg13_hv_nmos w=60u l=2u ng=6 as=14.4p ad=11.4p ps=48.2u pd=62.3u  ;* 6x the bias diode, 0.3 mA, 10 um fingers

* PREAMP LOAD
* The shared resistor drops 0.39 V at any split, so an HBT switched off by a large step stays under 1.5 V Vce.
XRCM VCC load_top VSS rppd w=2u l=9.8u b=0  ;* 1.3 kohm
* Each load is two segments in series so that the four can be interleaved. A segment is
* 11.37 um rather than 11.5 um because the extra contact pair adds about 35 ohm.
XRLN1 load_top load_n VSS rppd w=2u l=11.37u b=0  ;* 3 kohm a side, gain near 16
XRLN2 load_n pren VSS rppd w=2u l=11.37u b=0
XRLP1 load_top load_p VSS rppd w=2u l=11.37u b=0
XRLP2 load_p prep VSS rppd w=2u l=11.37u b=0
* Each output has its own capacitor to VSS rather than one across the pair, because the latch
* kickback through the storage capacitors is common mode and lifted the outputs by 0.3 V.
XCLP prep VSS cap_cmim w=28u l=28u  ;* second pole near 40 MHz
XCLN pren VSS cap_cmim w=28u l=28u

* OFFSET STORAGE
XCCP prep latp cap_cmim w=26u l=26u  ;* 1 pF against about 80 fF at the latch gate
XCCN pren latn cap_cmim w=26u l=26u
* The latch gates are reset to the reference by hv NMOS switches on the VCC-level
* auto-zero phase. A 1.2 V PMOS on az_n passed the 0.7 V reference only weakly at
* ss and -40 C, and after the supply ramp the gates were still 77 mV apart when
* auto-zero ended, which shifted the threshold by several mV in some draws.
XMRP latp shift_n ref VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u
XMRN latn shift_n ref VSS sg13_hv_nmos w=0.5u l=0.45u ng=1 as=0.25p ad=0.25p ps=2u pd=2u

* LATCH REFERENCE
* Set at 0.65 VDDL so the largest preamp swing stays between the rails at the latch gates.
* Eight and fifteen equal 10 um segments, so the contact resistance keeps the ratio.
XRREFT1 VDDL ref_top1 VSS rppd w=1u l=10u b=0
XRREFT2 ref_top1 ref_top2 VSS rppd w=1u l=10u b=0
XRREFT3 ref_top2 ref_top3 VSS rppd w=1u l=10u b=0
XRREFT4 ref_top3 ref_top4 VSS rppd w=1u l=10u b=0
XRREFT5 ref_top4 ref_top5 VSS rppd w=1u l=10u b=0
XRREFT6 ref_top5 ref_top6 VSS rppd w=1u l=10u b=0
XRREFT7 ref_top6 ref_top7 VSS rppd w=1u l=10u b=0
XRREFT8 ref_top7 ref VSS rppd w=1u l=10u b=0
XRREFB1 ref ref_bottom1 VSS rppd w=1u l=10u b=0
XRREFB2 ref_bottom1 ref_bottom2 VSS rppd w=1u l=10u b=0
XRREFB3 ref_bottom2 ref_bottom3 VSS rppd w=1u l=10u b=0
XRREFB4 ref_bottom3 ref_bottom4 VSS rppd w=1u l=10u b=0
XRREFB5 ref_bottom4 ref_bottom5 VSS rppd w=1u l=10u b=0
XRREFB6 ref_bottom5 ref_bottom6 VSS rppd w=1u l=10u b=0
XRREFB7 ref_bottom6 ref_bottom7 VSS rppd w=1u l=10u b=0
XRREFB8 ref_bottom7 ref_bottom8 VSS rppd w=1u l=10u b=0
XRREFB9 ref_bottom8 ref_bottom9 VSS rppd w=1u l=10u b=0
XRREFB10 ref_bottom9 ref_bottom10 VSS rppd w=1u l=10u b=0
XRREFB11 ref_bottom10 ref_bottom11 VSS rppd w=1u l=10u b=0
XRREFB12 ref_bottom11 ref_bottom12 VSS rppd w=1u l=10u b=0
XRREFB13 ref_bottom12 ref_bottom13 VSS rppd w=1u l=10u b=0
XRREFB14 ref_bottom13 ref_bottom14 VSS rppd w=1u l=10u b=0
XRREFB15 ref_bottom14 VSS VSS rppd w=1u l=10u b=0
XCREF ref VSS cap_cmim w=20u l=20u

* CONTROL
* The latch clock is gated off during auto-zero so no kickback lands on the stored charge.
XIAZ az_n AZ VDDL VSS sg13g2_inv_1
XNCK clk_n STROBE az_n VDDL VSS sg13g2_nand2_1
XICK clk clk_n VDDL VSS sg13g2_inv_1

* LEVEL SHIFTER
XMLN1 short_gate AZ VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=5p ad=5p ps=21u pd=21u
XMLN2 shift_n az_n VSS VSS sg13_hv_nmos w=10u l=0.45u ng=2 as=5p ad=5p ps=21u pd=21u
XMLP1 short_gate shift_n VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u
XMLP2 shift_n short_gate VCC VCC sg13_hv_pmos w=2u l=0.45u ng=1 as=1p ad=1p ps=5u pd=5u

* STRONGARM LATCH
XMCT latch_tail clk VSS VSS sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.38p ps=9.36u pd=2.38u  ;* two fingers, the tail node between them
* Each input device is two repeated halves, interleaved in the drawing.
XMIPA dp latp latch_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u  ;* 4 um2 a side in two halves, about 2.8 mV pair offset
XMIPB dp latp latch_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMINA dn latn latch_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMINB dn latn latch_tail VSS sg13_lv_nmos w=4u l=0.5u ng=1 as=1.2p ad=1.2p ps=8.6u pd=8.6u
XMXP outp outn dp VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMXN outn outp dn VSS sg13_lv_nmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPP outp outn VDDL VDDL sg13_lv_pmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMPN outn outp VDDL VDDL sg13_lv_pmos w=2u l=0.26u ng=1 as=0.6p ad=0.6p ps=4.6u pd=4.6u
XMSP outp clk VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMSN outn clk VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDP dp clk VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u
XMDN dn clk VDDL VDDL sg13_lv_pmos w=1u l=0.13u ng=1 as=0.3p ad=0.3p ps=2.6u pd=2.6u

* DECISION HOLD
* Equal buffers keep the held state off the latch outputs. A NAND input loads its driver by an
* amount that depends on the other input, which made the latch favour its previous decision.
XBSP set_n outp VDDL VSS sg13g2_buf_1
XBSN reset_n outn VDDL VSS sg13g2_buf_1
XNSET DEC set_n dec_n VDDL VSS sg13g2_nand2_1
XNRST dec_n reset_n DEC VDDL VSS sg13g2_nand2_1

.ends offset_comparator
