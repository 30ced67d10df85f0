# sarwi datasheet

sarwi is a 2.44 GHz low-noise amplifier for the 2.400 to 2.4835 GHz ISM band on IHP SG13G2, for a low-energy receiver. It is an inductively degenerated cascode of sg13_lv_nmos devices with 12.4 dB of gain, a noise figure of 2.5 dB and 0.98 mW from 1.2 V at typical, bias included. The input device M1 runs in moderate inversion (gm/ID about 16 V^-1 at 0.70 mA). A MIM capacitor C_ext from gate to source sets the input Q together with M1's Cgs, so the real part of the input impedance (gm Ls / Ct) reaches 50 ohm with a source inductor of 1.1 nH and a gate inductor of 10.35 nH at this low current. The bias is self-contained apart from a 105 uA reference current, and it tolerates any power-up order of the supply and the reference. The IP has no logic.

Every figure below is tagged extracted, schematic or model and names the run that made it. "Extracted" means both drawn leaf cells, the core (`lna_core`) and the output match (`output_match`), as extracted by signoff, with the three inductors as lumped models with Q = 10 at 2.44 GHz, the pads as 150 fF capacitors and the wire loads of the top level between the cells and the pads. Figures marked "before the match was drawn" were taken with the output match as its schematic.

## Block diagram

```
             +------------------------------- VDD -------------------------------+
             |                                                                   |
             |                        Ld 11.6 nH                                 |
             |                            |                                      |
  RFIN --+-- Lg 10.35 nH --G--+------------------------+   D   +--------------+  |
  pad    |                    |      lna_core          |-------| output_match |--+-- RFOUT
  150 fF |     IREF ----------|  M1, M2, C_ext, bias,  |       | CD1, RCD2,   |  |   pad 150 fF
         |     105 uA         |  choke, VDD bank       |       | CD2          |  |
         |                    +------------------------+       +--------------+  |
         |                       S                                                |
         |                       Ls 1.1 nH                                        |
  VSS ---+-----------------------+------------------------------------------------+
```

| Block | Contents | Form |
|---|---|---|
| `lna_core` | M1 (35 fingers of 4 um, L 0.13 um), M2 (35 fingers of 2 um), C_ext 150 fF, the reference mirror MR and MB, the level shift RSHIFT and MS, the 20 kohm rhigh choke, the cascode bias stack with its PMOS copy, the clamp MCL, the start-up device MSU, bias decoupling, and the 34 pF VDD bank | drawn (Magic), extracted |
| `output_match` | CD1 (series, D to RFOUT, 283 fF), RCD2 (11 ohm rsil) in series with CD2 (shunt at RFOUT, 266 fF) | drawn (Magic), extracted |
| Lg, Ls, Ld | series L and R for Q = 10 at 2.44 GHz | lumped models, outside the core |
| Pads | 150 fF each, the kit's cparasitic | lumped models |

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| RFIN | input | DC at V(G), 0.40 to 0.59 V over the corners. Largest input -20 dBm at 2.44 GHz | drive from 50 ohm through an external blocking capacitor (100 pF in every testbench). At -20 dBm M2's gate to drain peaks at 1.30 V and its drain to source at 1.74 V (ff_cold, extracted, `make stress_record`, `records/stress_sarwi.txt`). A -10 dBm input drives M2's gate to drain past the 1.65 V rating at ff_cold (1.83 V). |
| RFOUT | output | no DC (CD1) | 50 ohm load |
| VDD | supply | 1.08 to 1.32 V | tested through 0.5 ohm and a feed of 0.3 to 2 nH |
| VSS | ground | 0 V | also the substrate tie |
| IREF | input | 105 uA sourced from VDD, node A at 0.50 to 0.77 V | no trim; other reference currents were not characterised |

