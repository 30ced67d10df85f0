* Model transconductor on a source inductor, two tones through a gate network as in the LNA

* The gate sees the bench's 50 ohm and 100 pF, a 150 fF pad and Lg with its loss. RBIAS gives the
* gate a DC path and is large enough to leave its AC impedance out.
.param rg=8 cgs=400f g1=11m g2=55m g3=110m fp=5g ls=1.1n rls=1.687 lg=10.35n rlg=15.87 emf=5m

* SOURCE AND GATE NETWORK
VTONE1 EMF1 0 dc 0 sin(0 {emf} 2.42g)
VTONE2 EMF EMF1 dc 0 sin(0 {emf} 2.46g)
RSOURCE EMF SOURCE 50
CBLOCK SOURCE RFIN 100p
CPAD RFIN 0 150f
LG RFIN LGR {lg}
RLG LGR G {rlg}
RBIAS G 0 20meg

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
tran 1p 60n 0 1p
let idrain = i(vidrain)
wrdata volterra_gate_network.txt idrain
let tran_points = length(time)
print tran_points
.endc

.end
