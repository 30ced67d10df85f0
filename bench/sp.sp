* sarwi S-parameters, stability and input match

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* The .sp ports are the only source and load, with the source's blocking capacitor.
VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50
CBLOCK P1 RFIN 100p
VPORT2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4

  * STABILITY, 0.1 TO 10 GHZ
  sp dec 50 0.1g 10g
  let delta = s_1_1*s_2_2 - s_1_2*s_2_1
  let rollett = (1 - mag(s_1_1)^2 - mag(s_2_2)^2 + mag(delta)^2)/(2*mag(s_1_2*s_2_1))
  let k_min = vecmin(rollett)
  let delta_max = vecmax(mag(delta))
  print k_min delta_max

  * INPUT MATCH IN BAND
  sp lin 168 2.4g 2.4835g
  let s11_band_db = vecmax(db(s_1_1))
  print s11_band_db

  * GAIN AT THE CARRIER
  sp lin 1 2.44g 2.44g
  let s21_db = db(s_2_1)
  let s11_db = db(s_1_1)
  let s22_db = db(s_2_2)

  print s21_db s11_db s22_db
end
.endc

.end
