* sarwi_diff noise figure at 2.44 GHz from a 100 ohm differential source

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* The bench's balun is two controlled sources, noiseless and outside the IP, that split one
* source into anti-phase halves behind 50 ohm each.
VSOURCE EMF 0 dc 0 ac 1
EBALUNP P0 0 EMF 0 0.5
EBALUNN N0 0 EMF 0 -0.5
RSOURCEP P0 P1 50
RSOURCEN N0 N1 50
CBLOCKP P1 RFINP 100p
CBLOCKN N1 RFINN 100p
RLOADP RFOUTP 0 50 noisy=0
RLOADN RFOUTN 0 50 noisy=0

* The source resistors are at the corner's temperature, so the figure below takes out their own
* noise and refers the added noise to a 100 ohm source at 290 K.
.control
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  noise v(rfoutp, rfoutn) vsource lin 1 2.44g 2.44g 1
  setplot noise1
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let added = onoise_spectrum^2 - onoise_rsourcep^2 - onoise_rsourcen^2
  let nf_db = 10*log10(1 + added/(4*1.380649e-23*290*100*gain_squared))
  print nf_db

  * Per-device output noise, read from the log for the noise budget
  print all
end
.endc

.end
