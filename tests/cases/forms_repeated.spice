.subckt half G S D VSS
XM1P[3] X G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[2] X G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[1] X G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[0] X G S VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[1] D CASC X VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[0] D CASC X VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XCEXT G S cap_cmim w=10e-6 l=10e-6 m=1
XCW1 G S cparasitic C=9f
XCW2 S X cparasitic C=24f
.ends
.end
