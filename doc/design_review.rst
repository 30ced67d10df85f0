Design review findings
======================

The plan of sarwi was reviewed before any design work, the first whole circuit was reviewed once it ran, and the revised plan for the drawn core was read again. The table keeps each finding that held, its severity, the fix, and the test or run that covers it. Runs named ``sign-off`` come from ``signoff run signoff/sarwi.toml``, where the core is the extracted layout and, until the match was drawn (see the last section), the output match its schematic; ``records`` from ``make records``, ``crossings`` from ``make crossings`` and ``feed sweep`` from ``make feed_sweep``, all outside CI. Every figure says whether it is extracted or schematic.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - R1
     - high
     - A drawn core could be shorted, or never simulated extracted, while the models configuration stays green.
     - The core has its layout key in ``signoff/sarwi.toml`` and its own analog configuration ``signoff/lna_core.toml``.
     - Closed. ``signoff run signoff/lna_core.toml`` ends SIGNOFF PASS with zero DRC errors, an LVS match of 25 devices and six ports, and S21 of 11.4 to 13.0 dB on the extraction at the five corners. Every row of the sign-off simulates the extracted core (extracted S21 at tt 12.38 dB, against 10.43 dB for the schematic).
   * - R2
     - high
     - A large Ct with Lg near 7 nH loses gain and noise, and S21 at ss_hot falls under 9 dB.
     - Lg 10.35 nH, Ld 11.6 nH, M2 at half of M1's width. The match is sized with Cgd of M1 and the cascode node in place.
     - Sign-off, extracted: S21 12.38 dB at tt and 11.52 dB at ss_hot. ``make compare``: the sizing calculation agrees with ngspice at the twelve points of Table I of "MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz CS-LNAs" within 0.83 dB of gain and 0.17 dB of NF (model against schematic, finger by finger, no layout). ``make search``: the frontier at 0.98 mW has Lg 9 nH and gm/ID 14.5, 0.12 dB of NF under the shipped sizes.
   * - R3
     - medium
     - NF at ss_hot could reach 4.0 to 4.3 dB before extraction.
     - NF is budgeted at ss_hot.
     - Sign-off, extracted: NF 2.52 dB at tt, 2.94 dB at ss_hot, 3.02 dB at ss_hot_bcs. Records, noise budget on the schematic (one ng=35 M1 with the RF model's 40 ohm gate offset), F - 1 at tt: M1 0.59, M2 0.25, Lg 0.33, Ld 0.06, Ls 0.02, Rchoke 0.03, NF 3.60 dB. The budget cannot group the extracted fingers, which are renumbered. The sizing calculation of the shipped sizes in the finger-by-finger form (``python3 -m sizing.lna --shipped``, model), F - 1 at tt: Lg 0.334, M1 0.206, M2 0.148, Ld 0.049, Rchoke 0.028, Ls 0.019, M1's gate resistance 0.015, NF 2.55 dB, against 2.52 dB extracted.
   * - R4
     - medium
     - Extra 50 ohm resistors beside the .sp ports misread S11 and S21.
     - The sp deck has only its two ports and the 100 pF blocking capacitor.
     - ``tests/test_sp_bench.py`` runs the sp deck on a 50 ohm through line. Sign-off at tt, extracted: sp.s21_db 12.38 dB and tone.gain_db 12.39 dB.
   * - R5
     - medium
     - MB among M1's fingers either shorts M1's source to VSS or sits unmatched.
     - MB on its own island at the centre of M1's array with a dummy at each end, M1 in two halves with end dummies, MR above MB the same way.
     - Closed by the layout and its LVS match in ``signoff/lna_core.toml``. The planted layout fault is a tap without its contact, caught by the own LU.b script.
   * - R6
     - medium
     - A model transconductance from a DC sweep misses the cascode node.
     - Linear model parameters from AC block runs: Y11 and Y21 of ``lna_core`` at 2.44 GHz with its source through Ls and its drain AC-shorted, the output match as a two-port. g2 and g3 come from a DC sweep of the drain current, the headroom knee from a drain sweep, the drain noise from .noise into the drain short.
     - Closed. Sign-off at tt, extracted: model.s21_error_db 0.079 dB (model 12.30 dB, transistors 12.38 dB). ``tests/test_model_fit.py`` fits a behavioural core with a known single pole, square and cubic terms, noise and knee, and catches a doubled gm, a reversed drain current and swapped match ports.
   * - R7
     - high
     - A power run ramped from 0 V with an ideal reference sends node A to 200 V, and an early window reads the settling bias.
     - The power bench starts from a true operating point. The start-up bench ramps the supply and the reference in four orders.
     - Sign-off, extracted: power 0.983 mW at tt. Start-up settles in 8.1 to 18.7 us at the five corners (locked row startup).
   * - R8
     - medium
     - A failed operating point becomes a transient one, and every figure is that of a starved M1.
     - Each bench prints only when the choke carries no DC (under 0.1 mV between GB and G).
     - Records, extracted: sp, noise, supply, power, tone and operating rerun at tt with ``noopiter gminsteps=0 srcsteps=0`` each fell back to the transient operating point and printed no figure. ``tests/test_sp_bench.py`` also shows the guard on a leaking gate.
   * - R9
     - medium
     - A resistor-fed diode stack starves VDS of M1 at ss_hot and at fast, hot, low supply.
     - The stack is fed from a PMOS copy of the reference, and VDS - VDSAT is at least 40 mV for every device.
     - Records and crossings: see D3.
   * - R10
     - medium
     - The IM3 slope at default tolerances would measure the solver.
     - Reltol 1e-5 and 1 ps steps, slope run 6 dB below the -35 dBm run (D8).
     - Closed at its edge. Records, extracted at tt: iip3_dbm -9.15 dBm, im3_slope 2.90 between -41 and -35 dBm, IIP3 -9.52 dBm at -45 dBm (0.37 dB away). Schematic at tt, reltol 1e-3, 1e-5 and 1e-6: iip3_dbm -6.36, -6.34 and -6.34 dBm, im3_slope 2.91, 2.92 and 2.91.
   * - S1
     - medium
     - The wires between the core, the inductors and the output match carried no load, so the sp bench could pass S11 while the real input is detuned.
     - Wire loads of the kit (cparasitic) in ``spice/lna.spice`` at G (30 fF), S (20 fF), D (30 fF) and RFOUT (20 fF), outside the core. The core's own wire loads left its schematic once it was drawn, and its extraction carries 743 fF of wiring.
     - Every row of the sign-off runs with the outside loads and the extracted core.
   * - D1
     - high
     - The extracted M1 is simulated finger by finger with about 1 ohm of gate resistance where the schematic's one instance carries 40 ohm, so a match that leans on the gate resistance detunes.
     - The real part of Zin comes from gm Ls / Ct: Ls 1.1 nH, C_ext 150 fF, Lg 10.35 nH, centred on the extraction (S11 least at 2.4425 GHz at tt, extracted).
     - Records, S11 in band / S21 / NF, schematic against extracted: tt -16.9 / 10.43 / 3.60 against -24.1 dB / 12.38 dB / 2.52 dB; ss_cold -14.4 / 11.07 / 2.81 against -18.2 / 12.60 / 1.95; ss_hot -16.8 / 10.04 / 4.00 against -24.6 / 11.52 / 2.94; ss_hot_bcs -19.1 / 9.56 / 4.21 against -15.3 / 11.82 / 3.02; ff_cold -16.7 / 10.22 / 3.06 against -23.2 / 12.53 / 2.02. The extracted figures are the ones signed off. The gm/ID tables measure one 4 um finger at 73.9 ohm of gate resistance at tt (the 40 ohm offset, about 25 ohm of interface and 8 ohm of poly), so the 35 fingers carry 2.1 ohm rather than the 1.1 ohm of the offset alone. The sizing calculation uses 2.1 ohm.
   * - D2
     - medium
     - Hot devices with small capacitors were no corner, and there the match is worst.
     - A fifth locked corner, ss_hot_bcs.
     - Sign-off, extracted: S11 in band -15.3 dB and NF 3.02 dB at ss_hot_bcs, the worst corner for both.
   * - D3
     - medium
     - Mp2 was 25 mV into triode at ss_cold, and MB and MR fell under 40 mV of margin at ff, 85 C, 1.08 V.
     - See D10. The operating bench reads VDS of every device from net voltages, the saturation bench reads VDSAT from the schematic.
     - Records, extracted VDS less schematic VDSAT, least margin: tt 114 mV (MB), ss_cold 80 mV (Mp2), ss_hot 91 mV (Mp2), ss_hot_bcs 74 mV (MB), ff_cold 105 mV (MB). Crossings: ff, 85 C, 1.08 V with typical, wcs and bcs passives 88, 83 and 62 mV (MR, MR, MB); ss, -40 C, bcs 92 mV (M1); ff, -40 C, 1.32 V, wcs 173 mV; tt at -40 C 131 mV and at 85 C 99 mV.
   * - D4
     - medium
     - With the reference before the supply, or both ramping together, node A and M1's gate rose to 1.6 to 6.9 V.
     - A PMOS clamp MCL from node A to VSS with its gate on the cascode bias VC: it sinks the reference until the bias loop runs, whatever the supply does, and is off once VC rises. The start-up device MSU has its gate on node A.
     - Sign-off, extracted, node A's peak against the 1.65 V gate rating of the SG13G2 Process Specification, Section 2.1: supply then reference at most 1.29 V, reference 20 us before the supply 1.19 V, both over 100 us 1.03 V, supply dip to 0.9 V 0.79 V (each worst at ss_cold). Crossings: at most 1.24 V. Clamp leakage once biased (saturation bench): 7.7 pA at ff, 85 C, 1.08 V.
   * - D5
     - medium
     - Mismatch sample 85 of 100 had a false DC solution, and a longer run would fail on a missing figure.
     - The new reference and stack give one operating point; the choke guard stays.
     - Records, extracted, 100 samples at tt: every sample of operating, sp and noise printed. S21 11.76 to 12.84 dB (sigma 0.22 dB), S11 in band -24.8 to -22.1 dB, NF 2.44 to 2.63 dB.
   * - D6
     - medium
     - MB was one finger, so M1's current had a sigma of 9.1% and a third of parts exceeded 1.0 mW.
     - MB of five M1-identical fingers at 100 uA, copy and stack at 8 uA each, and 5 uA through the level shift.
     - Records, extracted, 100 samples at tt: M1 current mean 698.5 uA, sigma 4.24%; supply current mean 820 uA (0.984 mW), sigma 3.7%. On the schematic, where MB and M1 are one instance each, the sigma is 6.3% (failure notes).
   * - D7
     - medium
     - With no VDD decoupling in the core, 1 nH of supply wiring moved S22 from -28 to -10.5 dB.
     - The fixture's supply feed carries 1 nH with its 0.5 ohm, and the core carries a VDD bank.
     - Every sign-off bench runs with the 1 nH feed. K at least 5.86 and Delta at most 0.9963 at the five corners, extracted.
   * - D8
     - low
     - The slope pair -35 and -29 dBm lies outside the cubic region.
     - The -35 dBm IIP3 stays; the slope run moves to -41 dBm and, being slow on the extraction, to the records.
     - See R10.
   * - D9
     - high
     - The feed's inductance and an on-chip bank form a parallel resonance that can sit in the band.
     - 34 pF of MIM, of which 30 pF sits behind RDAMP (about 3 ohm), which keeps the resonance at or under 1.82 GHz for feeds from 0.3 nH up.
     - Feed sweep, extracted, feed 0.3 / 0.5 / 1 / 2 nH: S21 at tt 12.28 / 12.27 / 12.38 / 12.45 dB, at ss_hot_bcs 11.62 / 11.70 / 11.82 / 11.88 dB; NF spread 0.006 dB at tt and 0.012 dB at ss_hot_bcs; K at least 5.92; resonance 1.82 / 1.31 / 0.88 / 0.61 GHz at tt with a peak impedance of 4.4 to 21.6 ohm (Q 0.46 to 2.62), and 1.71 to 0.64 GHz at ss_hot_bcs with Q up to 3.8.
   * - D10
     - high
     - VSD of Mp2 and VDS of MB share VDD - VGS of MR, and a fixed diode stack moves VDS of MB by 125 mV over the corners. The review also missed that MR's own margin binds: at ff, 85 C, 1.08 V, VGS of MB (414 mV) cannot hold both VDSATs and their margins.
     - The reference enters node A, 85 to 220 mV above the gate node GB (RSHIFT and the diode MS). The stack is MC over RSTACK over MT, a wide replica of M1 in deep triode at GB, so VC follows VDSAT of M1. Mp1 and Mp2 are 48 um by 0.5 um.
     - See D3. Before the layout was redrawn, the saturation bench ran at the five corners on the schematic, with a least margin of 74 mV (MB at ss_hot_bcs).
   * - D11
     - medium
     - Device probes need the schematic's instance names, so the operating bench could not run on the extraction.
     - The operating bench reads net voltages and currents outside the core. The saturation bench reads VDSAT from a schematic run.
     - Records: both benches at the five corners and the crossings, combined by ``tools/figures.py margins``.
   * - D12
     - medium
     - A larger MB needs a larger reference, and a diode clamp wide enough for it leaks.
     - Reference 105 uA, copy and stack 8 uA each, a PMOS clamp that is off by its gate once biased.
     - Sign-off, extracted: power 0.983 mW at tt. Records: clamp leakage at most 7.7 pA (ff, 85 C), M1 current sigma 4.24%.
   * - D13
     - medium
     - Extracted RF devices make a transient at least 13 times slower.
     - The -35 dBm IIP3 row runs at every corner in CI. The slope run and the -45 dBm run are records.
     - Records, CPU of one run at tt, extracted: sp 2.2 s, noise 1.3 s, supply 1.4 s, power 4.1 s, tone 108 s, twotone (-35 dBm alone) 234 s, startup (four orders) 32 s, operating 0.5 s. The slope run at -41 dBm took 237 s more. The whole sign-off of ``signoff/sarwi.toml`` took 4 min 56 s of wall time and 33 min 23 s of CPU on 8 cores.
   * - D14
     - high
     - With the extracted core's low gate resistance, K fell to 0.70 at ff_cold and 0.91 at ss_cold near 10 GHz, where both ports are almost lossless.
     - An 11 ohm rsil in series with the shunt capacitor CD2 of the output match.
     - Sign-off, extracted: K at least 5.86 from 0.1 to 10 GHz at every corner, for 0.03 dB of S21.
   * - L1
     - medium
     - No largest input was stated. At -10 dBm, ff_cold, M2's gate to drain peaks at 1.83 V (sarwi_diff 1.89 V), past 1.65 V.
     - Pin tables state -20 dBm.
     - ``make stress_record``, extracted: 1.30 and 1.14 V at -20 dBm.

Crossings
---------

``make crossings`` runs the rows of the sign-off on the extracted core at seven crossings that the specification's ranges allow: ff at 85 C and 1.08 V with typical, wcs and bcs passives, ss at -40 C and 1.08 V with bcs, ff at -40 C and 1.32 V with wcs, and tt at -40 C and at 85 C. Every row held, so no case was added as a row. The worst figures were S21 11.36 dB (ff, 85 C, 1.08 V, wcs), NF 3.01 dB (the same with bcs), S11 in band -16.4 dB (ff, -40 C, wcs), supply rejection 40.0 dB, K 5.56, Delta 0.9963, start-up settling 17.9 us and node A's peak 1.24 V (ss, -40 C, bcs). The operating margins there are in D3.

sarwi_diff
----------

The plan of sarwi_diff was reviewed before its schematic was drawn. The findings below are D15 to D18 of that review, with D9 read again for the smaller supply bank and two findings of our own from the first differential runs (D19, D20) and one from its drawn core (D21). The schematic was drawn in the form that is extracted: M1P, M1N, M2P, M2N, MB and MR as repeated single fingers with pre_layout=0, and until the core was drawn, wire loads estimated from lna_core's extraction. Runs named ``sign-off`` here come from ``signoff run signoff/sarwi_diff.toml`` on the extracted core (D15 and D16 close there), and the figures of D17 to D20 were taken on the schematic before the layout.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - D15
     - high
     - The kit draws each instance's channel length with a sigma that does not shrink with area, so one ng=35 instance a side would leave the halves about 5% apart in current, and the balance row was expected near 30 dB.
     - M1P, M1N, M2P, M2N, MB and MR are repeated single fingers, as they are extracted.
     - ``make balance_forms``, worst balance at tt: one instance a device 48.9 dB of 20 samples and 46.9 dB of 100, repeated fingers 55.1 dB of 20 and 52.2 dB of 100. No sample of either form falls under 30 dB. The halves' currents differ by 4.35% sigma in the one-instance form and 2.05% (``make power_samples``) in the repeated one, as predicted, but the gain of an inductively degenerated stage with a matched input is set by Ls and Ct more than by gm, so the balance follows the current far less than the estimate of 2 / imbalance. The one-instance form also detunes the match (Sdd11 in band -13.4 to -12.2 dB against -23.4 to -20.3 dB). Closed on the drawn core: sign-off, worst balance of 20 extracted samples at tt 54.5 dB (sample 18), and ``make forms_diff`` gives the worst of 20 extracted samples as 53.1 to 55.0 dB over the five corners, against 54.2 to 55.4 dB on the schematic. The drawn core is a cross-quad whose P and N wiring mirror each other, and its extracted wiring capacitance differs between the halves by 0.3% on G and S and 1% on D, so the layout adds about 74 dB of conversion without mismatch and the balance stays set by the match. The review's estimate of about 36 dB did not allow for that.
   * - D16
     - medium
     - The budgets were sarwi's extracted figures, while a schematic with one instance a device gives about 2 dB less gain and 1 dB more noise.
     - The schematic is drawn in the extracted form (D15) with wire loads inside the core taken from lna_core's extraction (G to S 9 fF, G to VSS 12 fF, S to X 24 fF, D to X 13 fF and smaller, 80 fF a half, and 24 fF on CASC).
     - ``make forms`` on sarwi's own core, repeated form less extraction at the five corners: S21 -0.11 to +0.21 dB, S11 in band +0.69 to +1.98 dB, NF -0.05 to -0.02 dB. On sarwi_diff's drawn core (``make forms_diff``, schematic with its 19 wire loads less extraction at the five corners): Sdd21 -0.28 to +0.27 dB, Sdd11 in band +0.11 to +1.49 dB, NF -0.05 to -0.02 dB, match centre -5 to +10 MHz. The match centre moved from 2.430 to 2.435 GHz at tt, so the gate inductors were kept. The extracted figures are the ones signed off.
   * - D17
     - medium
     - On a symmetric schematic Scd21 is exactly zero, where db() stops the run and voids every figure of the sp bench.
     - conversion_db = 20 log10(\|Sdd21\| / (\|Scd21\| + 1e-9 \|Sdd21\|)), at most 180 dB. Every other magnitude of the bench is floored at 1e-30 too, since the planted slip of a gate inductor cancels Sdd21 exactly.
     - ``tests/test_diff_sp_bench.py`` runs the sp deck on two transconductance halves: symmetric (180 dB), 1 dB apart (24.80 dB), 10% apart in either half against the modal transform of the same admittance matrix, and with both halves dead (Sdd21 -600 dB, every figure printed); a garbled figure and a leaking choke fail. Sign-off at tt prints 180 dB without samples.
   * - D18
     - low
     - Two halves at 0.70 mA and the bias draw 1.82 mW at tt, over the 1.8 mW stretch.
     - A 103 uA reference, so MB carries 98 uA and each half 0.686 mA.
     - Sign-off: power 1.786 mW at tt, stretch met. ``make power_samples``, 100 samples at tt: 1.7895 mW mean, sigma 0.078 mW, 1.626 to 1.995 mW, 54 of 100 under 1.8 mW and all under 2.0 mW. The halves carry 685.4 and 686.8 uA on average.
   * - D9
     - high
     - Read again for sarwi_diff, whose bank is about half of sarwi's. The differential currents cancel at Ld's centre tap, so only the common mode sees the bank's resonance with the supply feed.
     - An 18.8 pF bank: CBANK and four damped MIMs behind a five-strip RDAMP of about 5 ohm, scaled with the bank.
     - ``make feed_sweep_diff``, feed 0.3 to 2 nH at tt and ss_hot_bcs: Sdd21, NF, Sdd11, Sdd22 and K of the differential mode do not move (spread 0.000), Scc21 moves by 2.9 dB and reaches -2.6 dB at 0.3 nH, K of the common mode stays at 19.5 or more. The resonance sits at 2.75 GHz (Q 0.47) at tt and 2.39 GHz (Q 1.3) at ss_hot_bcs with a 0.3 nH feed, inside the band for the common mode alone. Over mismatch the feed was not swept.
   * - D19
     - medium
     - With the sizes of sarwi's match, the differential schematic centred its input match at 2.46 GHz at tt, 2.54 GHz at ss_hot_bcs and 2.39 GHz at ss_cold, and Sdd11 in band reached -13.3 dB at ss_hot_bcs.
     - Gate inductors of 10.65 nH against sarwi's 10.35 nH, which balance the two extreme corners.
     - Sign-off: see the results of the README. The sp bench prints the centre of the match (sdd11_centre_ghz).
   * - D20
     - medium
     - The 140 single RF fingers make every transient about four times slower than sarwi's extracted core: the tone bench took 7.5 min of CPU at tt and the two-tone bench 16 min. A first sign-off run beside other simulations left all five two-tone runs unfinished at signoff's 30-minute limit.
     - The tone bench takes steps of up to 4 ps and the two-tone bench of up to 2 ps, with its reltol kept at 1e-5.
     - At tt: gain 13.548 dB at 4 ps against 13.547 dB at 1 ps; IIP3 -6.391 dBm at 2 ps against -6.384 dBm at 1 ps. A 3 ns run takes 3128 steps at 1 ps and 1632 at 2 ps.
   * - D21
     - medium
     - Wire resistance, which the sign-off does not extract, cost the first drawing of lna_core_diff up to 1.74 dB of Sdd21 (ff_cold) and 0.54 dB of NF, and Sdd11 in band rose to -11.9 dB at ss_hot_bcs (``make wire_resistance VERSION=sarwi_diff``). The S and G lines down to C_EXT and the D pin lines were 0.34 to 0.6 um wide and carried each half's whole current.
     - The S descent is 1.5 um wide, the G line and its descent 1.5 to 2.2 um, and the D lines widen toward the axis under row A and the ring. The crossing lanes in the middle column stay 0.34 um wide at a 0.7 um pitch.
     - ``make wire_resistance VERSION=sarwi_diff`` after the change, rc less c over the five corners: Sdd21 -1.05 to -0.20 dB, NF +0.23 to +0.34 dB, Sdd11 in band at worst -13.6 dB (ss_hot_bcs), worst balance of 20 samples at tt 47.5 dB against 54.5 dB. Every row keeps its margin; the figures signed off stay the capacitance-only ones.

``make crossings_diff`` runs sarwi_diff's rows on its extracted core at the seven crossings of sarwi's ``make crossings``, without the two-tone and tone benches (``records/crossings_diff.txt``). Every row held, so no case was added as a row. The worst figures were Sdd21 12.10 dB (ff, 85 C, 1.08 V, wcs), NF 3.00 dB, K of the differential mode 5.57 and of the common mode 16.8 (ff, 85 C, 1.08 V, bcs), Sdd11 in band -14.9 dB (ff, -40 C, wcs), Sdd12 -34.4 dB (ff, 85 C, 1.08 V), supply rejection 40.1 dB, start-up settling 18.7 us and node A's peak 1.47 V (ss, -40 C, bcs). The least operating margin was 60 mV (MB, ff, 85 C, 1.08 V, bcs) at the crossings and 72 mV (MB, ss_hot_bcs) at the five corners, on extracted nets less schematic VDSAT.

Before the layout, ``make crossings_diff`` ran sarwi_diff's rows on its schematic at the seven crossings of sarwi's ``make crossings``, without the two-tone and tone benches. Every row held, so no case was added as a row. The worst figures were Sdd21 12.29 dB, NF 2.95 dB and K of the differential mode 5.94 (ff, 85 C, 1.08 V, bcs), Sdd11 in band -14.3 dB (ff, -40 C, wcs), Sdd12 -35.0 dB, supply rejection 40.1 dB, K of the common mode 18.2, start-up settling 18.7 us and node A's peak 1.48 V (ss, -40 C, bcs). The least operating margin was 60 mV (MB, ff, 85 C, 1.08 V, bcs) at the crossings and 72 mV (MB, ss_hot_bcs) at the five corners.

``make coupling_sweep`` holds the halves of Ls and Ld and sweeps their coupling from 0.3 to 0.7. Sdd21 is greatest near k = 0.5 to 0.6 and falls to 11.51 dB at tt and 9.81 dB at ss_hot_bcs at k = 0.3, NF moves by at most 0.012 dB, Sdd11 in band is at worst -13.3 dB (k = 0.3, ss_hot_bcs), and K of the common mode is at least 12.4. A centre-tap return of Ls of up to 1 nH leaves the differential mode unchanged and lowers Scc21 from -5.2 to -8.3 dB at tt. Every swept point meets its row, but Sdd21 needs the spiral's k known to about 0.1.

Models
------

The plan's new part (the differential model, the drawn output match and the operating modes) was reviewed as well. Its finding on the models, E5, is kept here, the drawn match's in the next section; the findings on the modes stay with that part, which is not built yet, and CI time (E4) is recorded in the README after each change. The figures come from ``make linearity`` (``records/linearity.txt``, ``records/linearity_diff.txt``), model against extracted transistors at tt.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - E5
     - low
     - The models' IIP3 goal (within 1 dB of the transistors' two-tone at tt) had no mechanism. Both models took g2 and g3 from a DC gate sweep: sarwi's model gave -7.01 dBm against -9.15 dBm (2.14 dB optimistic), sarwi_diff's -4.11 dBm against -6.67 dBm (2.56 dB).
     - g3 of each model, and of each half of sarwi_diff's, is fitted from a two-tone run of the core alone (2.420 and 2.460 GHz, drain held at its operating voltage), matching its IM3 drain current to the model's own, worked out in closed form (``model/volterra.py``). With the gate held by an ideal source the core's IM3 was only 15% over the sweep's, and sarwi's error was 1.83 dB. The gate is now driven through the model's own gate network (Lg, pad, 100 pF, 50 ohm), where the core's IM3 relative to the cube of its fundamental is 2.1 times as large.
     - ``make linearity``: sarwi's model -7.82 dBm against -9.15 dBm, 1.33 dB optimistic, over the goal after three recorded attempts and listed in ``signoff/pending``; sarwi_diff's model -5.85 dBm against -6.67 dBm, 0.82 dB, within the goal. With both cells extracted after the match was drawn: -7.80 against -9.13 dBm (1.33 dB) and -5.83 against -6.65 dBm (0.81 dB). ``make model_record`` gives both models at the five corners. ``tests/test_volterra.py`` checks the closed form against ngspice transients of the model's equations, with the gate held and behind a gate network.

