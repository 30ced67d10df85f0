v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -600 -560 0 0 {name=p1 lab=G}
C {devices/iopin.sym} -640 -530 0 0 {name=p2 lab=S}
C {devices/iopin.sym} -640 -500 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/sg13_lv_rf_nmos.sym} 0 0 0 0 {name=M1[3:0]
l=0.13u
w=4u
ng=1
m=1
rfmode="1 pre_layout=0"
model=sg13_lv_nmos
lvs_model=rfnmos
spiceprefix=X
}
C {devices/lab_pin.sym} -20 0 0 0 {name=l1 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 20 30 2 0 {name=l2 sig_type=std_logic lab=S}
C {devices/lab_pin.sym} 20 0 2 0 {name=l3 sig_type=std_logic lab=VSS}
C {devices/lab_pin.sym} 20 -30 0 0 {name=l4 sig_type=std_logic lab=X}
C {sg13g2_pr/cap_cpara.sym} 300 0 0 0 {name=CW1
model=cparasitic
C=9f
spiceprefix=X
}
C {devices/lab_pin.sym} 300 -30 0 0 {name=l5 sig_type=std_logic lab=G}
C {devices/lab_pin.sym} 300 30 0 0 {name=l6 sig_type=std_logic lab=S}
