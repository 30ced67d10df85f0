* Centre-tapped lumped inductor, Q = 10 at 2.44 GHz in the differential mode

* Each half is l with its series loss. A current from P through CT to M sees both halves aiding,
* l (1 + k) a half, and a current into P and M together out of CT sees l (1 - k) a half with
* the same loss, so the common mode has a Q of 10 (1 - k) / (1 + k).
.subckt inductor_ct_q10 P M CT l=1n k=0.5
.param q=10 f0=2.44e9
L1 P N1 {l}
R1 N1 CT {2*3.14159265*f0*l*(1+k)/q}
L2 CT N2 {l}
R2 N2 M {2*3.14159265*f0*l*(1+k)/q}
K12 L1 L2 {k}
.ends inductor_ct_q10
