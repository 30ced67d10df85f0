# Design failures

Each entry gives what went wrong on the way to the first whole circuit, why, and what was changed. Figures are schematic, from `signoff sim` runs of the benches named.

## Diode stack set VDS of M1 too high
The first Md (2 um / 4 um) needed 0.59 V of VGS at 20 uA, so VDS of M1 sat near 0.55 V and the cascode gate near 1.14 V. The low threshold of a long channel in sg13_lv_nmos only shows at a lower current density. Md is now 20 um / 1 um in two fingers, which gives 0.27 V at tt (operating bench).

## PMOS copy carried 27 uA instead of 20 uA
Mn, a plain copy of Mb, sat at 0.64 V of VDS against 0.25 V for Mb, and DIBL raised its current by a third. Mnc, a copy of Mr with its gate at the cascode bias, now holds Mn at the VDS of Mb. The stack carries 20.2 uA at tt (operating bench).

## The bias loop no longer started
With Mnc in place, the state with no current anywhere was stable: the cascode bias stayed at 0 V, Mr stayed off and the reference pushed node A to 5.5 V above VDD (startup bench, every corner). A start-up device Msu (1 um / 1 um, gate on node A, from VDD into the stack) now pulls the stack up while node A rises with no bias. Once biased its VGS is about -0.35 V and it carries under 1 pA at every corner. The bias settles in 12 to 19 us and node A never exceeds VDD.

## Too little headroom for Mr
With VDS of M1 near 0.36 V, Mr had only 10 mV of VDS above VDSAT, because node A (VGS of M1, about 0.5 V) leaves little room above the drain of Mb. Lowering VDS of M1 to about 0.29 V through Md gives Mr 69 to 127 mV over the corners (operating bench).

## Choke above its value
An rhigh strip of 0.5 um by 7.5 um measured 24.6 kohm at typical, where about 20 kohm was wanted. The sheet estimate had left out the narrower effective width and the resistance of the ends. The strip is now 6.2 um long, 20.4 kohm.

## Gain below the 13 dB budget
S21 is 12.4 dB at tt and 11.6 dB at ss_hot. The kit's RF model gives M1 a fixed 40 ohm of gate resistance plus the channel's own loss, so Y11 of M1 has a real part of 0.27 to 0.33 mS at 2.44 GHz. It absorbs part of the input power and supplies part of Re(Zin), which is why Ls is only 0.6 nH where the closed form asks for 1.2 nH. Fingers of 4 um instead of 2 um lowered Re(Y11) and gave 0.2 dB more gain, with a better match over corners. Not tuned further in this cut.

## Noise figure above the 3.0 dB budget
NF is 3.63 dB at tt and 4.03 dB at ss_hot. The per-device breakdown at tt gives F - 1 of 0.69 for M1 (its gate resistance is about a third of that), 0.22 for M2 and 0.31 for Lg, against 0.33, 0.04 and 0.29 in the budget. M2 is loud because the cascode node carries Cdb of M1, Cgs of M2 and Cgd's feedback. Not tuned further in this cut.

## Noise figure read high
The first noise bench gave the source resistor `temp=16.85`, meant as 290 K. ngspice took it as an offset on the circuit temperature, so the source sat 16.85 K above the corner temperature (317 K at tt) and NF read 0.15 to 0.21 dB high. An expression with `temper` on the instance gave no noise at all. The bench now subtracts the source's own output noise and refers the rest to a 290 K, 50 ohm source through the bench's measured gain, which needs no temperature parameter.

## Start-up guard could not act at t = 0
The start-up bench begins with every source at zero, so the choke carries no current at its first point whatever happens next. Its guard now reads the choke at the end of the run instead.
