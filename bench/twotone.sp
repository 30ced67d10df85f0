* sarwi two-tone intermodulation at 2.420 and 2.460 GHz

.include fixture.spice
VSUPPLY VSUPPLY 0 {vdd}

* Available power pin (dBm) a tone from a 50 ohm source: amplitude = sqrt(8 R P)
.param pin=-35
.param amplitude={sqrt(0.4*pow(10, pin/10))}
VTONE1 RFIN_EMF1 0 dc 0 sin(0 {amplitude} 2.420g)
VTONE2 RFIN_EMF RFIN_EMF1 dc 0 sin(0 {amplitude} 2.460g)
RSOURCE RFIN_EMF RFIN_SOURCE 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

* The slope run is a record outside CI (signoff sim ... twotone --at slope_run=1), because each
* extracted run takes minutes. A source carries the flag into the control block.
.param slope_run=0
VSLOPE SLOPE_RUN 0 {slope_run}
RSLOPE SLOPE_RUN 0 1meg

* IM3 sits 56 to 68 dB under the tones, so the default tolerances would measure the solver.
.option reltol=1e-5

.control
set wr_singlescale
set wr_vecnames
op
let choke = abs(v(xdut.xcore.gb) - v(xdut.g))

* The operating point's vectors are gone once a transient runs, so its verdicts go into variables.
set biased = 0
set slope = 0
if choke < 1e-4
  set biased = 1
end
if v(slope_run) > 0.5
  set slope = $biased
end
if $biased = 1
  tran 1p 60n 0 1p
  wrdata twotone_iip3.txt v(rfout)
  rusage trantime
end
if $slope = 1

  * SLOPE RUN, 6 DB LOWER
  * The slope run sits below -35 dBm because fifth-order terms already bend the slope above it.
  * Its level is also given to the post by the records, and the two must agree.
  alterparam pin=-41
  reset
  tran 1p 60n 0 1p
  wrdata twotone_slope.txt v(rfout)
  rusage trantime
  echo "twotone runs done"
end
.endc

.end
