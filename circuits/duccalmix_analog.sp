* duccalmix_analog: mixer, LO limiter, bias and offset trim
.subckt duccalmix_analog VCC VDDL VSS RFP RFN LOP LON IFP IFN STROBE AZ C5 C4 C3 C2 C1 C0 HALF DEC

XBIAS VCC VSS VBQ VBRF VBLO VBT VBN bias
XLO VCC VSS LOP LON VBLO VBQ VBN LOQP LOQN lo_limiter
XCORE VCC VSS RFP RFN LOQP LOQN IFP IFN VBT VBRF gilbert_core
XDAC VCC VDDL VSS IFP IFN VBN C5 C4 C3 C2 C1 C0 HALF offset_dac
XCMP VCC VDDL VSS IFP IFN STROBE AZ VBN DEC offset_comparator

* IF POLE
* 5 pF a side with the quad, the comparator filter and the filter input puts the
* pole near 50 MHz: 0.2 dB at 10 MHz, and 440 MHz about 19 dB below the IF tone.
XCIFP IFP VSS cap_cmim w=57u l=57u
XCIFN IFN VSS cap_cmim w=57u l=57u

.ends duccalmix_analog
