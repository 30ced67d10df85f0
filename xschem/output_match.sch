v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {0.283 pF series, at most 0.5 pF to
keep supply ripple out of the load} 120 -30 0 0 0.2 0.2 {}
T {0.266 pF shunt, with CD1 matches
the 50 ohm load to the Ld tank} 180 250 0 0 0.2 0.2 {}
N -160 -80 0 -80 {lab=D}
N 0 -80 0 -30 {lab=D}
N 0 30 0 80 {lab=RFOUT}
N 0 80 120 80 {lab=RFOUT}
N 120 80 320 80 {lab=RFOUT}
N 120 80 120 110 {lab=RFOUT}
C {devices/ipin.sym} -160 -80 0 0 {name=p1 lab=D}
C {devices/opin.sym} 320 80 0 0 {name=p2 lab=RFOUT}
C {devices/iopin.sym} -200 200 0 0 {name=p3 lab=VSS}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=CD1
model=cap_cmim
w=13.7e-6
l=13.7e-6
m=1
spiceprefix=X
}
C {sg13g2_pr/cap_cmim.sym} 120 240 0 0 {name=CD2
model=cap_cmim
w=13.3e-6
l=13.3e-6
m=1
spiceprefix=X
}
C {devices/lab_pin.sym} 120 270 0 0 {name=l1 sig_type=std_logic lab=VSS}
N 120 170 120 210 {lab=SHUNT}
C {sg13g2_pr/rsil.sym} 120 140 0 0 {name=RCD2
w=2e-6
l=2e-6
model=rsil
body=VSS
spiceprefix=X
b=0
m=1
}
T {about 11 ohm in series with CD2
loads both ports near 10 GHz, where
the input and output are otherwise
almost lossless and K falls under 1} 180 100 0 0 0.2 0.2 {}
C {devices/lab_pin.sym} 120 170 2 0 {name=l3 sig_type=std_logic lab=SHUNT}