Power-up order: the supply and the reference may come up in any order. The start-up testbench runs four orders at the five corners: supply then reference, the reference 20 us before the supply, both ramping together over 100 us, and a supply dip to 0.9 V and back. The bias settles within 18.7 us of the last ramp (ss_cold), and node A, which reaches M1's gate through the choke, stays at or under 1.29 V, below the 1.65 V gate rating of the thin oxide (SG13G2 Process Specification, Section 2.1). These are the rows startup and node_a_* in the table below.

## Operating conditions

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 85 C | wcs |
| ss_hot_bcs | slow | 1.08 V | 85 C | bcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |

Mismatch rows take 20 fixed-seed samples at tt. Seven further crossings (fast and hot at 1.08 V with each passive corner, slow and cold with bcs, fast and cold with wcs, typical at -40 and 85 C) were run once outside CI by `make crossings` before the match was drawn (extracted core, match as its schematic), and every row held there (the design review lists their worst figures).

## Performance

Min, typical and max over the five corners (or over the mismatch samples), with the limit of the specification and the margin of the worst value. Typical is the tt value, and the mean over the samples for a mismatch row. Every row comes from `signoff run signoff/sarwi.toml`, which simulates the extracted core and output match at every corner. The model row compares the Verilog-A model with the same extracted transistors.

| Row | Limit | Min | Typ | Max | Margin | Worst at | Over | Tag |
|---|---|---|---|---|---|---|---|---|
| S21 at 2.44 GHz | >= 9 dB | 11.5 | 12.4 | 12.6 | 2.46 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Noise figure at 2.44 GHz, from .noise | <= 5 dB | 1.95 | 2.52 | 3.02 | 1.98 | ss_hot_bcs | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| S11, worst from 2.400 to 2.4835 GHz | <= -9 dB | -24.7 | -24.2 | -15.4 | 6.38 | ss_hot_bcs | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| IIP3, two-tone transient at 2.420 and 2.460 GHz, -35 dBm a tone | >= -18 dBm | -9.13 | -9.13 | -6.68 | 8.87 | tt | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| A 10 mV supply tone from 1 to 100 MHz, worst level at the load below 10 mV | >= 30 dB | 40.0 | 40.8 | 41.7 | 10.0 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Rollett K, least from 0.1 to 10 GHz | >= 1 | 5.89 | 6.48 | 7.61 | 4.89 | ff_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| \|Delta\|, greatest from 0.1 to 10 GHz | <= 1 | 0.993 | 0.995 | 0.996 | 0.00366 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Whole circuit in a transient: gain of a -35 dBm tone at 2.44 GHz | >= 9 dB | 11.5 | 12.4 | 12.6 | 2.47 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| The self-biased cascode bias starts from power-up: the gate settles within 1 mV of its final value, 30 us after the reference ramp ends | <= 30 us | 8.12 | 12.4 | 18.7 | 11.3 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Whole circuit in a transient at typical: gain of a -35 dBm tone at 2.44 GHz | >= 9 dB | 12.4 | 12.4 | 12.4 | 3.39 | tt | tt | extracted |
| Total power from the supply, reference current included | <= 2 mW | 0.983 | 0.983 | 0.983 | 1.02 | tt | tt | extracted |
| Verilog-A model against the transistors, S21 at 2.44 GHz | <= 1 dB | 0.076 | 0.076 | 0.076 | 0.924 | tt | tt | model |
| S21 at 2.44 GHz over mismatch of the bias mirror and core | >= 9 dB | 11.8 | 12.3 | 12.6 | 2.77 | tt sample 7 | 20 samples at tt | extracted |
| Noise figure at 2.44 GHz over mismatch | <= 5 dB | 2.47 | 2.52 | 2.63 | 2.37 | tt sample 7 | 20 samples at tt | extracted |
| S11 in band over mismatch | <= -9 dB | -24.7 | -23.8 | -22.8 | 13.8 | tt sample 1 | 20 samples at tt | extracted |
| Stretch: noise figure at 2.44 GHz, typical, extracted | <= 4 dB | 2.52 | 2.52 | 2.52 | 1.48 | tt | tt | extracted |
| Stretch: total power with every binding row held | <= 1 mW | 0.983 | 0.983 | 0.983 | 0.0171 | tt | tt | extracted |
| Peak of node A at power-up, supply, then reference | <= 1.65 V | 1.04 | 1.1 | 1.29 | 0.359 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, reference 20 us before the supply | <= 1.65 V | 0.941 | 0.99 | 1.19 | 0.46 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, supply and reference ramping together over 100 us | <= 1.65 V | 0.754 | 0.798 | 1.03 | 0.619 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, supply dip to 0.9 V and back | <= 1.65 V | 0.61 | 0.639 | 0.786 | 0.864 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |

