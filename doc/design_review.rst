Design review findings
======================

The plan of sarwi was reviewed before any design work, and a second reading of the plan followed later. The table keeps each finding that held for the plan, its severity, the fix, and the test or run that covers it. Figures are schematic. Runs named ``records`` come from ``make records`` (outside CI), and runs named ``sign-off`` from ``signoff run signoff/sarwi.toml``.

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
     - The core gets its layout key in ``signoff/sarwi.toml`` and its own analog configuration once drawn.
     - Not built yet: ``core_layout`` and ``lna_core_analog_config`` in ``signoff/pending``.
   * - R2
     - high
     - A large Ct with Lg near 7 nH loses gain and noise, and S21 at ss_hot falls under 9 dB.
     - Lg 9.75 nH, Ld 12 nH, M2 at half of M1's width. The sizing solves Zin = Rs with Cgd of M1 and the cascode node.
     - Sign-off: S21 12.35 dB at tt and 11.62 dB at ss_hot. ``python3 -m sizing.lna`` gives Ls 0.57 nH and C_ext 182 fF for the same Lg, against 0.6 nH and 128 fF in the schematic, whose 40 fF of gate wire load takes most of the difference. The sizing comparison with ngspice at twelve points is not built (``table1_comparison``).
   * - R3
     - medium
     - NF at ss_hot could reach 4.0 to 4.3 dB before extraction.
     - NF is budgeted at ss_hot.
     - Records, noise budget (F - 1 by device, against the planned budget): at tt M1 0.69 (0.33), M2 0.22 (0.04), Lg 0.31 (0.29), Ld 0.04, Ls 0.01 (0.04), Rchoke 0.03 (0.02), NF 3.63 dB. At ss_hot M1 0.80, M2 0.26, Lg 0.38, NF 4.03 dB. The sizing's five-source NF model is not built (``sizing_search``). M1 and M2 are over budget, see the failure notes.
   * - R4
     - medium
     - Extra 50 ohm resistors beside the .sp ports misread S11 and S21.
     - The sp deck has only its two ports and the 100 pF blocking capacitor.
     - ``tests/test_sp_bench.py`` runs the sp deck on a 50 ohm through line: S21 within 0.05 dB of 0, S11 under -30 dB. Sign-off at tt: sp.s21_db 12.351 dB and tone.gain_db 12.361 dB.
   * - R5
     - medium
     - Mb among M1's fingers either shorts M1's source to VSS or sits unmatched.
     - Mb on its own island with dummies, M1 in two halves.
     - Not built yet: ``core_layout``.
   * - R6
     - medium
     - A model transconductance from a DC sweep misses the cascode node.
     - Linear model parameters from AC block runs.
     - Not built yet: ``model``.
   * - R7
     - high
     - A power run ramped from 0 V with an ideal reference sends node A to 200 V, and an early window reads the settling bias.
     - The power bench starts from a true operating point and prints a positive figure. A start-up bench ramps VDD, then the reference.
     - Sign-off: power 0.950 mW at tt. Startup settles in 13.4 us at tt and 18.6 us at ss_cold, node A never above VDD. The first start-up runs found the loop would not start, see the failure notes.
   * - R8
     - medium
     - A failed operating point becomes a transient one, and every figure is that of a starved M1.
     - Each bench prints only when the choke carries no DC (under 0.1 mV).
     - Records: sp, noise, supply, power, tone, twotone and operating rerun at tt with ``noopiter gminsteps=0 srcsteps=0``. Each fell back to the transient operating point (in the sp run the choke then carries 4.7 mV) and printed no figure. ``tests/test_sp_bench.py`` also shows the guard on a leaking gate. The start-up bench starts unpowered and reads its guard at the end of the run.
   * - R9
     - medium
     - A resistor-fed diode stack starves VDS of M1 at ss_hot and at fast, hot, low supply.
     - The stack is fed from a PMOS copy of the reference, Md sets VDS of M1, and VDS - VDSAT is at least 40 mV for M1, Mr and Mb.
     - Records, operating table (stack current, VDS - VDSAT of M1 / Mr / Mb, VDD - Vcasc): tt 20.2 uA, 143 / 76 / 106 mV, 357 mV. ss_cold 16.3 uA, 213 / 127 / 191 mV, 91 mV. ss_hot 19.2 uA, 131 / 90 / 99 mV, 211 mV. ff_cold 21.0 uA, 161 / 69 / 123 mV, 496 mV. At ss_cold Mp2 leaves saturation and the stack loses a fifth of its current, with the margins still held. The crossings are not run yet (``crossings``).
   * - R10
     - medium
     - The IM3 slope at default tolerances would measure the solver.
     - Slope run 6 dB higher, reltol 1e-5, 1 ps steps.
     - Records, twotone at tt: iip3_dbm -7.219 dBm at reltol 1e-3 and -7.194 dBm at 1e-6 (within 0.3 dB). im3_slope is 2.56 at both, outside 3 +- 0.1, because fifth-order terms already show at -29 dBm. At -45 and -39 dBm the slope is 2.97 and IIP3 -7.5 dBm. One twotone deck (two runs) takes 28 to 36 s. The whole sign-off takes 38 s of wall time and 3 min 14 s of CPU on 8 cores.
   * - S1
     - medium
     - The wires between the core, the inductors and the output match carried no load, so the sp bench could pass S11 while the real input is detuned.
     - Wire loads of the kit (cparasitic) in ``spice/lna.spice`` at G (30 fF), S (20 fF), D (30 fF) and RFOUT (20 fF), outside the core so that an extraction of the core does not count them twice, and the match sized with them.
     - Records: with the same sizes and the four wire loads taken out, S11 in band moves from -18.2 to -12.2 dB at tt, so the loads are part of the match. Every row of the sign-off runs with them.
