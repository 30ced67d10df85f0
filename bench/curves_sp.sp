* sarwi S-parameter curves from 1 to 4 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Ports as in the S-parameter bench
VPORT1 P1 0 dc 0 ac 1 portnum 1 z0 50
CBLOCK P1 RFIN 100p
VPORT2 RFOUT 0 dc 0 ac 1 portnum 2 z0 50

.control
set wr_singlescale
set wr_vecnames
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4

  * CURVES
  sp lin 301 1g 4g
  let s11_db = db(s_1_1)
  let s21_db = db(s_2_1)
  let s22_db = db(s_2_2)
  wrdata curves_s11.txt s11_db
  wrdata curves_s21.txt s21_db
  wrdata curves_s22.txt s22_db

  * OUTPUT MATCH IN BAND
  sp lin 168 2.4g 2.4835g
  let s22_band_min_db = vecmin(db(s_2_2))
  let s22_band_max_db = vecmax(db(s_2_2))
  print s22_band_min_db s22_band_max_db

  * CARRIER, AGAINST THE S-PARAMETER BENCH
  sp lin 1 2.44g 2.44g
  let s21_carrier_db = db(s_2_1)
  let s22_carrier_db = db(s_2_2)
  print s21_carrier_db s22_carrier_db
end
.endc

.end