The table is printed by `tools/datasheet_rows.py signoff/sarwi.toml build/signoff/sarwi/spec/values.csv` after a sign-off run. Both stretch rows are met, the power with 17 uW to spare. The node_a_* rows are the project's own, against the gate rating.

Figures that no row limits:

| Figure | Min | Typ | Max | Tag and run |
|---|---|---|---|---|
| S22, 2.400 to 2.4835 GHz | -28.6 dB (tt) | -28.6 dB (tt, 2.44 GHz) | -7.7 dB (ff_cold) | extracted, `make plots` |
| IIP3 at -45 dBm a tone, where the IM3 slope is cubic | | -9.52 dBm | | extracted core, match as its schematic, `make records` |
| IM3 slope, -41 to -35 dBm | | 2.90 | | extracted core, match as its schematic, `make records` |
| Input P1dB | | -15.5 dBm | | extracted, tone testbench at five levels, `make linearity` |
| Input P1dB | | -15.0 dBm | | model, `make linearity` |
| M1 current over 100 mismatch samples | | 698.5 uA mean | sigma 4.24% | extracted core, match as its schematic, `make records` |

S22 is the weakest figure of the amplifier. The output notch follows the MIM and device corners, from about 2.36 GHz at ss to 2.56 GHz at ff_cold, so S22 at the band edge rises to -7.7 dB at ff_cold and to -9.1 to -9.4 dB at the three slow corners. The load is the 50 ohm of the testbenches, so a block that follows sarwi must accept this return loss, or its input must be matched to the output notch.

## Bias current and power

Of the 105 uA reference, 100 uA flows through MB, five fingers of M1's own size in a cascode mirror, and M1 carries seven times that current. M1's current therefore follows the reference and not the supply. Figures are extracted, from `make plots` (the operating testbench with `--at vdd=...` and `--at temp=...`); the supply current includes the reference.

| VDD (V) | M1, tt (uA) | Supply, tt (uA) | Power, tt (mW) | M1, ss (uA) | M1, ff (uA) |
|---|---|---|---|---|---|
| 1.08 | 691.7 | 813.1 | 0.878 | 687.6 | 695.5 |
| 1.12 | 693.6 | 815.2 | 0.913 | 689.3 | 697.4 |
| 1.16 | 695.5 | 817.1 | 0.948 | 691.0 | 699.2 |
| 1.20 | 697.3 | 819.0 | 0.983 | 692.6 | 701.0 |
| 1.24 | 699.0 | 820.9 | 1.018 | 694.2 | 702.7 |
| 1.28 | 700.7 | 822.7 | 1.053 | 695.7 | 704.3 |
| 1.32 | 702.3 | 824.4 | 1.088 | 697.2 | 706.0 |

