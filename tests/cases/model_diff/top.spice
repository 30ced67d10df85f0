* Top level for the differential model's fit tests: the LNA's parts without wire loads

.include ../../../spice/inductor_q10.spice
.include ../../../spice/inductor_ct_q10.spice
.include ../../../spice/rf_pad.spice
.include lna_core_diff.spice
.include output_match.spice

.param kcoupling=0.5 lreturn=0

.subckt lna_diff RFINP RFINN RFOUTP RFOUTN VDD VSS IREF
XPADINP RFINP VSS rf_pad
XPADINN RFINN VSS rf_pad
XLGP RFINP GP inductor_q10 l=10.65n
XLGN RFINN GN inductor_q10 l=10.65n
XLS SP SN STAP inductor_ct_q10 l={1.1n/1.5} k={kcoupling}
LRETURN STAP VSS {lreturn}
XCORE GP GN SP SN DP DN VDD VSS IREF lna_core_diff
XLD DP DN VDD inductor_ct_q10 l={11.6n/1.5} k={kcoupling}
XMATCHP DP RFOUTP VSS output_match
XMATCHN DN RFOUTN VSS output_match
XPADOUTP RFOUTP VSS rf_pad
XPADOUTN RFOUTN VSS rf_pad
.ends lna_diff
