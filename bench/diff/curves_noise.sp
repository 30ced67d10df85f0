* sarwi_diff noise figure from 2.0 to 2.9 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Balun, source, loads and noise figure exactly as in the noise bench, swept in frequency
VSOURCE EMF 0 dc 0 ac 1
EBALUNP P0 0 EMF 0 0.5
EBALUNN N0 0 EMF 0 -0.5
RSOURCEP P0 P1 50
RSOURCEN N0 N1 50
CBLOCKP P1 RFINP 100p
CBLOCKN N1 RFINN 100p
RLOADP RFOUTP 0 50 noisy=0
RLOADN RFOUTN 0 50 noisy=0

.control
set wr_singlescale
set wr_vecnames
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  noise v(rfoutp, rfoutn) vsource lin 91 2.0g 2.9g 1
  setplot noise1
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let added = onoise_spectrum^2 - onoise_rsourcep^2 - onoise_rsourcen^2
  let nf_db = 10*log10(1 + added/(4*1.380649e-23*290*100*gain_squared))
  wrdata curves_nf.txt nf_db

  * 2.44 GHz is point 44 of the sweep
  let nf_carrier_db = nf_db[44]
  print nf_carrier_db
end
.endc

.end
