* sarwi noise figure from 2.0 to 2.9 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Source, load and noise figure exactly as in the noise bench, swept in frequency
VSOURCE P0 0 dc 0 ac 1
RSOURCE P0 P1 50
CBLOCK P1 RFIN 100p
RLOAD RFOUT 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4
  noise v(rfout) vsource lin 91 2.0g 2.9g 1
  setplot noise1
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let added = onoise_spectrum^2 - onoise_rsource^2
  let nf_db = 10*log10(1 + added/(4*1.380649e-23*290*50*gain_squared))
  wrdata curves_nf.txt nf_db

  * 2.44 GHz is point 44 of the sweep
  let nf_carrier_db = nf_db[44]
  print nf_carrier_db
end
.endc

.end
