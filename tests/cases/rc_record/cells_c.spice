* The cells of bench sp
* lna_core, extracted by Magic
.subckt lna_core G S D VDD VSS IREF
X0 x casc D VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=0.13u pre_layout=0 rfmode=1
X6 x G S VSS sg13_lv_nmos ad=0.76p pd=4.38u as=0.76p ps=4.38u w=4u l=0.13u pre_layout=0 rfmode=1
X5 casc vc VSS rhigh l=5u w=0.5u
Cw12 G S 9.119e-15
Cw42 S x 2.407e-14
Rfloat0 net_2_65_14_6 0 1e15
Rfloat1 net_3_8_42_09 0 1e15
.ends lna_core

.subckt output_match D RFOUT VSS
RCD2 D mid 11
CD2 mid VSS 1p
.ends output_match
