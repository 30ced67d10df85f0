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

## Reference cascode out of headroom at ff, 85 C, 1.08 V
Node A is VGS of MB, and it must hold VDSAT of MB, VDSAT of MR and both 40 mV margins. At the fast, hot, low-supply crossing VGS of MB is 414 mV against 170 mV and 185 mV of VDSAT, so no cascode bias could give both devices their margin (saturation bench on a swept cascode gate, schematic). A widened MR only traded its margin against the VDS of M1. The reference now enters node A, and RSHIFT (rhigh, 9 um) carries the 5 uA of the diode MS down to the gate node GB, so node A sits 85 to 220 mV above the gate of MB.

## Triode replica stack moved with mismatch
The first stack put MT (gate on GB) at 64% of its saturation current, so its VDS tracked VDSAT of M1 over the corners (every margin at least 42 mV at the five corners and seven crossings). Over 100 mismatch samples at tt, though, the cascode bias VC spread from 0.64 to 1.14 V (sigma 156 mV), because a few percent between the copy current and MT's saturation current moved MT along the knee of its curve. MT is now wide (4 um) and deep in triode, where 10% of mismatch moves VC by 5 mV, and RSTACK (rhigh, 4 um) supplies the rest of the offset. VC now has a sigma of 56 mV, most of it from MC.

## Resistor offset followed the resistor corner
A stack of MC over a resistor alone set VC through the rhigh spread, and VC moved by about 100 mV between wcs and bcs passives at the same transistor corner (ss_hot against ss_hot_bcs), which took MB under its margin at ss_hot_bcs. The resistor now supplies only about a third of the offset above VGS of MC.

## Start-up took 41 us at ss_cold
With the gate of the start-up device MSU on GB, MSU saw under 0.2 V of VGS while node A was clamped, and the stack crept up for 30 us before the loop took over (startup bench, supply then reference). MSU's gate is now on node A, which sits near 1.1 V until the bias runs. Once biased, MSU carries under 10 pA at every corner (saturation bench), and the start-up settles in 19 us at ss_cold.

## M1 current sigma stayed above 5% on the schematic
With five fingers in MB the sigma of M1's current over 100 samples at tt was 6.3%, and ten fingers gave 5.6%, not the 4.4% that the threshold mismatch alone predicts. The kit's mismatch model also draws the channel length of each instance with a 2 nm sigma that does not scale with area, so one ng=35 instance and one ng=5 instance keep that term in full. The extracted core simulates every finger as its own instance, where the term averages out, so the sigma is recorded on the extraction.

## Input match moved to 2.7 GHz in the finger-by-finger form
With M1 and M2 as 35 single fingers and pre_layout=0, as signoff simulates the extraction, the gate resistance falls from 40 ohm to about 1 ohm and the estimated extrinsic capacitance goes. S11 in band fell to -8.6 dB at tt and -6.5 dB at ss_hot_bcs, with its minimum at 2.69 GHz (sp bench on a netlist with the same fingers). The match now takes its real part from gm Ls / Ct: Ls 1.1 nH, Lg 10.5 nH and C_ext 150 fF.

## A small supply bank resonated near the band
The supply feed's inductance and the core's VDD bank form a parallel resonance. 10 pF with a 0.5 nH feed put it at 2.13 GHz, where S21 fell to 7.5 dB at tt and 6.1 dB at ss_hot_bcs, and 20 pF with 0.3 nH put it at 2.0 GHz. The bank is now 34 pF, which keeps the resonance at or under 1.82 GHz for feeds from 0.3 nH up, with eight of its nine MIMs behind RDAMP (about 3 ohm), which holds the peak impedance to 4 to 22 ohm at tt (feed sweep record).

## Damping the bank cost gain
RDAMP sits in series with part of Ld's RF return, and S21 at tt fell from 12.3 dB with an undamped bank to 11.8 dB. One resistor cannot damp every feed equally, since the right value follows the square root of the feed inductance. The 2 nH feed keeps a Q of 2.6 at tt and 3.8 at ss_hot_bcs, against about 14 undamped.

