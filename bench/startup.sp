* sarwi start-up: supply ramp, then reference ramp

.include ../spice/lna.spice

* VDD ramps in 1 us, then the reference ramps in 1 us from 2 us
VSUPPLY VSUPPLY 0 pwl(0 0 1u {vdd})
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF pwl(0 0 2u 0 3u 20u)
RIREF VDD IREF 10meg
XDUT RFIN RFOUT VDD 0 IREF lna

RSOURCE RFIN_SOURCE 0 50
CBLOCK RFIN_SOURCE RFIN 100p
RLOAD RFOUT 0 50

.control
* At t = 0 every source is zero, so the run starts from the unpowered circuit. The guard
* reads the choke at the end instead, where the bias must have become a true operating point.
tran 10n 60u 0 20n
let choke_end = abs(v(iref)[length(time) - 1] - v(xdut.g)[length(time) - 1])
if choke_end < 1e-4

  * node A against the supply, worst over the run
  let a_over_vdd_v = vecmax(v(iref) - v(vdd))

  * settled once the gate stays within 1 mV of its final value
  let gate = v(xdut.g)
  let last = length(gate) - 1
  let error = abs(gate - gate[last])
  let index = last
  while index > 0
    if error[index] > 1e-3
      break
    end
    let index = index - 1
  end
  let settle_us = (time[index] - 3e-6)*1e6
  print a_over_vdd_v settle_us
end
.endc

.end
