* sarwi total power from the supply, no RF

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

* Power drawn from the ideal supply, reference included, taken positive
BPOWER SUPPLY_POWER 0 v=-v(vsupply)*i(vsupply)
RPOWER SUPPLY_POWER 0 1meg

.control
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4
  tran 1n 1u
  meas tran power_w avg v(supply_power) from=0.5u to=1u
  let power_mw = power_w*1e3
  print power_mw
end
.endc

.end
