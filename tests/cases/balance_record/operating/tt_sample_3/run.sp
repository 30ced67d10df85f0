* run at tt, 1.2 V, 27 C
.option seed=3 
.temp 27