| Temperature (C) | M1, tt (uA) | Supply, tt (uA) | Power, tt (mW) | M1, ss (uA) | M1, ff (uA) |
|---|---|---|---|---|---|
| -40 | 690.1 | 811.4 | 0.974 | 687.8 | 692.6 |
| -15 | 692.5 | 813.9 | 0.977 | 689.3 | 695.4 |
| 10 | 695.2 | 816.9 | 0.980 | 691.2 | 698.6 |
| 35 | 698.3 | 820.1 | 0.984 | 693.4 | 702.1 |
| 60 | 701.6 | 823.7 | 0.988 | 695.9 | 705.9 |
| 85 | 705.2 | 827.5 | 0.993 | 698.7 | 709.9 |

The supply table is at 27 C and the temperature table at 1.2 V. The ss and ff columns use the process and passives of ss_cold (wcs) and ff_cold (bcs) at the stated supply and temperature. Over the whole range, M1's current stays within 687.6 to 709.9 uA and the power within 0.87 to 1.10 mW. The power at 1.32 V exceeds the 1.0 mW stretch limit, which applies at typical only.

![Bias current against supply](bias_supply.png)

![Bias current against temperature](bias_temperature.png)

## Area

| Part | Area | Source |
|---|---|---|
| `lna_core`, drawn | 160.2 x 194.1 um = 31,095 um2, of which about 25,300 um2 is MIM | `signoff run signoff/lna_core.toml` |
| Lg 10.35 nH, planned | 8 turns, 237 um across; 82,300 um2 with 25 um of clearance | `python3 -m sizing.inductors 10.35 1.1 11.6` |
| Ls 1.1 nH, planned | 3 turns, 119 um across; 28,600 um2 | same |
| Ld 11.6 nH, planned | 8 turns, 248 um across; 89,000 um2 | same |
| `output_match`, drawn | 39.56 x 20.06 um = 794 um2, inside its substrate tie ring | `signoff run signoff/output_match.toml` |
| Whole LNA without pads | about 0.23 mm2 | sum of the above |

The inductor sizes are planning estimates from the modified Wheeler expression of "Simple Accurate Expressions for Planar Spiral Inductances" for octagonal spirals on TopMetal2, 8 um wide at the kit's 2.1 um spacing, with an open centre of at least 0.3 of the outer diameter. They are not drawn, and their Q of 10 is an assumption of the testbenches. The pads, the routing between the blocks and any guard rings beyond the 25 um clearance are not included.

## Curves

All curves are extracted, from `make plots` (`tools/plots.py`), which runs the curve testbenches through `signoff sim` at the five corners. The record of the run is `records/curves.txt`.

![S11 against frequency](s11.png)

![S21 against frequency](s21.png)

![S22 against frequency](s22.png)

![Noise figure against frequency](nf.png)

The two-tone output at tt, -35 dBm a tone at 2.420 and 2.460 GHz, is shown on the 20 MHz bins of the DFT that the IIP3 row uses. The tones leave at -22.6 dBm and the IM3 products at -74.5 and -74.2 dBm.

![Two-tone output spectrum](twotone_spectrum.png)

The start-up plot shows the supply, then the reference, at tt and ss_cold: node A peaks and then settles as the clamp hands the reference over to the mirror, while the gate G follows through the choke into the 100 pF of the testbench.

![Start-up transient](startup.png)

## Model

`model/lna.va` is a behavioural model of the whole LNA for OpenVAF, with the ports of the `lna` subcircuit (RFIN, RFOUT, VDD, VSS). It contains the pads, Lg and Ls with their loss, the core's input as a gate resistance rg in series with cgs, a transconductance g1 with square and cubic terms (g2, g3) through one pole fp, a drain-to-gate capacitance cgd, the output tank (Ld with its loss, gout, cout), the output match, the VDD bank and white noise sources. For large signals the drain current stops at zero and at the drain's headroom knee (tanh(V(D) / vknee)), and the controlling swing is bounded at 0.2 V, where the fitted polynomial ends.