## IM3 slope above -35 dBm measured fifth-order terms
The slope pair at -35 and -29 dBm gave 2.56 at tt, because fifth-order products already bend the curve. The slope run now sits 6 dB below, at -41 dBm, where the slope is 2.92 (schematic), and the -35 dBm IIP3 lies 0.31 dB from the -45 dBm value.

## rhigh body missed by the GDS step
Magic writes the resistor body on PolyRes alone, with GatPoly only at the contact heads, so a step that grew "GatPoly under PolyRes" added nothing. DRC still passed, because the kit's deck recognises rhigh only where EXTBlock, pSD and nSD overlap, and its Rhi rules were skipped without a word. The step now grows the PolyRes body together with the heads that touch it by 0.18 um, and the DRC log shows Rhi.a to Rhi.f run with no error.

## Dummies counted as devices in LVS
Signoff drops a dummy only when its gate, source and drain share one net. Dummies with their gate on VSS beside strips on S, X or D were counted as extra devices (14 against 9). Each dummy's gate is now tied to the strip beside it.

## One-finger gate bars under the Metal1 area rule
The gate bars of the one-finger MB and MR were 0.26 by 0.29 um, under M1.d. Every bar now runs 0.16 um past the gate centres at both ends.

## Undrawn output match listed with an empty layout
Listing output_match in the analog configuration with `layout = ""` made signoff count the s21 row as met on the schematic only. output_match is left out of that configuration and reaches the deck through the top level.

## Magic exited 0 after a Tcl error
A Tcl error in the layout script left no GDS while Magic still exited 0. The make rule now removes the old GDS first, looks for an error in Magic's log and checks that a new file exists.

## K under 1 near 10 GHz on the extracted core
The first sign-off runs on the extracted core gave K of 0.70 at ff_cold and 0.91 at ss_cold, least at 9 to 10 GHz, where S11 was -0.22 dB and S22 -0.03 dB. Both ports were almost lossless there, so the small S12 S21 product was enough. The schematic had hidden this, since the 40 ohm gate offset of one ng=35 M1 loaded the input. A stopper resistor on M2's gate did not help (K 0.62 to 0.75 with 10 to 60 ohm). An 11 ohm rsil in series with the shunt capacitor CD2 of the output match loads the output at 10 GHz and costs 0.03 dB of S21 in band. K is now at least 5.86 at every corner.

## gm/ID tables of the wrong device form
The first tables swept one device of ten 2 um fingers, while M1 has 4 um fingers and is simulated one finger at a time. At the same VGS a single 4 um finger carries 23% more current per um, and its gate capacitance is 0.91 fF/um against 0.74 fF/um. The tables are now swept on single fingers of 2 um (for M2) and 4 um (for M1) at tt and ss_hot, with the induced gate noise and its correlation added.

## Sizing netlist S1 above its calculation
Table I's point S1 (gm/ID 6 at 1.3 mA) first simulated 1.29 dB above its calculated gain, a miss. The netlist held M1 at 0.36 V of VDS while the tables are taken at 0.3 V, and the output conductance is steep in strong inversion. The comparison netlists now set M2's gate for 0.3 V at M1's drain, and a run fails if M1's VDS is more than 5 mV off. S1 is now 0.83 dB over.

## MW1 of Table I could not be sized
With Lg from 6 to 12 nH, the point gm/ID 19 at 1.3 mA had no design: 130 fingers of Cgs and Miller Cgd exceed the Ct that a 6 nH gate inductor allows, so C_ext or Ls came out negative. The inductor list of the search now starts at 1 nH. MW1 sizes with Lg 3.5 nH and agrees with ngspice (8.55 against 8.75 dB, NF 2.58 against 2.75 dB).

## Inductor noise lost in the compiled model
With each inductor written as one branch, V(branch) <+ r I + l ddt(I), and its white noise on the same branch, OpenVAF's compiled model dropped Lg's noise label and S21 moved by 0.3 dB against an equivalent SPICE netlist. Each loss is now a conductance with its noise current on an inner node, and the model then matched the netlist to six digits in gain and output noise.

