* sarwi_diff mixed-mode S-parameters, isolation, balance and stability
.option seed=1
.include fixture.spice
.end
