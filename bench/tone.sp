* sarwi transducer gain of a -35 dBm tone at 2.44 GHz, transient

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Available power pin (dBm) from a 50 ohm source: amplitude = sqrt(8 R P)
.param pin=-35 ftone=2.44g
.param amplitude={sqrt(0.4*pow(10, pin/10))}
VSOURCE RFIN_EMF 0 dc 0 sin(0 {amplitude} {ftone})
RSOURCE RFIN_EMF RFIN_SOURCE 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

* Quadrature products of the output, integrated over whole cycles below
BINPHASE OUT_COS 0 v=v(rfout)*cos(2*3.14159265358979*ftone*time)
BQUADRATURE OUT_SIN 0 v=v(rfout)*sin(2*3.14159265358979*ftone*time)
RINPHASE OUT_COS 0 1meg
RQUADRATURE OUT_SIN 0 1meg

.control
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))
if choke < 1e-4
  * 61 cycles of 2.44 GHz fill exactly 25 ns, after 10 ns of settling
  tran 1p 35n 0 1p
  meas tran integral_cos integ v(out_cos) from=10n to=35n
  meas tran integral_sin integ v(out_sin) from=10n to=35n
  meas tran emf_peak max v(rfin_emf) from=10n to=35n
  let amplitude_out = 2/25e-9*sqrt(integral_cos^2 + integral_sin^2)
  let gain_db = 10*log10((amplitude_out^2/100)/(emf_peak^2/400))
  print gain_db

  * M2, peak gate-drain and drain-source voltages, against the device ratings
  let settled = time ge 10e-9
  let m2_gd_peak_v = vecmax(abs(v(xdut.d) - v(xdut.xcore.casc))*settled)
  let m2_ds_peak_v = vecmax(abs(v(xdut.d) - v(xdut.xcore.x))*settled)
  print m2_gd_peak_v m2_ds_peak_v
end
.endc

.end
