* lna_core_diff as xschem netlisted it (make netlists) while the schematic still carried its wire loads
.subckt lna_core_diff GP GN SP SN DP DN VDD VSS IREF
*.ipin GP
*.ipin GN
*.iopin SP
*.iopin SN
*.opin DP
*.opin DN
*.iopin VDD
*.iopin VSS
*.ipin IREF
XM1P[34] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[33] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[32] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[31] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[30] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[29] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[28] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[27] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[26] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[25] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[24] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[23] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[22] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[21] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[20] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[19] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[18] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[17] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[16] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[15] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[14] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[13] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[12] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[11] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[10] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[9] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[8] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[7] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[6] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[5] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[4] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[3] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[2] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[1] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1P[0] XP GP SP VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[34] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[33] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[32] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[31] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[30] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[29] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[28] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[27] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[26] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[25] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[24] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[23] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[22] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[21] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[20] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[19] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[18] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[17] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[16] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[15] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[14] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[13] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[12] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[11] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[10] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[9] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[8] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[7] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[6] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[5] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[4] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[3] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[2] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[1] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2P[0] DP CASC XP VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XCEXTP GP SP cap_cmim w=10e-6 l=10e-6 m=1
XM1N[34] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[33] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[32] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[31] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[30] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[29] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[28] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[27] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[26] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[25] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[24] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[23] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[22] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[21] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[20] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[19] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[18] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[17] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[16] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[15] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[14] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[13] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[12] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[11] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[10] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[9] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[8] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[7] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[6] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[5] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[4] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[3] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[2] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[1] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM1N[0] XN GN SN VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[34] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[33] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[32] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[31] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[30] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[29] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[28] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[27] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[26] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[25] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[24] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[23] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[22] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[21] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[20] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[19] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[18] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[17] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[16] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[15] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[14] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[13] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[12] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[11] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[10] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[9] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[8] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[7] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[6] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[5] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[4] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[3] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[2] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[1] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XM2N[0] DN CASC XN VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=1 pre_layout=0
XCEXTN GN SN cap_cmim w=10e-6 l=10e-6 m=1
XMB[4] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMB[3] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMB[2] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMB[1] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMB[0] BD GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[6] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[5] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[4] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[3] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[2] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[1] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XMR[0] IREF VC BD VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1 rfmode=0 pre_layout=0
XRCHOKEP GB GP VSS rhigh w=0.5e-6 l=6.2e-6 m=1 b=0
XRCHOKEN GB GN VSS rhigh w=0.5e-6 l=6.2e-6 m=1 b=0
XCREF GB VSS cap_cmim w=30e-6 l=30e-6 m=1
XRSHIFT IREF GB VSS rhigh w=0.5e-6 l=9e-6 m=1 b=0
XMS GB GB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1 m=1
XMCL VSS VC IREF VDD sg13_lv_pmos w=4u l=0.13u ng=1 m=1
XMN NC GB VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1 m=1
XMNC PG VC NC VSS sg13_lv_nmos w=1.4u l=0.13u ng=1 m=1
XMP1 PG PG VDD VDD sg13_lv_pmos w=48u l=0.5u ng=4 m=1
XMP2 ST PG VDD VDD sg13_lv_pmos w=48u l=0.5u ng=4 m=1
XMC ST ST SC VSS sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
XRSTACK SC MT VSS rhigh w=0.5e-6 l=4e-6 m=1 b=0
XMT MT GB VSS VSS sg13_lv_nmos w=4u l=0.13u ng=1 m=1
XMSU VDD IREF ST VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
XRFILT ST VC VSS rhigh w=0.5e-6 l=20e-6 m=1 b=0
XCVC VC VSS cap_cmim w=30e-6 l=30e-6 m=1
XRCASC VC CASC VSS rhigh w=0.5e-6 l=5e-6 m=1 b=0
XCCASC CASC VSS cap_cmim w=30e-6 l=30e-6 m=1
XCBANK VDD VSS cap_cmim w=50e-6 l=50e-6 m=1
XRDAMP VDD DAMP VSS rhigh w=50e-6 l=1e-6 m=5 b=0
XCDAMP DAMP VSS cap_cmim w=50e-6 l=50e-6 m=4
XTIE1 VSS VSS ptap1 R=196 w=1e-6 l=1e-6
XTIE2 VSS VSS ptap1 R=196 w=1e-6 l=1e-6
XTIE3 VSS VSS ptap1 R=196 w=1e-6 l=1e-6
XCWGSP GP SP cparasitic C=9f
XCWGP GP VSS cparasitic C=12f
XCWGXP GP XP cparasitic C=2.6f
XCWSXP SP XP cparasitic C=24f
XCWSP SP VSS cparasitic C=7f
XCWDXP DP XP cparasitic C=13f
XCWDP DP VSS cparasitic C=4.4f
XCWDCP DP CASC cparasitic C=5f
XCWXP XP VSS cparasitic C=3f
XCWGSN GN SN cparasitic C=9f
XCWGN GN VSS cparasitic C=12f
XCWGXN GN XN cparasitic C=2.6f
XCWSXN SN XN cparasitic C=24f
XCWSN SN VSS cparasitic C=7f
XCWDXN DN XN cparasitic C=13f
XCWDN DN VSS cparasitic C=4.4f
XCWDCN DN CASC cparasitic C=5f
XCWXN XN VSS cparasitic C=3f
XCWCASC CASC VSS cparasitic C=24f
.ends
.end
