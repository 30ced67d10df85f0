* Top level for the model fit tests: the LNA's parts without wire loads

.include ../../../spice/inductor_q10.spice
.include ../../../spice/rf_pad.spice
.include lna_core.spice
.include output_match.spice

.subckt lna RFIN RFOUT VDD VSS IREF
XPADIN RFIN VSS rf_pad
XLG RFIN G inductor_q10 l=10.35n
XLS S VSS inductor_q10 l=1.1n
XCORE G S D VDD VSS IREF lna_core
XLD VDD D inductor_q10 l=11.6n
XMATCH D RFOUT VSS output_match
XPADOUT RFOUT VSS rf_pad
.ends lna
