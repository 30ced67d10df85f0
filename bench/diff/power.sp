* sarwi_diff total power from the supply, no RF

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

* Power drawn from the ideal supply, reference included, taken positive
BPOWER SUPPLY_POWER 0 v=-v(vsupply)*i(vsupply)
RPOWER SUPPLY_POWER 0 1meg

.control
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  tran 1n 1u
  meas tran power_w avg v(supply_power) from=0.5u to=1u
  let power_mw = power_w*1e3
  print power_mw
end
.endc

.end
