* sarwi supply tone at the load, 1 to 100 MHz

.include fixture.spice
VSUPPLY VSUPPLY 0 dc {vdd} ac 10m

* RF source idle: its 50 ohm and blocking capacitor still load the input.
RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

.control
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4
  ac dec 50 1meg 100meg
  let worst_v = vecmax(mag(v(rfout)))
  let rejection_db = 20*log10(10e-3/worst_v)
  print rejection_db
end
.endc

.end
