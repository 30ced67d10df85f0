* sarwi_diff mixed-mode S-parameters, isolation, balance and stability
.option seed=2
.include fixture.spice
.end
