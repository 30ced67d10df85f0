* sarwi noise figure at 2.44 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* The load is noiseless. The source resistor is at the corner's temperature, so the
* figure below takes out its own noise and refers the added noise to a 290 K source.
VSOURCE P0 0 dc 0 ac 1
RSOURCE P0 P1 50
CBLOCK P1 RFIN 100p
RLOAD RFOUT 0 50 noisy=0

.control
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4
  noise v(rfout) vsource lin 1 2.44g 2.44g 1
  setplot noise1
  let gain_squared = (onoise_spectrum/inoise_spectrum)^2
  let added = onoise_spectrum^2 - onoise_rsource^2
  let nf_db = 10*log10(1 + added/(4*1.380649e-23*290*50*gain_squared))
  print nf_db

  * Per-device output noise, read from the log for the noise budget
  print all
end
.endc

.end