The model testbench (`python3 -m model.bench`, the command testbench `model` of the sign-off) fits every parameter at the corner from block runs of the extracted core and the extracted output match, never from the whole LNA's S21: AC admittances of `lna_core` at 2.44 GHz with its source through Ls and its drain AC-shorted, the output match as a two-port, the inductors and pads of the top level, a DC sweep of the drain current against the gate (g1 at DC, g2) and against the drain (vknee), .noise into the drain short (gnd), and a two-tone transient of the core alone (g3). It then simulates the model and the transistors in one deck.

| Figure at tt | Model | Transistors, extracted |
|---|---|---|
| S21 at 2.44 GHz | 12.30 dB | 12.38 dB |
| S11 at 2.44 GHz | -33.9 dB | -41.4 dB |
| S11, worst in band | -23.9 dB | -24.2 dB |
| NF at 2.44 GHz | 2.77 dB | 2.52 dB |
| IIP3, -35 dBm a tone | -7.80 dBm | -9.13 dBm |
| Input P1dB | -15.0 dBm | -15.5 dBm |

The S21 error of 0.076 dB is the locked model_agreement row (sign-off, tt); the other figures come from `make model_record` and `make linearity`, all with both cells extracted. The model's NF is 0.25 dB high, because the drain noise is fitted with the gate shorted and its correlation with the gate noise is left out. Its IIP3 is 1.33 dB optimistic, over the goal of 1 dB, which stays open in `signoff/pending` (see below). The gain against input power agrees with the transistors within 0.21 dB from -30 to -10 dBm, so the model's compression can be used. The bound on the controlling swing is a chosen value: 0.3 V in its place moves the model's P1dB by 0.4 dB.

The cubic term g3 is fitted from a two-tone run of the core alone (2.420 and 2.460 GHz), with its drain held by a source at its operating voltage and its gate driven as in the LNA, through Lg, the pad, the testbench's 100 pF and 50 ohm, by the two-tone testbench's EMF at -35 dBm a tone. g3 is the value for which the model's own IM3 drain current in the same terminations, worked out in closed form by `model/volterra.py` (the cubic term, and the square term mixing with its second-order products fed back through Ls and the gate network), equals the transistors'. g2 stays the DC sweep's. The goal of 1 dB on IIP3 took three attempts (`make linearity`, model at tt, against the transistors' -9.15 dBm, before the match was drawn):

| Cubic term from | g3 (S/V^2) | Model IIP3 | Error |
|---|---|---|---|
| DC gate sweep | 0.109 | -7.01 dBm | +2.14 dB |
| two-tone block run, gate held by an ideal source | 0.117 | -7.32 dBm | +1.83 dB |
| two-tone block run through the gate network (shipped) | 0.132 | -7.82 dBm | +1.33 dB |
| the same, with the match drawn and extracted | 0.132 | -7.80 dBm | +1.33 dB against -9.13 dBm |

With the gate held, the core's IM3 current came out only 15% over the DC sweep's. Through the gate network, the core's IM3 current relative to the cube of its fundamental was 2.1 times that with the gate held (diagnostic runs at 2 ps), so most of the missing distortion enters at the gate, where the input network turns the nonlinear gate current into gate voltage. The remaining 1.33 dB is not separated. The block run keeps the drain AC-shorted, so a share from the drain's swing cannot enter the fit. The transistors' IM3 slope is 2.90 from -41 to -35 dBm (`make records`), so terms above the third order, which a cubic model does not carry, also add to their IM3 at -35 dBm.

`make linearity` sweeps the model from -50 to -10 dBm a tone, reruns the transistors' tone testbench at five levels and reads their two-tone testbench at -35 dBm (`records/linearity.txt`, about 15 minutes).

![Linearity of the model](linearity.png)

## Sizing

