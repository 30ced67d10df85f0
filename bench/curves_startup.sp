* sarwi start-up waveforms, supply then reference

.include ../spice/lna.spice

* The start-up bench's first order: the supply ramps from 0.5 to 1 us, the reference from 2 to 3 us.
VSUPPLY VSUPPLY 0 pwl(0 0 0.5u 0 1u {vdd})
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF pwl(0 0 2u 0 3u 105u)
RIREF VDD IREF 10meg
XDUT RFIN RFOUT VDD 0 IREF lna

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

.control
set wr_singlescale
set wr_vecnames
save v(iref) v(xdut.g) i(vsupply) i(l.xdut.xld.l1) v(xdut.xcore.gb)
tran 20n 40u 0 50n

* Ld carries M1's drain current, less what charges the drain node.
let a_v = v(iref)
let g_v = v(xdut.g)
let supply_ua = -i(vsupply)*1e6
let m1_ua = i(l.xdut.xld.l1)*1e6
wrdata curves_a.txt a_v
wrdata curves_g.txt g_v
wrdata curves_supply.txt supply_ua
wrdata curves_m1.txt m1_ua

let last = length(time) - 1
let a_peak_v = vecmax(a_v)
let m1_final_ua = m1_ua[last]
let choke_final_mv = abs(v(xdut.xcore.gb)[last] - g_v[last])*1e3
print a_peak_v m1_final_ua choke_final_mv
.endc

.end
