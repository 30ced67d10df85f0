.subckt bottom mid
R2 mid 0 3k
.ends bottom
