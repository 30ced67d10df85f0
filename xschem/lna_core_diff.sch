v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SIGNAL PATH, N HALF} -820 -640 0 0 0.4 0.4 {}
T {SIGNAL PATH, P HALF} -260 -640 0 0 0.4 0.4 {}
T {REFERENCE BRANCH} 380 -640 0 0 0.4 0.4 {}
T {STACK FEED AND CASCODE GATE BIAS} 800 -640 0 0 0.4 0.4 {}
T {FILTER AND DECOUPLING} 1260 -640 0 0 0.4 0.4 {}
T {SUPPLY BANK} 1700 -640 0 0 0.4 0.4 {}
T {WIRE LOADS} -820 420 0 0 0.4 0.4 {}
T {35 single fingers of 4 um,
0.7 mA, 7 times MB} 40 90 0 0 0.2 0.2 {}
T {35 single fingers of 2 um} 40 -150 0 0 0.2 0.2 {}
T {150 fF, sets Ct} -260 60 0 0 0.2 0.2 {}
T {35 single fingers of 4 um,
0.7 mA, 7 times MB} -760 90 0 0 0.2 0.2 {}
T {35 single fingers of 2 um} -760 -150 0 0 0.2 0.2 {}
T {150 fF, sets Ct} -420 60 0 0 0.2 0.2 {}
T {Repeated single fingers with pre_layout=0, as the
extraction simulates them, so each finger draws its
own mismatch and carries its own gate offset.} -820 -560 0 0 0.2 0.2 {}
N 20 -210 20 -30 {lab=XP}
N 20 -310 20 -270 {lab=DP}
N 20 30 20 70 {lab=SP}
N 20 -240 90 -240 {lab=VSS}
N 20 0 90 0 {lab=VSS}
N -620 -210 -620 -30 {lab=XN}
N -620 -310 -620 -270 {lab=DN}
N -620 30 -620 70 {lab=SN}
N -690 -240 -620 -240 {lab=VSS}
N -690 0 -620 0 {lab=VSS}
N 440 -210 440 -30 {lab=BD}
N 440 -310 440 -270 {lab=IREF}
N 440 30 440 70 {lab=VSS}
N 440 -240 510 -240 {lab=VSS}
N 440 0 510 0 {lab=VSS}
N 880 -450 880 -270 {lab=PG}
N 880 -210 880 -30 {lab=NC}
N 880 -550 880 -510 {lab=VDD}
N 880 30 880 70 {lab=VSS}
N 880 -480 950 -480 {lab=VDD}
N 880 -240 950 -240 {lab=VSS}
N 880 0 950 0 {lab=VSS}
N 1080 -450 1080 -270 {lab=ST}
N 1080 -210 1080 -150 {lab=SC}
N 1080 -90 1080 -30 {lab=MT}
N 1080 -550 1080 -510 {lab=VDD}
N 1080 30 1080 70 {lab=VSS}
N 1080 -480 1150 -480 {lab=VDD}
N 1080 -240 1150 -240 {lab=VSS}
N 1080 0 1150 0 {lab=VSS}
N 1280 -480 1350 -480 {lab=VSS}
N 1280 -550 1280 -510 {lab=VDD}
N 1280 -450 1280 -410 {lab=ST}
N 440 290 440 330 {lab=VSS}
N 440 260 510 260 {lab=VSS}
N 440 -480 510 -480 {lab=VDD}
C {devices/ipin.sym} -1000 -500 0 0 {name=p1 lab=GP}
C {devices/ipin.sym} -1000 -470 0 0 {name=p2 lab=GN}
C {devices/iopin.sym} -1040 -440 0 0 {name=p3 lab=SP}
C {devices/iopin.sym} -1040 -410 0 0 {name=p4 lab=SN}
C {devices/opin.sym} -1040 -380 0 0 {name=p5 lab=DP}
C {devices/opin.sym} -1040 -350 0 0 {name=p6 lab=DN}
C {devices/iopin.sym} -1040 -320 0 0 {name=p7 lab=VDD}
C {devices/iopin.sym} -1040 -290 0 0 {name=p8 lab=VSS}
C {devices/ipin.sym} -1000 -260 0 0 {name=p9 lab=IREF}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1P[34:0]
l=0.13u
w=4u
ng=1
m=1
rfmode="1 pre_layout=0"
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} 20 70 2 0 {name=l2 sig_type=std_logic lab=SP}
C {devices/lab_pin.sym} 90 0 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -120 0 0 {name=l4 sig_type=std_logic lab=XP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 -240 0 0 {name=M2P[34:0]
l=0.13u
w=2u
ng=1
m=1
rfmode="1 pre_layout=0"
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 -240 0 0 {name=l5 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} 20 -310 2 0 {name=l6 sig_type=std_logic lab=DP}
C {devices/lab_pin.sym} 90 -240 2 0 {name=l7 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -220 0 0 0 {name=CEXTP
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -220 -30 0 0 {name=l8 sig_type=std_logic lab=GP}
C {devices/lab_pin.sym} -220 30 0 0 {name=l9 sig_type=std_logic lab=SP}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -600 0 0 1 {name=M1N[34:0]
l=0.13u
w=4u
ng=1
m=1
rfmode="1 pre_layout=0"
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 0 2 0 {name=l10 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -620 70 0 0 {name=l11 sig_type=std_logic lab=SN}
C {devices/lab_pin.sym} -690 0 0 0 {name=l12 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -620 -120 2 0 {name=l13 sig_type=std_logic lab=XN}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} -600 -240 0 1 {name=M2N[34:0]
l=0.13u
w=2u
ng=1
m=1
rfmode="1 pre_layout=0"
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {devices/lab_pin.sym} -580 -240 2 0 {name=l14 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} -620 -310 0 0 {name=l15 sig_type=std_logic lab=DN}
C {devices/lab_pin.sym} -690 -240 0 0 {name=l16 sig_type=std_logic lab=VSS}
C {sg13g2_pr/cap_cmim.sym} -380 0 0 0 {name=CEXTN
model=cap_cmim
w=10e-6
l=10e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} -380 -30 0 0 {name=l17 sig_type=std_logic lab=GN}
C {devices/lab_pin.sym} -380 30 0 0 {name=l18 sig_type=std_logic lab=SN}
T {five single fingers of M1's size,
100 uA for both halves} 460 90 0 0 0.2 0.2 {}
T {seven single fingers of M2's size} 460 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 420 0 0 0 {name=MB[4:0]
l=0.13u
w=4u
ng=1
m=1
rfmode="0 pre_layout=0"
model=sg13_lv_nmos
lvs_model=nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 0 0 0 {name=l19 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 440 70 2 0 {name=l20 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 0 2 0 {name=l21 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 440 -120 0 0 {name=l22 sig_type=std_logic lab=BD}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 420 -240 0 0 {name=MR[6:0]
l=0.13u
w=2u
ng=1
m=1
rfmode="0 pre_layout=0"
model=sg13_lv_nmos
lvs_model=nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -240 0 0 {name=l23 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 440 -310 2 0 {name=l24 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 510 -240 2 0 {name=l25 sig_type=std_logic lab=VSS}
T {20 kohm chokes, one a half} 620 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 660 -240 0 0 {name=RCHOKEP
w=0.5e-6
l=6.2e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 -270 0 0 {name=l26 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 660 -210 0 0 {name=l27 sig_type=std_logic lab=GP}
C {sg13g2_pr/rhigh.sym} 760 -240 0 0 {name=RCHOKEN
w=0.5e-6
l=6.2e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 760 -270 0 0 {name=l28 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 760 -210 0 0 {name=l29 sig_type=std_logic lab=GN}
T {1.35 pF, AC ground at the
cold end of the chokes} 620 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 660 0 0 0 {name=CREF
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 660 -30 0 0 {name=l30 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 660 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
T {level shift of 85 to 220 mV
between node A (IREF) and GB,
so that MR keeps its headroom} 700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 660 -480 0 0 {name=RSHIFT
w=0.5e-6
l=9e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 660 -510 0 0 {name=l32 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 660 -450 0 0 {name=l33 sig_type=std_logic lab=GB}
T {diode at GB, 5 uA through RSHIFT} 460 330 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=MS
l=0.13u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 260 0 0 {name=l34 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 440 230 2 0 {name=l35 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 440 330 2 0 {name=l36 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 260 2 0 {name=l37 sig_type=std_logic lab=VSS}
T {power-up clamp: sinks the reference
while VC is low, off once biased} 460 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 -480 0 0 {name=MCL
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 400 -480 0 0 {name=l38 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 440 -510 2 0 {name=l39 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 440 -450 2 0 {name=l40 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 510 -480 2 0 {name=l41 sig_type=std_logic lab=VDD}
T {copy of MB, 8 uA} 900 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 0 0 0 {name=MN
l=0.13u
w=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 0 0 0 {name=l42 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 880 70 2 0 {name=l43 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 950 0 2 0 {name=l44 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -120 0 0 {name=l45 sig_type=std_logic lab=NC}
T {copy of MR, holds MN at the
VDS of MB} 900 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 860 -240 0 0 {name=MNC
l=0.13u
w=1.4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -240 0 0 {name=l46 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 950 -240 2 0 {name=l47 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 880 -360 0 0 {name=l48 sig_type=std_logic lab=PG}
T {PMOS diode, wide and long,
weak inversion for headroom} 900 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 860 -480 0 0 {name=MP1
l=0.5u
w=48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 840 -480 0 0 {name=l49 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 880 -550 2 0 {name=l50 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 950 -480 2 0 {name=l51 sig_type=std_logic lab=VDD}
T {sources 8 uA into the
stack at any VDD} 1100 -390 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1060 -480 0 0 {name=MP2
l=0.5u
w=48u
ng=4
m=1
model=sg13_lv_pmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -480 0 0 {name=l52 sig_type=std_logic lab=PG}
C {devices/lab_pin.sym} 1080 -550 2 0 {name=l53 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1150 -480 2 0 {name=l54 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1080 -360 0 0 {name=l55 sig_type=std_logic lab=ST}
T {M2-type device at high density,
adds VGS of M2 plus an offset} 1100 -150 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -240 0 0 {name=MC
l=0.13u
w=0.3u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 -240 0 0 {name=l56 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1150 -240 2 0 {name=l57 sig_type=std_logic lab=VSS}
T {about 13 kohm, adds about 0.1 V} 1120 -110 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1080 -120 0 0 {name=RSTACK
w=0.5e-6
l=4e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1080 -150 0 0 {name=l58 sig_type=std_logic lab=SC}
C {devices/lab_pin.sym} 1080 -60 0 0 {name=l59 sig_type=std_logic lab=MT}
T {replica of M1 in deep triode at GB,
so its VDS follows VDSAT of M1} 1100 90 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 0 0 0 {name=MT
l=0.13u
w=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1040 0 0 0 {name=l60 sig_type=std_logic lab=GB}
C {devices/lab_pin.sym} 1080 70 2 0 {name=l61 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1150 0 2 0 {name=l62 sig_type=std_logic lab=VSS}
T {start-up: pulls the stack up while
IREF rises with no bias yet} 1300 -440 0 0 0.2 0.2 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -480 0 0 {name=MSU
l=1u
w=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X
}
C {devices/lab_pin.sym} 1350 -480 2 0 {name=l63 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 1240 -480 0 0 {name=l64 sig_type=std_logic lab=IREF}
C {devices/lab_pin.sym} 1280 -550 2 0 {name=l65 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1280 -410 2 0 {name=l66 sig_type=std_logic lab=ST}
T {about 60 kohm, filters the
stack noise with CVC} 1260 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1300 -240 0 0 {name=RFILT
w=0.5e-6
l=20e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1300 -270 0 0 {name=l67 sig_type=std_logic lab=ST}
C {devices/lab_pin.sym} 1300 -210 0 0 {name=l68 sig_type=std_logic lab=VC}
T {1.35 pF} 1260 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1300 0 0 0 {name=CVC
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1300 -30 0 0 {name=l69 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1300 30 0 0 {name=l70 sig_type=std_logic lab=VSS}
T {isolates the gates of M2P
and M2N from the gate of MR} 1460 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1500 -240 0 0 {name=RCASC
w=0.5e-6
l=5e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=1
}
C {devices/lab_pin.sym} 1500 -270 0 0 {name=l71 sig_type=std_logic lab=VC}
C {devices/lab_pin.sym} 1500 -210 0 0 {name=l72 sig_type=std_logic lab=CASC}
T {1.35 pF, common-mode ground
at the cascode gates} 1460 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1500 0 0 0 {name=CCASC
model=cap_cmim
w=30e-6
l=30e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1500 -30 0 0 {name=l73 sig_type=std_logic lab=CASC}
C {devices/lab_pin.sym} 1500 30 0 0 {name=l74 sig_type=std_logic lab=VSS}
T {3.76 pF, the bank's undamped
part, holds VDD low above
the band} 1700 60 0 0 0.2 0.2 {}
T {The differential currents cancel at Ld's centre tap, so the bank
carries only the common mode and the supply: 18.8 pF keeps the
common-mode gain under 0 dB for feeds from 0.3 to 2 nH.} 1700 -560 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1740 0 0 0 {name=CBANK
model=cap_cmim
w=50e-6
l=50e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 1740 -30 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1740 30 0 0 {name=l76 sig_type=std_logic lab=VSS}
T {about 5 ohm, five 50 um strips,
damps the bank's resonance with
the supply feed's inductance} 1900 -180 0 0 0.2 0.2 {}
C {sg13g2_pr/rhigh.sym} 1940 -240 0 0 {name=RDAMP
w=50e-6
l=1e-6
model=rhigh
body=VSS
spiceprefix=X
b=0
m=5
}
C {devices/lab_pin.sym} 1940 -270 0 0 {name=l77 sig_type=std_logic lab=VDD}
C {devices/lab_pin.sym} 1940 -210 0 0 {name=l78 sig_type=std_logic lab=DAMP}
T {4 x 3.76 pF, 18.8 pF in all with CBANK} 1900 60 0 0 0.2 0.2 {}
C {sg13g2_pr/cap_cmim.sym} 1940 0 0 0 {name=CDAMP
model=cap_cmim
w=50e-6
l=50e-6
m=4
spiceprefix=X
}
C {devices/lab_pin.sym} 1940 -30 0 0 {name=l79 sig_type=std_logic lab=DAMP}
C {devices/lab_pin.sym} 1940 30 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {substrate ties beside each half
and beside the bias devices} -260 320 0 0 0.2 0.2 {}
C {sg13g2_pr/ptap1.sym} -220 260 0 0 {name=TIE1
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {devices/lab_pin.sym} -220 230 0 0 {name=l81 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -220 290 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} -380 260 0 0 {name=TIE2
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {devices/lab_pin.sym} -380 230 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} -380 290 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {sg13g2_pr/ptap1.sym} 660 260 0 0 {name=TIE3
model=ptap1
spiceprefix=X
w=1e-6
l=1e-6
}
C {devices/lab_pin.sym} 660 230 0 0 {name=l85 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 660 290 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {CASC runs to both halves} -60 620 0 0 0.2 0.2 {}
