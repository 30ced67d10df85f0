* sarwi_diff LNA top level

.include inductor_q10.spice
.include inductor_ct_q10.spice
.include rf_pad.spice
.include ../build/xschem/lna_core_diff.spice
.include ../build/xschem/output_match.spice

* Each half of Ls and Ld is sarwi's inductor over 1.5, so at the design's coupling of 0.5 the
* differential-mode half sees sarwi's 1.1 nH and 11.6 nH. The records sweep the coupling with the
* halves kept, and the centre tap of Ls returns to VSS through lreturn.
.param kcoupling=0.5 lreturn=0

.subckt lna_diff RFINP RFINN RFOUTP RFOUTN VDD VSS IREF

* INPUT MATCH
XPADINP RFINP VSS rf_pad
XPADINN RFINN VSS rf_pad
XLGP RFINP GP inductor_q10 l=10.65n
XLGN RFINN GN inductor_q10 l=10.65n
XLS SP SN STAP inductor_ct_q10 l={1.1n/1.5} k={kcoupling}
LRETURN STAP VSS {lreturn}

* CORE
XCORE GP GN SP SN DP DN VDD VSS IREF lna_core_diff

* OUTPUT TANKS AND MATCHES
XLD DP DN VDD inductor_ct_q10 l={11.6n/1.5} k={kcoupling}
XMATCHP DP RFOUTP VSS output_match
XMATCHN DN RFOUTN VSS output_match
XPADOUTP RFOUTP VSS rf_pad
XPADOUTN RFOUTN VSS rf_pad

* WIRE LOADS OUTSIDE THE CORE
* sarwi's top-metal estimates on each side, kept when the core is extracted
XWIREGP GP VSS cparasitic c=30f
XWIREGN GN VSS cparasitic c=30f
XWIRESP SP VSS cparasitic c=20f
XWIRESN SN VSS cparasitic c=20f
XWIREDP DP VSS cparasitic c=30f
XWIREDN DN VSS cparasitic c=30f
XWIREOUTP RFOUTP VSS cparasitic c=20f
XWIREOUTN RFOUTN VSS cparasitic c=20f

.ends lna_diff
