* sarwi_diff start-up waveforms, supply then reference

.include ../../spice/lna_diff.spice

* The start-up bench's first order: the supply ramps from 0.5 to 1 us, the reference from 2 to 3 us.
VSUPPLY VSUPPLY 0 pwl(0 0 0.5u 0 1u {vdd})
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF pwl(0 0 2u 0 3u 103u)
RIREF VDD IREF 10meg
XDUT RFINP RFINN RFOUTP RFOUTN VDD 0 IREF lna_diff

RSOURCEP RFINP_SOURCE 0 50
RSOURCEN RFINN_SOURCE 0 50
CBLOCKP RFINP_SOURCE RFINP 100p
CBLOCKN RFINN_SOURCE RFINN 100p
RLOADP RFOUTP 0 50
RLOADN RFOUTN 0 50

.control
set wr_singlescale
set wr_vecnames
save v(iref) v(xdut.gp) v(xdut.gn) i(vsupply) i(l.xdut.xld.l1) i(l.xdut.xld.l2) v(xdut.xcore.gb)
tran 20n 40u 0 50n

* Ld's first half runs from DP to its centre tap, against the P half's drain current.
let a_v = v(iref)
let gp_v = v(xdut.gp)
let gn_v = v(xdut.gn)
let supply_ua = -i(vsupply)*1e6
let m1p_ua = -i(l.xdut.xld.l1)*1e6
let m1n_ua = i(l.xdut.xld.l2)*1e6
wrdata curves_a.txt a_v
wrdata curves_gp.txt gp_v
wrdata curves_gn.txt gn_v
wrdata curves_supply.txt supply_ua
wrdata curves_m1p.txt m1p_ua
wrdata curves_m1n.txt m1n_ua

let last = length(time) - 1
let a_peak_v = vecmax(a_v)
let gates_apart_peak_mv = vecmax(abs(gp_v - gn_v))*1e3
let m1p_final_ua = m1p_ua[last]
let m1n_final_ua = m1n_ua[last]
let choke_p_final_mv = abs(v(xdut.xcore.gb)[last] - gp_v[last])*1e3
let choke_n_final_mv = abs(v(xdut.xcore.gb)[last] - gn_v[last])*1e3
print a_peak_v gates_apart_peak_mv m1p_final_ua m1n_final_ua choke_p_final_mv choke_n_final_mv
.endc

.end
