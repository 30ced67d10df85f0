* sarwi_diff transducer gain of a -35 dBm differential tone at 2.44 GHz, transient

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Available power pin (dBm) of a 100 ohm differential source: EMF amplitude = sqrt(8 R P),
* split by the bench's balun into anti-phase halves behind 50 ohm each
.param pin=-35 ftone=2.44g
.param amplitude={sqrt(0.8*pow(10, pin/10))}
VSOURCEP RFINP_EMF 0 dc 0 sin(0 {amplitude/2} {ftone})
VSOURCEN RFINN_EMF 0 dc 0 sin(0 {-amplitude/2} {ftone})
RSOURCEP RFINP_EMF RFINP_SOURCE 50
RSOURCEN RFINN_EMF RFINN_SOURCE 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

* Quadrature products of the differential output, integrated over whole cycles below
BINPHASE OUT_COS 0 v=(v(rfoutp)-v(rfoutn))*cos(2*3.14159265358979*ftone*time)
BQUADRATURE OUT_SIN 0 v=(v(rfoutp)-v(rfoutn))*sin(2*3.14159265358979*ftone*time)
RINPHASE OUT_COS 0 1meg
RQUADRATURE OUT_SIN 0 1meg

.control
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  * 61 cycles of 2.44 GHz fill exactly 25 ns, after 10 ns of settling. A 4 ps step gave the gain
  * within 0.001 dB of a 1 ps step at tt, in a quarter of the time.
  tran 1p 35n 0 4p
  meas tran integral_cos integ v(out_cos) from=10n to=35n
  meas tran integral_sin integ v(out_sin) from=10n to=35n
  meas tran emf_peak max v(rfinp_emf) from=10n to=35n
  let amplitude_out = 2/25e-9*sqrt(integral_cos^2 + integral_sin^2)
  let gain_db = 10*log10((amplitude_out^2/200)/((2*emf_peak)^2/800))
  print gain_db

  * Each half's M2, peak gate-drain and drain-source voltages, against the device ratings
  let settled = time ge 10e-9
  let m2p_gd_peak_v = vecmax(abs(v(xdut.dp) - v(xdut.xcore.casc))*settled)
  let m2p_ds_peak_v = vecmax(abs(v(xdut.dp) - v(xdut.xcore.xp))*settled)
  let m2n_gd_peak_v = vecmax(abs(v(xdut.dn) - v(xdut.xcore.casc))*settled)
  let m2n_ds_peak_v = vecmax(abs(v(xdut.dn) - v(xdut.xcore.xn))*settled)
  print m2p_gd_peak_v m2p_ds_peak_v m2n_gd_peak_v m2n_ds_peak_v
end
.endc

.end