The drawn output match
----------------------

``output_match`` is drawn once (``layout/output_match.tcl``) and used by sarwi and by both halves of sarwi_diff, so every row of both amplifiers now runs with both leaf cells extracted. The findings below came up while drawing it. ``match record`` is ``make match_record`` (``records/match_sarwi.txt``, ``records/match_sarwi_diff.txt``): each amplifier at the five corners with the match as its schematic and as extracted, the core extracted in both.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 27 30

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - O1
     - medium
     - The GDS step that adds the rhigh layers took every PolyRes body, so it would have drawn nSD, pSD and EXTBlock over RCD2 as well. The kit's LVS deck takes an rsil only where none of those implants lies, so RCD2 would have dropped out of the extraction. Seen by reading the step before the first run of the match.
     - ``layout/rhigh_layers.py`` leaves out every body under the rsil marker (RES), which Magic writes with the rsil's own layers.
     - ``tests/test_rhigh_layers.py`` (an rhigh gets the layers, an rsil beside it none); LVS of ``output_match`` in ``signoff run signoff/output_match.toml``: 3 devices and 3 ports match.
   * - O2
     - medium
     - The planted slip of sarwi, the shunt branch wired to D, was a patch of the schematic alone. Once the rows ran on the extracted match, the unchanged layout hid it: sarwi's sign-off ended SIGNOFF FAIL on the faults check, with no item of the S21 row going from pass to fail.
     - The slip is now planted in the schematic and the layout alike (RCD2's north head raised to CD1's top plate), so LVS still matches and the rows see the detuned tank. A slip in the layout alone is the match's own fault: RCD2's TopVia1 to CD2's top plate left out, which LVS of the match catches.
     - ``signoff run signoff/sarwi.toml``: the S21 row catches the slip (2.03 dB at ss_hot in a copy with the patch, ``signoff sim`` at ss_hot and tt); ``signoff run signoff/output_match.toml``: LVS catches the missing via.
   * - O3
     - low
     - The drawn match adds about 13 fF of wiring: 1.9 fF from D to VSS, 1.2 fF across CD1, 4.3 fF from RFOUT to VSS (mostly CD1's bottom plate over the substrate, on the low-impedance side as planned) and 4.1 fF from CD2's top plate to VSS. The extraction also leaves RCD2's body as a net of its own, coupled by under 1 fF and tied to ground by signoff through 1e15 ohm.
     - None needed: the match was not re-centred. S21 moves by at most 0.09 dB (sarwi) and 0.10 dB (sarwi_diff), NF and IIP3 by at most 0.03 dB. S22 at 2.44 GHz moves by up to 1.3 dB in either direction with the corner, and its worst over the five corners improves from -9.35 to -10.10 dB (sarwi, ff_cold) and Sdd22's from -9.25 to -9.96 dB (sarwi_diff).
     - match record, extracted.