The sizing in `sizing/` works on gm/ID tables of single 2 um and 4 um fingers of sg13_lv_nmos, swept in ngspice at tt and ss_hot with the kit's own channel noise, induced gate noise and correlation. It solves Zin = 50 ohm numerically with Cgd and the cascode node, seeded by the closed forms for Ct, Ls and C_ext of "MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz CS-LNAs", Section III. NF sums the sources of Lg, Ls, Ld, the choke, M1 (with its gate resistance of 2.1 ohm in the finger-by-finger form that is signed off) and M2. `make search` covers gm/ID from 5 to 21 V^-1 by 0.5 and ID from 0.4 to 1.4 mA by 0.1, with Lg from 1 to 12 nH by 0.5 nH.

For the shipped sizes the calculation gives S21 11.46 dB and NF 2.55 dB at tt, and S21 11.19 dB at ss_hot (model). The extraction gives 12.38 dB, 2.52 dB and 11.52 dB. The calculation has no layout, and the same sizes as a finger-by-finger netlist without layout give 11.65 dB and 2.69 dB.

The NF-power frontier below holds the calculated gain at ss_hot at 11 dB or more: 9 dB for the S21 row, 1 dB for the sizing's tolerance and 1 dB for the other corners, wiring and mismatch. The shipped design (0.98 mW, 2.55 dB) lies 0.12 dB above the frontier at its power (2.43 dB, gm/ID 14.5 and Lg 9 nH). We kept it, because it was drawn and centred on the extraction before the search existed, and the 0.12 dB is within the sizing's own error against ngspice.

![NF-power Pareto frontier](pareto.png)

The twelve design points of Table I of the same paper were sized by the search on SG13G2 and simulated in ngspice at tt on generated netlists (finger by finger, no layout), by `make compare` (`records/compare.md`). Calculated figures are tagged model, simulated ones schematic. A point misses when gain differs by more than 1 dB or NF by more than 0.5 dB. All twelve agree.

| Point | gm/ID (V^-1) | ID (mA) | M1 | Lg (nH) | Gain, calculated (dB) | Gain, simulated (dB) | NF, calculated (dB) | NF, simulated (dB) |
|---|---|---|---|---|---|---|---|---|
| S1 | 6 | 1.3 | 4 x 4 um | 12.0 | 10.32 | 11.15 | 2.83 | 2.86 |
| S2 | 6 | 0.9 | 3 x 4 um | 12.0 | 8.41 | 8.98 | 3.20 | 3.24 |
| S3 | 6 | 0.5 | 2 x 4 um | 12.0 | 5.38 | 5.63 | 3.93 | 3.98 |
| SM1 | 11 | 1.3 | 19 x 4 um | 12.0 | 16.62 | 16.85 | 2.23 | 2.26 |
| SM2 | 11 | 0.9 | 13 x 4 um | 12.0 | 13.93 | 14.10 | 2.41 | 2.44 |
| SM3 | 11 | 0.5 | 7 x 4 um | 12.0 | 9.55 | 9.62 | 2.96 | 3.00 |
| M1 | 16 | 1.3 | 65 x 4 um | 7.5 | 13.84 | 13.84 | 2.12 | 2.25 |
| M2 | 16 | 0.9 | 45 x 4 um | 11.0 | 14.52 | 14.47 | 2.55 | 2.68 |
| M3 | 16 | 0.5 | 25 x 4 um | 12.0 | 11.65 | 11.59 | 2.80 | 2.93 |
| MW1 | 19 | 1.3 | 130 x 4 um | 3.5 | 8.55 | 8.75 | 2.58 | 2.75 |
| MW2 | 19 | 0.9 | 90 x 4 um | 6.0 | 9.74 | 10.01 | 2.60 | 2.76 |
| MW3 | 19 | 0.5 | 50 x 4 um | 10.5 | 10.26 | 10.55 | 3.09 | 3.24 |

Most of the NF gap comes from M2, whose noise is about 35% higher in simulation: it runs at about 0.9 V of VDS and 0.3 V of source-to-bulk voltage, while its table is taken at 0.3 V and zero. MW1 needs Lg of 3.5 nH on this kit, because 130 fingers of Cgs and Cgd leave no room for more. The paper's optima lie at gm/ID 16 to 20 V^-1, while this search finds them at 13.5 to 15 V^-1, because M1's Cgd of about 0.5 fF/um, multiplied through the cascode node, takes much of the capacitance budget.

