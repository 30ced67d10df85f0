* Two model transconductors in anti-phase on a centre-tapped source inductor, two gate tones

* Each half of the source inductor carries ls, coupled by k. The odd-order currents of the halves
* are differential and see ls (1 + k); the even-order ones are common and see ls (1 - k).
.param rg=8 cgs=400f g1=11m g2=55m g3=110m fp=5g ls=1.1n rls=1.687 k=0.5 tone=10m

* GATE TONES
VTONE1P GTONEP 0 dc 0 sin(0 {tone} 2.42g)
VTONE2P GP GTONEP dc 0 sin(0 {tone} 2.46g)
VTONE1N GTONEN 0 dc 0 sin(0 {-tone} 2.42g)
VTONE2N GN GTONEN dc 0 sin(0 {-tone} 2.46g)

* TRANSCONDUCTORS
RGP GP GIP {rg}
CGSP GIP SP {cgs}
BNLP 0 PP I=v(gip,sp) + g2/g1*v(gip,sp)*v(gip,sp) + g3/g1*v(gip,sp)*v(gip,sp)*v(gip,sp)
RPP PP 0 1
CPP PP 0 {1/(2*3.14159265358979*fp)}
GDRAINP DP SP PP 0 {g1}
VIDRAINP 0 DP dc 0

RGN GN GIN {rg}
CGSN GIN SN {cgs}
BNLN 0 PN I=v(gin,sn) + g2/g1*v(gin,sn)*v(gin,sn) + g3/g1*v(gin,sn)*v(gin,sn)*v(gin,sn)
RPN PN 0 1
CPN PN 0 {1/(2*3.14159265358979*fp)}
GDRAINN DN SN PN 0 {g1}
VIDRAINN 0 DN dc 0

* CENTRE-TAPPED SOURCE INDUCTOR
* A differential current runs SP to SN through both halves in their own direction, so they aid.
LSP SP TP {ls}
RSP TP 0 {rls}
RSN 0 TN {rls}
LSN TN SN {ls}
KS LSP LSN {k}

.option reltol=1e-7 abstol=1e-15 vntol=1e-12

.control
set wr_singlescale
set wr_vecnames
tran 1p 52n 0 1p
let idrain = i(vidrainp)
wrdata volterra_centre_tap.txt idrain
let tran_points = length(time)
print tran_points
.endc

.end
