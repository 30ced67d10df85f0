* Power-up orders of the start-up benches

* Each order is a pair of ramps. The supply's points are s*vdd + d at ts, the reference's r*iref at tr.
.param s0=0 s1=0 s2=1 s3=1 s4=1 d2=0 d3=0 ts1=0.5u ts2=1u ts3=2u ts4=3u
.param r0=0 r1=0 r2=1 tr1=2u tr2=3u iref=105u
VSUPPLY VSUPPLY 0 pwl(0 {s0*vdd} {ts1} {s1*vdd} {ts2} {s2*vdd+d2} {ts3} {s3*vdd+d3} {ts4} {s4*vdd})
.param lfeed=1n
RSUPPLY VSUPPLY VFEED 0.5
LSUPPLY VFEED VDD {lfeed}
IREF VDD IREF pwl(0 {r0*iref} {tr1} {r1*iref} {tr2} {r2*iref})
RIREF VDD IREF 10meg

* The deck names the gates behind the chokes in the variable gates.
.control
* The worst settling is kept in a variable, since each transient opens a plot of its own.
set worst = -1
set orders = ( vdd_first ref_first together dip )
foreach case 1 2 3 4
  set order = $orders[$case]

  * supply, then reference, 1 us ramps; the first three start unpowered
  let stop = 60e-6
  let ramp_end = 3e-6
  if $case = 2
    alterparam r1=1
    alterparam tr1=1u
    alterparam tr2=2u
    alterparam ts1=20u
    alterparam ts2=21u
    alterparam ts3=22u
    alterparam ts4=23u
    let stop = 80e-6
    let ramp_end = 21e-6
  end
  if $case = 3
    alterparam r1=0
    alterparam tr1=1n
    alterparam tr2=100u
    alterparam s1=0
    alterparam ts1=1n
    alterparam ts2=100u
    alterparam ts3=101u
    alterparam ts4=102u
    let stop = 160e-6
    let ramp_end = 100e-6
  end

  * a dip to 0.9 V for 10 us, from the biased state
  if $case = 4
    alterparam r0=1
    alterparam r1=1
    alterparam tr1=1u
    alterparam tr2=2u
    alterparam s0=1
    alterparam s1=1
    alterparam s2=0
    alterparam s3=0
    alterparam d2=0.9
    alterparam d3=0.9
    alterparam ts1=10u
    alterparam ts2=11u
    alterparam ts3=21u
    alterparam ts4=22u
    let ramp_end = 22e-6
  end
  reset
  tran 20n $&stop 0 50n
  let last = length(time) - 1
  let a_peak_{$order}_v = vecmax(v(iref))

  * The guard reads each choke at the end, where the bias must be a true operating point.
  * A gate has settled once it stays within 1 mV of its final value.
  let settled = -1
  foreach gate $gates
    let gate_v = v($gate)
    if abs(v(xdut.xcore.gb)[last] - gate_v[last]) > 1e-4
      echo "startup: $order did not settle at $gate"
      quit 1
    end
    let error = abs(gate_v - gate_v[last])
    let index = last
    while index > 0
      if error[index] > 1e-3
        break
      end
      let index = index - 1
    end
    if time[index] - ramp_end > settled
      let settled = time[index] - ramp_end
    end
  end
  let settled_us = settled*1e6
  let settle_{$order}_us = settled_us
  print a_peak_{$order}_v settle_{$order}_us
  if settled_us > $worst
    set worst = $&settled_us
  end
end
let settle_us = $worst
print settle_us
.endc
