.subckt core G S D VSS
XM1 X G S VSS sg13_lv_nmos w=140u l=0.13u ng=35 m=1 rfmode=1
XM2 D CASC X VSS sg13_lv_nmos w=70u l=0.13u ng=35 m=1 rfmode=1
XCEXT G S cap_cmim w=10e-6 l=10e-6 m=1
XMB BD GB VSS VSS sg13_lv_nmos w=20u l=0.13u ng=5 m=1
XRCHOKE GB G VSS rhigh w=0.5e-6 l=6.2e-6 m=1 b=0
XCCASC CASC VSS cap_cmim w=30e-6 l=30e-6 m=1
XMP1 PG PG VDD VDD sg13_lv_pmos w=48u l=0.5u ng=4 m=2
.ends
.end
