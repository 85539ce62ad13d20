* duccalmix: analog top with the offset search register
.subckt duccalmix VCC VDDL VSS RFP RFN LOP LON IFP IFN CLK RST_N DONE CODE5 CODE4 CODE3 CODE2 CODE1
+ CODE0

XA VCC VDDL VSS RFP RFN LOP LON IFP IFN STROBE AZ C5 C4 C3 C2 C1 C0 HALF DEC duccalmix_analog

* INPUT BUFFERS
XBCLK CLKI CLK VDDL VSS sg13g2_buf_1
XBRST RSTI RST_N VDDL VSS sg13g2_buf_1
XBDEC DECI DEC VDDL VSS sg13g2_buf_1

* REGISTER
* The register runs in Icarus; the bridges stand for the routed gates' pins only,
* and real kit buffers sit on both sides of them.
ABIN [CLKI RSTI DECI] [DCLK DRST DDEC] search_in
ASEARCH [DCLK DRST DDEC] [DAZ DSTROBE DDONE DC5 DC4 DC3 DC2 DC1 DC0 DHALF] search
ABOUT [DAZ DSTROBE DDONE DC5 DC4 DC3 DC2 DC1 DC0 DHALF] [AZR STROBER DONER C5R C4R C3R C2R C1R C0R
+ HALFR] search_out

* OUTPUT BUFFERS
XBAZ AZ AZR VDDL VSS sg13g2_buf_1
XBSTB STROBE STROBER VDDL VSS sg13g2_buf_2
XBC5 C5 C5R VDDL VSS sg13g2_buf_1
XBC4 C4 C4R VDDL VSS sg13g2_buf_1
XBC3 C3 C3R VDDL VSS sg13g2_buf_1
XBC2 C2 C2R VDDL VSS sg13g2_buf_1
XBC1 C1 C1R VDDL VSS sg13g2_buf_1
XBC0 C0 C0R VDDL VSS sg13g2_buf_1
XBH HALF HALFR VDDL VSS sg13g2_buf_1
XBDONE DONE DONER VDDL VSS sg13g2_buf_1
XBO5 CODE5 C5 VDDL VSS sg13g2_buf_1
XBO4 CODE4 C4 VDDL VSS sg13g2_buf_1
XBO3 CODE3 C3 VDDL VSS sg13g2_buf_1
XBO2 CODE2 C2 VDDL VSS sg13g2_buf_1
XBO1 CODE1 C1 VDDL VSS sg13g2_buf_1
XBO0 CODE0 C0 VDDL VSS sg13g2_buf_1

* WIRE LOADS
XCWS STROBE VSS cparasitic c=20f
XCWA AZ VSS cparasitic c=20f
XCWD DEC VSS cparasitic c=20f

.model search_in adc_bridge in_low=0.55 in_high=0.55 rise_delay=10p fall_delay=10p
.model search_out dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} t_rise=50p t_fall=50p
.model search d_cosim simulation="ivlng" sim_args=["$ROOT/build/offset_search.vvp"]
.ends duccalmix