## Reverse transfer as a transconductance
The reverse term written as a current g12 V(D) into the gate drove G to 0.9 V at DC through the gate's leak and the cubic term, and S21 read 22 dB. The reverse transfer is now a capacitance from drain to gate, taken out of Y11, Y21 and Y22 in the fit. The small real part of Y12 (6.7 uS) is left out.

## Drain noise fitted without the source feedback
The fit of the drain noise returned 4.8 mS on a behavioural core built with 6 mS, because the noise current into the drain short returns partly through Ls. It is now divided by |1 - Y21 Zls|^2.

## Model without compression
The first model held only g1 and g3, and g3 is positive at this bias, so its gain rose with power up to -10 dBm a tone (+2.5 dB, 6.4 dBm of output from 0.98 mW). With a limit on the falling side of the drain current alone, the unbounded cubic term drove the model into oscillation in the -20 dBm two-tone run (GI near 800 V, time step too small). The drain current now stops at zero, follows the drain's headroom knee fitted from a drain sweep of the core, and the controlling swing is bounded at 0.2 V. The model's gain then follows the transistors' tone testbench within 0.33 dB from -30 to -10 dBm (`make linearity`).

## sarwi_diff: match centred above the band on the differential schematic
With sarwi's 10.35 nH gate inductors, the first differential schematic had its least Sdd11 at 2.46 GHz at tt, 2.54 GHz at ss_hot_bcs and 2.39 GHz at ss_cold, and Sdd11 in band reached -13.3 dB at ss_hot_bcs (sp bench at the five corners). The repeated fingers with estimated wire loads carry a little less capacitance than sarwi's extraction, on which 10.35 nH was centred. The gate inductors are now 10.65 nH, which balances the two extreme corners (Sdd11 in band -15.7 dB at ss_cold and -15.3 dB at ss_hot_bcs) and puts the centre at tt near 2.43 GHz.

## sarwi_diff: device probes cannot name a repeated finger
The fingers of an xschem instance array are named like xm1p[0], and ngspice reads the brackets of an @ probe as a vector index ("no such device or model name"). The saturation bench of sarwi_diff therefore lists each device's parameters with show, one device a block behind a marker line, and a post (bench/saturation_post.py) turns the blocks into VDSAT and margin figures.

## sarwi_diff: an undamped small bank amplified the common mode
The differential currents cancel at Ld's centre tap, so the first trial dropped the damped part of the VDD bank and kept CBANK alone (3.8 pF). The common mode then met the supply feed's resonance in band: Scc21 reached +10.7 dB and K of the common mode fell to 2.8 at ss_hot_bcs with a 1 to 2 nH feed, while Sdd21 did not move (sp bench with the feed swept). Four damped MIMs behind a five-strip RDAMP (about 5 ohm, scaled with the bank) bring the bank to 18.8 pF, about half of sarwi's, and keep Scc21 at or under -0.8 dB and K of the common mode at or above 18 for feeds from 0.3 to 2 nH at every corner checked.

## sarwi_diff: transients four times slower than sarwi's
The tone bench took 7.5 minutes of CPU at tt and the two-tone bench 16 minutes, against 108 s and 234 s for sarwi's extracted core. The 140 single RF fingers with their gate networks double the matrix, and every step of 1 ps costs about 15 ms (a 3 ns run: 3028 steps, 6687 iterations, half the time in device evaluation). The tone bench now takes steps of up to 4 ps, which gave the gain within 0.001 dB of a 1 ps step in a quarter of the time. The two-tone bench keeps its reltol of 1e-5 and takes steps of up to 2 ps, which gave IIP3 within 0.01 dB of a 1 ps step (-6.391 against -6.384 dBm at tt) with half the time points. A first sign-off run beside other simulations still left all five two-tone runs unfinished at signoff's 30-minute limit.