## Wire resistance

The sign-off extracts the core with capacitance only. `make wire_resistance VERSION=sarwi` reruns sp and noise at the five corners with the core extracted with wire resistance as well (965 resistors), beside the sign-off's own extraction (`records/wire_resistance_sarwi.txt`). The rc figures are tagged extracted with resistance, and the c figures are the sign-off's.

| Corner | S21 c / rc (dB) | S11 in band c / rc (dB) | S22 c / rc (dB) | NF c / rc (dB) |
|---|---|---|---|---|
| tt | 12.38 / 11.95 | -24.2 / -23.2 | -28.6 / -17.9 | 2.52 / 2.61 |
| ss_cold | 12.54 / 12.30 | -18.3 / -17.9 | -12.4 / -13.8 | 1.95 / 2.03 |
| ss_hot | 11.46 / 11.26 | -24.7 / -23.0 | -12.0 / -13.7 | 2.94 / 3.01 |
| ss_hot_bcs | 11.89 / 11.39 | -15.4 / -14.9 | -12.2 / -10.4 | 3.02 / 3.10 |
| ff_cold | 12.62 / 12.15 | -23.4 / -22.4 | -10.1 / -9.7 | 2.02 / 2.12 |

Wire resistance costs 0.20 to 0.50 dB of S21 and 0.07 to 0.10 dB of NF, and every row keeps its margin. S22 at tt loses its deep notch, since the notch needs the exact drain resistance.

## Layout

![lna_core layout](lna_core_layout.png)

![output_match layout](output_match_layout.png)

Both leaf cells are drawn in Magic, pass the kit's DRC deck and LVS, and pass the own LU.b and wide-metal rule script (`signoff run signoff/lna_core.toml`, `signoff run signoff/output_match.toml`, `make rules`). The output match is CD1, RCD2 and CD2 from west to east in one substrate tie ring, with CD1's bottom plate on RFOUT and CD2's on VSS. Its extraction adds 13.1 fF of wiring, and against its schematic it moves S21 by at most 0.09 dB, NF and IIP3 by at most 0.03 dB and S22 at 2.44 GHz by up to 1.3 dB either way with the corner (`make match_record`, `records/match_sarwi.txt`, extracted against the match's schematic). The README describes both drawings.

## What was not run

- No EM simulation of the inductors. Lg, Ls and Ld are lumped with Q = 10 at 2.44 GHz and are not drawn, so their parasitic capacitance, self-resonance and coupling are not included.
- No package, bond wires, ESD protection or pad layout. The pads are 150 fF capacitors.
- No periodic steady-state or periodic noise analysis, which ngspice does not have. NF comes from .noise at the operating point, and linearity from transient runs.
- No silicon.
- The routing between the core, the output match, the inductors and the pads is not drawn, and enters only as the 20 fF to 30 fF wire loads of the top level.
- S22 has no row and is not held at any value.
- Only the 105 uA reference was simulated. A reference with its own noise or a different value was not characterised.
- Mismatch was run at tt only (20 samples in sign-off, 100 in the records).
- Device voltages under a large input were run for M2 alone, at the five corners without mismatch (`make stress_record`). M1 and the bias devices were not checked. Each run lasts 35 ns from the operating point, so a shift of the gate bias rectified through the chokes is not included.
- The model was compared with the transistors at the five corners by `make model_record` (`records/model_sarwi.txt`: S21 within 0.10 dB, S11 in band within 0.61 dB, NF 0.21 to 0.32 dB high, IIP3 from 0.43 dB pessimistic at ss_cold to 1.33 dB optimistic at tt). Its gain against input power was compared at tt only.
