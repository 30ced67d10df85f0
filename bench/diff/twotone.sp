* sarwi_diff two-tone intermodulation at 2.420 and 2.460 GHz, anti-phase on the two inputs

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Available power pin (dBm) a tone of a 100 ohm differential source: EMF amplitude = sqrt(8 R P)
.param pin=-35
.param amplitude={sqrt(0.8*pow(10, pin/10))}
VTONEP1 RFINP_EMF1 0 dc 0 sin(0 {amplitude/2} 2.420g)
VTONEP2 RFINP_EMF RFINP_EMF1 dc 0 sin(0 {amplitude/2} 2.460g)
VTONEN1 RFINN_EMF1 0 dc 0 sin(0 {-amplitude/2} 2.420g)
VTONEN2 RFINN_EMF RFINN_EMF1 dc 0 sin(0 {-amplitude/2} 2.460g)
RSOURCEP RFINP_EMF RFINP_SOURCE 50
RSOURCEN RFINN_EMF RFINN_SOURCE 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50
BOUT OUT_DIFF 0 v=v(rfoutp)-v(rfoutn)
ROUT OUT_DIFF 0 1meg

* IM3 sits about 60 dB under the tones, so the default tolerances would measure the solver.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
let choke_p = abs(v(xdut.xcore.gb) - v(xdut.gp))
let choke_n = abs(v(xdut.xcore.gb) - v(xdut.gn))
if choke_p < 1e-4 and choke_n < 1e-4
  * Steps of up to 2 ps gave IIP3 within 0.01 dB of 1 ps at tt, in half the time.
  tran 1p 60n 0 2p
  wrdata twotone_iip3.txt v(out_diff)
  rusage trantime
end
.endc

.end