## lna_core_diff: tie ring drawn over the wider groups
The first drawing took the west edge of the RF block's tie ring from the groups of rows A and B (17 fingers), so the ring lay on the outer strips of the 18-finger groups of rows C and D. Extraction stopped because SP, SN, DP and DN were shorted to the substrate, and the kit's deck reported pSD over the outer NMOS strips (pSD.j, pSD.c1, Cnt.g2). The ring now starts 0.7 um outside the widest group, and `signoff run signoff/lna_core_diff.toml` passes DRC and LVS.

## lna_core_diff: Metal3 islands of the crossing stacks
Where an N net crosses back on Metal4, the stack down to its group's Metal2 strip was first drawn on 0.34 x 0.34 um, which leaves a Metal3 island of 0.116 um2 under the 0.144 um2 of M3.d (one error, on GN's stack). The stacks are now 0.5 um long.

## lna_core_diff: narrow lines on the source, gate and drain paths
The first drawing took S and G from row B down to C_EXT on lines 0.34 and 0.6 um wide and D to its pins on the 0.34 um lanes. Extracted with wire resistance (`make wire_resistance VERSION=sarwi_diff`), Sdd21 fell by up to 1.74 dB, NF rose by up to 0.54 dB and Sdd11 in band reached -11.9 dB at ss_hot_bcs, twice sarwi's losses. The capacitance-only sign-off showed none of it. The S descent is now 1.5 um wide, the G line 1.5 to 2.2 um, and the D lines widen under row A and the ring, which halves the losses (Sdd21 at most 1.05 dB, NF at most 0.34 dB, Sdd11 in band at worst -13.6 dB).

## Model IIP3 from the DC transfer and from a held gate
Both models took g3 from a DC gate sweep and were optimistic on IIP3 at tt: sarwi's by 2.14 dB and sarwi_diff's by 2.56 dB. A two-tone run of the core alone with its gate held by an ideal source found only 15% more IM3 current than the sweep, and left sarwi's model 1.83 dB optimistic. Driven through its gate network as in the LNA (Lg, pad, 100 pF and 50 ohm), the core gave 2.1 times the IM3 current for the cube of its fundamental, because the nonlinear gate current turns into gate voltage there. g3 is now fitted in those terminations, and the errors are 1.33 dB (sarwi, still over the 1 dB goal) and 0.82 dB (sarwi_diff).

## Differential model: drain sweep short of its bias
The differential model's drain sweep moves both drains from one source with each half's bias as an offset. At ss_hot_bcs and ff_cold its last point fell a few nanovolts under the bias voltage, which is written with nine digits, and the knee fit refused it. The fit now takes the sweep's last point as the bias once it lies within 1 uV of it.

## Differential model: figures printed after the next analysis
The compare deck first printed Sdd11 in band after the sp run at 2.44 GHz, when the band's vectors belonged to the plot before, and the log held no value for any figure. Each group of figures is now printed right after its own analysis.

## A doubled C_EXTN cannot be drawn
A C_EXTN drawn at twice its area (14.1 um in place of 10 um) was tried as the differential model's planted slip. The layout script stops on it, because the larger plate reaches under the cell's lower edge and the script then draws an empty Metal6 rectangle. The planted slip became the N half's gate inductor typed as 16.05 nH, which the balance row catches and the model follows.

## output_match: TopMetal1 strap under its minimum width
The first drawing took CD2's top plate to RCD2's south head on a TopMetal1 strap as tall as the TopVia1 landing, 1.26 um. The kit's deck reported it under the 1.64 um of TM1.a (one error). The strap is now 2.0 um tall, and `signoff run signoff/output_match.toml` passes DRC.

## sarwi: the planted slip hidden by the drawn match
With the output match given its layout key, sarwi's sign-off ended SIGNOFF FAIL on the faults check: the planted slip that wires the shunt branch to D patched only the schematic, while every row now simulates the extracted match, which the patch leaves as it was. The slip is now planted in the schematic and the layout alike, so LVS still matches and the S21 row fails on the detuned tank. A slip in the layout alone is the match's own fault, which LVS catches.
