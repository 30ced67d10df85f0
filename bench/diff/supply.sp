* sarwi_diff supply tone at each output, 1 to 100 MHz

.include fixture.spice
VSUPPLY VSUPPLY 0 dc {vdd} ac 10m

* RF source idle: its resistors and blocking capacitors still load the inputs.
RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

.control
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  ac dec 50 1meg 100meg
  let worst_v = vecmax(mag(v(rfoutp)))
  if vecmax(mag(v(rfoutn))) > worst_v
    let worst_v = vecmax(mag(v(rfoutn)))
  end
  let rejection_db = 20*log10(10e-3/worst_v)
  print rejection_db
end
.endc

.end
