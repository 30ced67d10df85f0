* Behavioural lna_core_diff and output_match with known parameters, unequal halves

* Each half's drain current is g1 (u + k2 u^2 + k3 u^3) through a single pole at fp, with u across CGS.
.subckt behavioural_half G S D VSS GB rg=8 cgs=400f g1=11m k2=5 k3=10 fp=5g cgd=3f gout=50u cout=100f gnd=6m
+ bias=0.7m
RCHOKE GB G 1meg noisy=0
RG G GI {rg}
CGS GI S {cgs}
BNL VSS PX I=v(gi,s) + k2*v(gi,s)*v(gi,s) + k3*v(gi,s)*v(gi,s)*v(gi,s)
RPX PX VSS 1 noisy=0
CPX PX VSS {1/(2*3.14159265358979*fp)}
GDRAIN D S PX VSS {g1}
* The bias current falls as tanh(V(D) / 0.13 V) at low drain voltage.
BBIAS D S I={bias}*tanh(v(d)/0.13)
RNOISE NN VSS {1/gnd}
VNOISE NN VSS 0
FNOISE D S VNOISE 1
CGD G D {cgd}
* ROUT conducts no DC, so the drain sweep sees the knee alone.
ROUT D RO {1/gout} noisy=0
CRO RO VSS 1
COUT D VSS {cout}
.ends behavioural_half

.subckt lna_core_diff GP GN SP SN DP DN VDD VSS IREF
RREF IREF VSS 5k noisy=0
RGB GB VSS 1k noisy=0
XHALFP GP SP DP VSS GB behavioural_half
XHALFN GN SN DN VSS GB behavioural_half rg=9 cgs=430f g1=12m k2=4 k3=8 fp=6g cgd=4f gout=40u cout=110f gnd=7m
+ bias=0.72m
RBANK VDD BANK 2 noisy=0
CBANK BANK VSS 30p
.ends lna_core_diff

.subckt output_match D RFOUT VSS
RCD1 D M 0.05
CD1 M RFOUT 280f
RSIL RFOUT SHUNT 11
CD2 SHUNT VSS 270f
.ends output_match
