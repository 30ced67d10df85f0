* Lumped inductor with Q = 10 at 2.44 GHz

.subckt inductor_q10 P M l=1n
.param q=10 f0=2.44e9
L1 P N {l}
R1 N M {2*3.14159265*f0*l/q}
.ends inductor_q10
