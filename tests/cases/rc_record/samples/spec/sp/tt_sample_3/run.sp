* sarwi_diff mixed-mode S-parameters, isolation, balance and stability
.option seed=3
.include fixture.spice
.end
