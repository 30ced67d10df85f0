* Model transconductor on a source inductor, two gate tones

.param rg=8 cgs=400f g1=11m g2=55m g3=110m fp=5g ls=1.1n rls=1.687 tone=10m

* GATE TONES
VTONE1 GTONE 0 dc 0 sin(0 {tone} 2.42g)
VTONE2 G GTONE dc 0 sin(0 {tone} 2.46g)

* TRANSCONDUCTOR
RG G GI {rg}
CGS GI S {cgs}
BNL 0 P I=v(gi,s) + g2/g1*v(gi,s)*v(gi,s) + g3/g1*v(gi,s)*v(gi,s)*v(gi,s)
RP P 0 1
CP P 0 {1/(2*3.14159265358979*fp)}
GDRAIN D S P 0 {g1}
VIDRAIN 0 D dc 0

* SOURCE INDUCTOR
LS S SR {ls}
RLS SR 0 {rls}

.option reltol=1e-7 abstol=1e-15 vntol=1e-12

.control
set wr_singlescale
set wr_vecnames
tran 1p 52n 0 1p
let idrain = i(vidrain)
wrdata volterra_single.txt idrain
let tran_points = length(time)
print tran_points
.endc

.end
