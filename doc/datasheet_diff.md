# sarwi_diff datasheet

sarwi_diff is the differential 2.44 GHz low-noise amplifier of sarwi, for the 2.400 to 2.4835 GHz ISM band on IHP SG13G2, and is meant to drive the differential mixer of a direct-conversion receiver. Each half is sarwi's inductively degenerated cascode of sg13_lv_nmos devices with its MIM capacitor C_ext from gate to source. The source and drain inductors are each one centre-tapped inductor whose halves couple with k = 0.5, so the differential-mode half circuit sees sarwi's 1.1 nH and 11.6 nH while the common mode sees a third of each. One bias serves both halves from a 103 uA reference. At typical the amplifier gives 13.3 dB of Sdd21 and a noise figure of 2.51 dB from a 100 ohm differential source, and draws 1.786 mW from 1.2 V, bias included. It tolerates any power-up order of the supply and the reference, and has no logic.

Every figure below names the run that made it and is tagged extracted, schematic or model. "Extracted" means both drawn leaf cells, the core `lna_core_diff` and the two copies of `output_match`, as signoff extracts them (capacitance only), with the inductors as lumped models with Q = 10 at 2.44 GHz in the differential mode, the pads as 150 fF capacitors and the wire loads of the top level between the cells and the pads. Figures marked "match as its schematic" were taken before the match was drawn, with the extracted core around the match's schematic. "Extracted with resistance" is the same core extracted with its wire resistance as well.

## Block diagram

```
                                VDD (18.8 pF bank in the core)
                                 | centre tap
                  LDP 7.73 nH ---+--- LDN 7.73 nH          Ld, k = 0.5, 23.2 nH from DP to DN
                    |                       |
  RFOUTP --CD1--+-- DP                      DN --+--CD1-- RFOUTN     output_match on each side
  pad 150 fF   CD2  M2P ------ CASC ------ M2N  CD2   pad 150 fF
               RCD2  |                       |  RCD2
                    XP                      XN
  RFINP --LGP----- GP  M1P              M1N  GN -----LGN-- RFINN     10.65 nH each
  pad 150 fF          C_EXTP          C_EXTN                 pad 150 fF
                    SP                      SN
                  LSP 0.733 nH --+--- LSN 0.733 nH         Ls, k = 0.5, 2.2 nH from SP to SN
                                 | centre tap
                                VSS
  IREF 103 uA -> one mirror, GB --RCHOKEP-- GP and GB --RCHOKEN-- GN; one cascode bias VC (CASC)
```

| Block | Contents | Form |
|---|---|---|
| `lna_core_diff` | M1P, M1N (35 fingers of 4 um each), M2P, M2N (35 fingers of 2 um each), C_EXTP and C_EXTN, one reference mirror with its level shift, one cascode bias stack with its PMOS copy, the clamp and the start-up device, two 20 kohm rhigh chokes from GB, bias decoupling and the 18.8 pF VDD bank | drawn (Magic), extracted |
| `output_match`, one a side | CD1 (series, D to RFOUT, 283 fF), RCD2 (11 ohm rsil) in series with CD2 (shunt at RFOUT, 266 fF), the cell of sarwi | drawn (Magic), extracted |
| LGP, LGN, Ls, Ld | lumped inductor models outside the core (see Inductors below) | models |
| Pads | 150 fF each, the kit's cparasitic | models |

## Pins

| Pin | Direction | Range | Notes |
|---|---|---|---|
| RFINP, RFINN | input | DC at V(GP), V(GN), 0.40 to 0.59 V over the corners and crossings. Largest input -20 dBm at 2.44 GHz, differential available power from 100 ohm | 100 ohm differential source, 50 ohm a side, through an external blocking capacitor on each side (100 pF in every testbench). At -20 dBm the gate to drain of M2P and M2N peaks at 1.14 V and their drain to source at 1.58 V (ff_cold, extracted, `make stress_record`, `records/stress_sarwi_diff.txt`). A -10 dBm input drives their gate to drain past the 1.65 V rating at ff_cold (1.89 V). |
| RFOUTP, RFOUTN | output | no DC (CD1 on each side) | 100 ohm differential load, 50 ohm a side; in the receiver CD1 can serve as the mixer's coupling capacitor |
| VDD | supply | 1.08 to 1.32 V | tested through 0.5 ohm and a feed of 0.3 to 2 nH |
| VSS | ground | 0 V | also the substrate tie and the return of Ls's centre tap |
| IREF | input | 103 uA sourced from VDD, node A at 0.49 to 0.77 V over the corners and crossings | one reference for both halves, no trim; other reference currents were not characterised |

The DC levels of GP, GN and node A are extracted, from `make crossings_diff` (`records/crossings_diff.txt`), which runs the operating testbench at the five corners and at seven crossings.

Power-up order: the supply and the reference may come up in any order. The start-up testbench runs four orders at the five corners: supply then reference, the reference 20 us before the supply, both ramping together over 100 us, and a supply dip to 0.9 V and back. Both gates settle within 19.6 us of the last ramp (ss_cold), and node A, which reaches both gates through the chokes, stays at or under 1.51 V (supply first, ss_cold), below the 1.65 V gate rating of the thin oxide (SG13G2 Process Specification, Section 2.1). Both chokes charge through the one level shift, so node A rises higher than in sarwi (1.29 V), and 137 mV of the rating is left. These are the rows startup and node_a_* below (extracted). Without mismatch the two gates stay within 0.3 uV of each other during the ramp (start-up curve testbench, extracted, `make plots`).

## Operating conditions

| Corner | Process | VDD | Temperature | Passives |
|---|---|---|---|---|
| tt | typical | 1.2 V | 27 C | typical |
| ss_cold | slow | 1.08 V | -40 C | wcs |
| ss_hot | slow | 1.08 V | 85 C | wcs |
| ss_hot_bcs | slow | 1.08 V | 85 C | bcs |
| ff_cold | fast | 1.32 V | -40 C | bcs |

Mismatch rows take 20 fixed-seed samples at tt. Seven further crossings (fast and hot at 1.08 V with each passive corner, slow and cold with bcs, fast and cold with wcs, typical at -40 and 85 C) were run once outside CI by `make crossings_diff`, without the two-tone and tone testbenches, and every row held there (least Sdd21 12.10 dB, greatest NF 3.00 dB, worst Sdd11 in band -14.9 dB, extracted core, match as its schematic).

## Performance

Min, typical and max over the five corners (or over the mismatch samples), with the limit of the specification and the margin of the worst value. Typical is the tt value, and the mean over the samples for a mismatch row. Every row comes from the last `signoff run signoff/sarwi_diff.toml`, which simulates the extracted core and both extracted output matches at every corner. That run ended SIGNOFF PASS.

| Row | Limit | Min | Typ | Max | Margin | Worst at | Over | Tag |
|---|---|---|---|---|---|---|---|---|
| Differential gain Sdd21 at 2.44 GHz | >= 9 dB | 12.2 | 13.3 | 13.7 | 3.18 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Noise figure at 2.44 GHz from a 100 ohm differential source, from .noise | <= 5 dB | 1.95 | 2.51 | 3 | 2 | ss_hot_bcs | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Differential input match Sdd11, worst from 2.400 to 2.4835 GHz | <= -9 dB | -22.7 | -22.3 | -16.3 | 7.3 | ss_hot_bcs | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| IIP3, differential two-tone transient at 2.420 and 2.460 GHz, -35 dBm a tone | >= -18 dBm | -6.65 | -6.65 | -3.27 | 11.4 | tt | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| A 10 mV supply tone from 1 to 100 MHz, worst level at either output below 10 mV | >= 30 dB | 40.1 | 40.9 | 41.8 | 10.1 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Reverse isolation Sdd12 at 2.44 GHz, which holds the mixer's LO away from the antenna | <= -30 dB | -37.8 | -35.7 | -35.3 | 5.34 | ss_hot_bcs | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Rollett K of the differential mode, least from 0.1 to 10 GHz | >= 1 | 5.81 | 6.28 | 7.15 | 4.81 | ff_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| \|Delta\| of the differential mode, greatest from 0.1 to 10 GHz | <= 1 | 0.992 | 0.995 | 0.996 | 0.00376 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Rollett K of the common mode, least from 0.1 to 10 GHz | >= 1 | 17.1 | 20.3 | 24.3 | 16.1 | ff_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| \|Delta\| of the common mode, greatest from 0.1 to 10 GHz | <= 1 | 0.993 | 0.995 | 0.997 | 0.00344 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Whole circuit in a transient: differential gain of a -35 dBm tone at 2.44 GHz | >= 9 dB | 12.2 | 13.3 | 13.7 | 3.18 | ss_hot | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| The shared self-biased bias starts from power-up: both gates settle within 1 mV of their final values, 30 us after the reference ramp ends | <= 30 us | 8.82 | 13.1 | 19.6 | 10.4 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Whole circuit in a transient at typical: differential gain of a -35 dBm tone at 2.44 GHz | >= 9 dB | 13.3 | 13.3 | 13.3 | 4.34 | tt | tt | extracted |
| Total power from the supply, reference current included | <= 2 mW | 1.79 | 1.79 | 1.79 | 0.214 | tt | tt | extracted |
| Verilog-A model against the transistors, Sdd21 at 2.44 GHz | <= 1 dB | 0.12 | 0.12 | 0.12 | 0.88 | tt | tt | model |
| Sdd21 at 2.44 GHz over mismatch | >= 9 dB | 13.0 | 13.3 | 13.7 | 4.03 | tt sample 13 | 20 samples at tt | extracted |
| Noise figure at 2.44 GHz over mismatch | <= 5 dB | 2.45 | 2.51 | 2.56 | 2.44 | tt sample 16 | 20 samples at tt | extracted |
| Sdd11 in band over mismatch | <= -9 dB | -23.8 | -22.5 | -20.9 | 11.9 | tt sample 1 | 20 samples at tt | extracted |
| Balance at 2.44 GHz over mismatch: Sdd21 over Scd21, the common mode that a differential input leaves at the outputs | >= 30 dB | 55.3 | 63.2 | 73.2 | 25.3 | tt sample 18 | 20 samples at tt | extracted |
| Stretch: noise figure at 2.44 GHz, typical, extracted | <= 4 dB | 2.51 | 2.51 | 2.51 | 1.49 | tt | tt | extracted |
| Stretch: total power with every binding row held | <= 1.8 mW | 1.79 | 1.79 | 1.79 | 0.0141 | tt | tt | extracted |
| Peak of node A at power-up, supply, then reference | <= 1.65 V | 1.28 | 1.31 | 1.51 | 0.137 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, reference 20 us before the supply | <= 1.65 V | 0.941 | 0.99 | 1.19 | 0.459 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, supply and reference ramping together over 100 us | <= 1.65 V | 0.752 | 0.795 | 1.03 | 0.622 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |
| Peak of node A at power-up, supply dip to 0.9 V and back | <= 1.65 V | 0.609 | 0.637 | 0.784 | 0.866 | ss_cold | tt, ss_cold, ss_hot, ss_hot_bcs, ff_cold | extracted |

The table is printed by `tools/datasheet_rows.py signoff/sarwi_diff.toml build/signoff/sarwi_diff/spec/values.csv` after a sign-off run, which takes the tag from the configuration's cells. Both stretch rows are met, the power with 14 uW to spare. The node_a_* rows are the project's own, against the gate rating.

Figures that no row limits:

| Figure | Min | Typ | Max | Tag and run |
|---|---|---|---|---|
| Sdd22, 2.400 to 2.4835 GHz | -23.0 dB (tt) | -21.6 dB (tt, 2.44 GHz) | -7.5 dB (ff_cold) | extracted, `make plots` |
| Scc21 at 2.44 GHz | -6.91 dB (ss_hot_bcs) | -5.26 dB | -3.55 dB (ss_cold) | extracted, `make plots` |
| Scd21 at 2.44 GHz over 20 mismatch samples | -60.0 dB | -49.9 dB mean | -42.2 dB (sample 18) | extracted, `make plots` |
| Sdc21 at 2.44 GHz over 20 mismatch samples | -44.4 dB | -33.7 dB mean | -21.9 dB (sample 18) | extracted, `make plots` |
| Sdd21 over Sdc21 (common-mode rejection) over 20 mismatch samples | 35.0 dB (sample 18) | 47.0 dB mean | 57.8 dB | extracted, `make plots` |
| Input P1dB, tone testbench at tt | | -13.8 dBm | | extracted core, match as its schematic, `make compression_diff` |
| Power over the supply and temperature range | 1.577 mW (ss, -40 C, 1.08 V) | 1.786 mW | 2.014 mW (ff, 85 C, 1.32 V) | extracted, `make plots` |
| Power over 100 mismatch samples at tt | 1.626 mW | 1.790 mW mean, sigma 0.078 mW | 1.995 mW | schematic before the layout, `make power_samples` |

Sdd22 is the weakest figure, as it is for sarwi. The output notch follows the MIM and device corners, so Sdd22 at a band edge rises to -7.5 dB at ff_cold and -7.6 dB at ss_cold and ss_hot. A mixer that follows sarwi_diff must accept this return loss, or its input must be matched to the output notch.

## Inductors

The inductors are outside the core and are not drawn. The testbenches model them as below (`spice/inductor_q10.spice` and `spice/inductor_ct_q10.spice`), and a spiral that replaces them must be specified by its differential inductance, its differential Q and its coupling, since the common mode depends on the coupling alone.

| Inductor | Connection | Inductance | Coupling k of the halves | Q at 2.44 GHz | Series loss | Common mode, a half |
|---|---|---|---|---|---|---|
| Ls | SP to SN, centre tap to VSS | 2.2 nH from SP to SN (1.1 nH a half in the differential mode), halves of 0.733 nH | 0.5 | 10, differential | 1.69 ohm a half | 0.367 nH, Q 3.3 |
| Ld | DP to DN, centre tap to VDD | 23.2 nH from DP to DN (11.6 nH a half in the differential mode), halves of 7.73 nH | 0.5 | 10, differential | 17.8 ohm a half | 3.87 nH, Q 3.3 |
| LGP, LGN | RFINP to GP, RFINN to GN | 10.65 nH each | not coupled | 10 | 16.3 ohm each | |

The differential inductance is the inductance from one end of the spiral to the other, 2 l (1 + k) for halves of l. The series loss of each half is 2 pi f l (1 + k) / 10 at 2.44 GHz, so the differential mode has a Q of 10 and the common mode 10 (1 - k) / (1 + k). A return inductance from Ls's centre tap to VSS adds twice its value to the common mode of each half. Up to 1 nH of it leaves the differential mode unchanged and lowers Scc21 from -5.2 to -8.3 dB at tt (schematic before the layout, `make coupling_sweep`, `records/coupling_sweep.txt`).

We swept k of Ls and Ld together from 0.3 to 0.7 on the extracted core by `make coupling_extracted` (`records/coupling_extracted_diff.txt`, extracted core, match as its schematic), in two ways. With the halves held, as a spiral whose halves are drawn first and whose coupling comes out of the drawing, the differential inductance follows (1 + k). With the differential inductance held, as a spiral drawn to a specified end-to-end inductance, only the common mode moves. The sweep runs at tt and at the three corners that bind its rows: ss_hot for Sdd21, ss_hot_bcs for Sdd11 and NF, and ss_cold, where the input match sits lowest (2.365 GHz) and a larger Ls moves it further below the band. ff_cold was left out, because K, the only row that it binds, keeps more than 4.7 of margin.

| Figure over k = 0.3 to 0.7 | Halves held | Differential inductance held |
|---|---|---|
| Sdd21, least | 10.20 dB (k = 0.3, ss_hot_bcs) | 12.26 dB (ss_hot, the same at every k) |
| Sdd21 at tt | 11.77 to 13.34 dB, greatest at k = 0.5 | 13.34 dB at every k |
| NF, greatest | 3.010 dB (k = 0.3, ss_hot_bcs) | 3.003 dB (ss_hot_bcs) |
| Sdd11 in band, worst | -13.8 dB (k = 0.3, ss_hot_bcs) | -16.2 dB (ss_hot_bcs) |
| Sdd12, worst | -35.0 dB (k = 0.6, ss_hot_bcs) | -35.4 dB |
| K of the common mode, least | 11.5 (k = 0.3, ss_hot_bcs) | 10.7 (k = 0.3, ss_hot_bcs) |
| Scc21 at 2.44 GHz, greatest | +0.19 dB (k = 0.3, ss_cold) | +2.02 dB (k = 0.3, ss_cold) |
| Rows of sp and noise met | at every point from k = 0.3 to 0.7 | at every point from k = 0.3 to 0.7 |

Every row that the sp and noise testbenches print held at every swept point in both ways, so sarwi_diff holds its rows for k from 0.3 to 0.7 either way. The supply, tone, two-tone and start-up testbenches were not rerun in the sweep. Held to its differential inductance, the spiral needs no known coupling for the differential mode. With its halves held, Sdd21 loses 2.6 dB at k = 0.3 against k = 0.5 at ss_hot_bcs, so the coupling must then be known to about 0.1. At k = 0.3 the common mode has gain, up to +2.0 dB of Scc21 at ss_cold with the differential inductance held, which no row limits, although K of the common mode stays above 10.

## Mode conversion and balance

The sp testbench gives both conversions at 2.44 GHz (`signoff sim signoff/sarwi_diff.toml sp --corner tt --samples 20`, run by `make plots`, `records/curves_diff.txt`, extracted). Scd21 is the common mode that a differential input leaves at the outputs, which the balance row limits as Sdd21 over Scd21. Sdc21 is the common mode at the inputs, from a balun's imbalance or a common-mode interferer, that leaves as a differential signal and reaches the mixer as wanted signal.

| Figure at 2.44 GHz, tt | Without mismatch | Worst of 20 samples | Mean of 20 samples |
|---|---|---|---|
| Sdd21 | 13.33 dB | 13.03 dB (sample 13) | 13.33 dB |
| Scd21 | -60.4 dB | -42.2 dB (sample 18) | -49.9 dB |
| Balance, Sdd21 over Scd21 | 73.8 dB | 55.3 dB (sample 18) | 63.2 dB |
| Sdc21 | -57.6 dB | -21.9 dB (sample 18) | -33.7 dB |
| Sdd21 over Sdc21 | 70.9 dB | 35.0 dB (sample 18) | 47.0 dB |
| Scc21 | -5.26 dB | -4.75 dB (sample 6) | -5.25 dB |

Sdc21 is 5.3 to 21.7 dB larger than Scd21 in the 20 samples, 16.2 dB on average. The common mode sees a third of the differential mode's source inductance, so the gain of each half in the common mode follows its transconductance more closely, while the differential gain is set by Ls and Ct (design review D15). We have not checked this explanation by a separate run. A common-mode interferer at the inputs therefore reaches the mixer as a differential signal 35.0 dB under a differential signal of the same level in the worst sample, and a balun's common-mode output must be judged against that figure. Without mismatch the drawn core still converts 73.8 dB under Sdd21 in one direction and 70.9 dB in the other, which is the asymmetry that its cross-quad layout leaves.

![Scc21 and the balance against frequency](diff_common_mode.png)

## Linearity

The IIP3 row is a differential two-tone transient at 2.420 and 2.460 GHz, -35 dBm a tone from the 100 ohm source, with the DFT bins of a 50 ns window. At tt the tones leave at -21.6 dBm into 100 ohm differential and the IM3 products at -78.5 and -78.3 dBm (`make plots`, extracted).

![Two-tone output spectrum](diff_twotone_spectrum.png)

The input P1dB comes from the tone testbench of the function rows at tt, rerun at five levels from -30 to -10 dBm by `make compression_diff` (`records/compression_diff.txt`, extracted core, match as its schematic). The reference is the gain at the testbench's own -35 dBm. The gain rises by 0.15 dB up to -20 dBm before it compresses, as sarwi's does.

| Input power (dBm) | -35 | -30 | -25 | -20 | -15 | -10 |
|---|---|---|---|---|---|---|
| Gain (dB) | 13.350 | 13.367 | 13.412 | 13.495 | 13.101 | 10.046 |
| Output power into 100 ohm differential (dBm) | -21.65 | -16.63 | -11.59 | -6.50 | -1.90 | 0.05 |

| Figure at tt | Value | Tag and run |
|---|---|---|
| Input P1dB | -13.8 dBm | extracted core, match as its schematic, `make compression_diff` |
| Output P1dB | -1.4 dBm | same |
| Input P1dB | -12.5 dBm | model, `make linearity` (`records/linearity_diff.txt`) |
| IIP3, -35 dBm a tone | -6.67 dBm | extracted, sign-off row |

The P1dB is interpolated linearly in dB between -15 and -10 dBm, across which the gain falls by 3 dB. No finer step was run, so the error of the interpolation is not known. Each run lasts 35 ns from the operating point, and the gates' DC level settles through the 20 kohm chokes into the 100 pF blocking capacitors with a time constant of microseconds, so these figures hold for a signal that starts at the operating point, before any rectified shift of the gate bias. P1dB was run at tt only.

## Bias current and power

Of the 103 uA reference, 98 uA flows through MB, five fingers of M1's own size in a cascode mirror, and each M1 carries seven times that current. M1's current therefore follows the reference and not the supply. Figures are extracted, from `make plots` (the operating testbench with `--at vdd=...` and `--at temp=...`, `records/curves_diff.txt`); the supply current includes the reference. M1N carries the same current as M1P within 0.1 uA without mismatch.

| VDD (V) | M1P, tt (uA) | Supply, tt (uA) | Power, tt (mW) | M1P, ss (uA) | M1P, ff (uA) |
|---|---|---|---|---|---|
| 1.08 | 678.9 | 1476.9 | 1.595 | 674.9 | 682.7 |
| 1.12 | 680.8 | 1480.8 | 1.659 | 676.6 | 684.5 |
| 1.16 | 682.6 | 1484.6 | 1.722 | 678.2 | 686.3 |
| 1.20 | 684.4 | 1488.3 | 1.786 | 679.8 | 688.1 |
| 1.24 | 686.1 | 1491.8 | 1.850 | 681.3 | 689.8 |
| 1.28 | 687.8 | 1495.3 | 1.914 | 682.8 | 691.4 |
| 1.32 | 689.4 | 1498.6 | 1.978 | 684.3 | 693.0 |

| Temperature (C) | M1P, tt (uA) | Supply, tt (uA) | Power, tt (mW) | M1P, ss (uA) | M1P, ff (uA) |
|---|---|---|---|---|---|
| -40 | 677.3 | 1473.6 | 1.768 | 675.0 | 679.8 |
| -15 | 679.7 | 1478.5 | 1.774 | 676.5 | 682.6 |
| 10 | 682.4 | 1484.1 | 1.781 | 678.4 | 685.8 |
| 35 | 685.4 | 1490.3 | 1.788 | 680.5 | 689.2 |
| 60 | 688.7 | 1497.1 | 1.797 | 683.0 | 692.9 |
| 85 | 692.2 | 1504.5 | 1.805 | 685.8 | 696.9 |

The supply table is at 27 C and the temperature table at 1.2 V. The ss and ff columns use the process and passives of ss_cold (wcs) and ff_cold (bcs) at the stated supply and temperature. The ends of the range were run as well, 1.08 and 1.32 V at -40 and 85 C with each of the three processes. Over the whole range M1P's current stays within 671.0 to 702.4 uA and the power within 1.577 to 2.014 mW. The greatest power, 2.014 mW (1525.9 uA), falls at ff, 85 C and 1.32 V. It exceeds the 2.0 mW of the power row, which the specification states at typical process, 1.2 V and 27 C only, and tt at 85 C and 1.32 V draws 2.001 mW. A supply budget for the whole range must allow 2.02 mW.

![Bias current against supply](diff_bias_supply.png)

![Bias current against temperature](diff_bias_temperature.png)

## Area

| Part | Area | Source |
|---|---|---|
| `lna_core_diff`, drawn | 160.2 x 170.3 um = 27,282 um2 | `signoff run signoff/lna_core_diff.toml` |
| LGP and LGN, 10.65 nH each, planned | 8 turns, 240 um across; 83,900 um2 each with 25 um of clearance | `python3 -m sizing.inductors 10.65 10.65 2.2 23.2` |
| Ls, 2.2 nH from SP to SN, planned | 5 turns, 139 um across; 35,600 um2 | same |
| Ld, 23.2 nH from DP to DN, planned | 10 turns, 315 um across; 132,900 um2 | same |
| `output_match`, two, drawn | 39.56 x 20.06 um = 794 um2 each, 1,588 um2 in all | `signoff run signoff/output_match.toml` |
| Whole LNA without pads | about 0.365 mm2 | sum of the above |

The inductor sizes are planning estimates (model) from the modified Wheeler expression of "Simple Accurate Expressions for Planar Spiral Inductances" for octagonal spirals on TopMetal2, 8 um wide at the kit's 2.1 um spacing, with an open centre of at least 0.3 of the outer diameter. Each centre-tapped inductor is estimated as one spiral of its end-to-end inductance. A symmetric spiral with its centre tap needs a crossing on every turn, and its coupling follows from its drawing, so the planned area and the assumed k = 0.5 both wait for a drawn spiral. The inductors take 92% of the area. The pads, the routing between the blocks and any guard rings beyond the 25 um clearance are not included.

## Curves

All curves are extracted, from `make plots` (`python3 tools/plots.py --design sarwi_diff`), which runs the curve testbenches of `signoff/sarwi_diff.toml` through `signoff sim` at the five corners. The record of the run is `records/curves_diff.txt`, and the curves of the last run took 7 min 43 s, most of it the two-tone run.

![Sdd21 against frequency](diff_sdd21.png)

![Sdd11 against frequency](diff_sdd11.png)

![Sdd22 against frequency](diff_sdd22.png)

![K of the differential and the common mode against frequency](diff_stability.png)

![Noise figure against frequency](diff_nf.png)

The start-up plot shows the supply, then the reference, at tt and ss_cold: node A peaks at 1.31 and 1.51 V and then settles as the clamp hands the reference over to the mirror, while GP follows through its choke into the 100 pF of the testbench. GN and M1N follow GP and M1P.

![Start-up transient](diff_startup.png)

## Model

`model/lna_diff.va` is a behavioural model of the whole amplifier for OpenVAF, with the ports of the `lna_diff` subcircuit (RFINP, RFINN, RFOUTP, RFOUTN, VDD, VSS, IREF). Each half has sarwi's equations with its own parameters (suffix _p and _n): the pads, Lg with its loss, the core's input as rg in series with cgs, a transconductance g1 with square and cubic terms through one pole fp, cgd, the drain's gout and cout, the output match, and white noise sources. Ls and Ld enter as two coupled halves each, l and k from the centre-tapped inductors, with a return inductance from Ls's tap to VSS, so the differential and common modes come out of the same equations. The VDD bank is shared, and the IREF pin is a resistor that draws the reference current at its DC voltage, so the model drops into a deck in place of `lna_diff`. With k = 0 each half is exactly sarwi's model, and with k = 0.5 the differential and common modes are sarwi's model with Ls and Ld times 1.5 and 0.5 (`tests/test_model_diff.py`).

The model testbench (`python3 -m model.bench_diff`, the command testbench `model` of `signoff/sarwi_diff.toml`) fits every parameter at the corner from block runs, never from the Sdd21 that it is compared with:

- the top level's passives at 2.44 GHz: each Lg and pad, Ls and Ld as two-ports with the tap grounded (l, loss and k), the tap's return, and each output match as a two-port;
- the extracted `lna_core_diff` at its bias, Ls in place and the drains AC-shorted, driven in anti-phase at the gates and then at the drains; each half's source impedance is its own half of Ls plus the mutual term weighted by the other half's source current, so unequal halves keep their own parameters;
- .noise into each drain short with the gates shorted (gnd), DC sweeps against the gates (g2) and the drains (vknee);
- a two-tone transient of the core alone, tones in anti-phase through each half's gate network as in the LNA and the drains held, for g3 of each half (as for sarwi, but the second-order products are common-mode and see l (1 - k) at the tap).

It then simulates the model and the transistors in one deck of eight ports, and the noise figure of both.

| Figure at tt | Model | Transistors, extracted |
|---|---|---|
| Sdd21 at 2.44 GHz | 13.22 dB | 13.34 dB |
| Sdd11, worst in band | -22.5 dB | -22.3 dB |
| Scc21 at 2.44 GHz | -4.70 dB | -5.26 dB |
| Balance, Sdd21 over Scd21, no mismatch | 72.4 dB | 73.8 dB |
| NF at 2.44 GHz | 2.76 dB | 2.51 dB |
| IIP3, -35 dBm a tone | -5.83 dBm | -6.65 dBm |
| Input P1dB | -12.5 dBm | -13.6 dBm |

All figures are with both cells extracted, from the model testbench of the sign-off at tt and from `make linearity`. The Sdd21 error of 0.120 dB is the locked model_agreement row (sign-off, tt). The IIP3 error of +0.81 dB meets the goal of 1 dB (`make linearity`, `records/linearity_diff.txt`). The transistors' P1dB in this table is taken against the model's small-signal gain from the same five tone runs, where `make compression_diff` gives -13.8 dBm against the transistors' own -35 dBm gain. The model's NF is 0.20 to 0.32 dB high over the five corners, as sarwi's is, because the drain noise is fitted with the gates shorted and its correlation with the gate noise is left out. The model's gain agrees with the transistors' within 0.41 dB from -30 to -10 dBm a tone. Without mismatch the balance of both comes from the drawn core's small asymmetry, which the model carries in its fitted halves.

`make model_record` runs the model testbench and the transistors' noise and two-tone testbenches at the five corners (`records/model_sarwi_diff.txt`, model against extracted):

| Corner | Sdd21 (dB) | Sdd11 in band (dB) | Scc21 (dB) | NF (dB) | IIP3 (dBm) |
|---|---|---|---|---|---|
| tt | 13.22 / 13.34 / -0.12 | -22.54 / -22.31 / -0.23 | -4.70 / -5.26 / 0.56 | 2.76 / 2.51 / 0.25 | -5.83 / -6.65 / 0.81 |
| ss_cold | 13.43 / 13.49 / -0.06 | -16.60 / -16.46 / -0.14 | -3.03 / -3.55 / 0.52 | 2.24 / 1.95 / 0.29 | -5.35 / -3.27 / -2.07 |
| ss_hot | 12.16 / 12.18 / -0.03 | -22.10 / -21.06 / -1.04 | -4.48 / -4.99 / 0.51 | 3.25 / 2.93 / 0.32 | -5.24 / -5.54 / 0.30 |
| ss_hot_bcs | 12.68 / 12.83 / -0.15 | -16.84 / -16.30 / -0.54 | -6.35 / -6.91 / 0.56 | 3.23 / 3.00 / 0.23 | -5.10 / -5.58 / 0.48 |
| ff_cold | 13.52 / 13.68 / -0.15 | -22.09 / -22.73 / 0.64 | -5.03 / -5.66 / 0.63 | 2.22 / 2.02 / 0.20 | -6.13 / -6.31 / 0.18 |

Each cell is model / transistors / model less transistors. Sdd21 agrees within 0.15 dB at every corner and Sdd11 in band within 1.04 dB (ss_hot). The model's IIP3, fitted at each corner, stays within 0.81 dB of the transistors' except at ss_cold, where the transistors' IM3 falls (IIP3 -3.27 dBm) and the model is 2.07 dB pessimistic. The goal of 1 dB is set at tt only.

![Linearity of the model](linearity_diff.png)

A planted circuit slip shows in the model as well as in the rows: `tests/faults/lgn_typo.patch` types the N half's gate inductor as 16.05 nH in place of 10.65 nH, which tunes that half's input match about 17% low. The balance row fails (27.1 dB at tt without mismatch against the 30 dB limit, sp testbench on a patched copy before the match was drawn; the sign-off's fault check, with both cells extracted, sees 26.8 dB in the worst of 20 samples), and the model, which fits each Lg from the top level, follows it: its balance falls from 72.4 to 26.6 dB against the transistors' 27.1 dB, and its Sdd11 in band from -22.5 to -9.1 dB against -9.1 dB (model testbench at tt on a copy with the patch, before the match was drawn). Sdd21 still agrees within 0.08 dB.


## Wire resistance

The sign-off extracts the core with capacitance only. `make wire_resistance VERSION=sarwi_diff` reruns sp and noise at the five corners with the core extracted with wire resistance as well (1025 resistors), beside the sign-off's own extraction (`records/wire_resistance_sarwi_diff.txt`). The rc figures are tagged extracted with resistance, and the c figures are the sign-off's (extracted).

| Corner | Sdd21 c / rc (dB) | Sdd11 in band c / rc (dB) | Sdd22 c / rc (dB) | NF c / rc (dB) |
|---|---|---|---|---|
| tt | 13.33 / 12.76 | -22.3 / -21.0 | -21.6 / -18.0 | 2.51 / 2.80 |
| ss_cold | 13.49 / 13.17 | -16.5 / -19.1 | -10.0 / -12.7 | 1.95 / 2.18 |
| ss_hot | 12.18 / 12.01 | -21.1 / -24.8 | -10.0 / -12.9 | 2.93 / 3.20 |
| ss_hot_bcs | 12.83 / 11.97 | -16.3 / -13.7 | -13.2 / -9.0 | 3.00 / 3.34 |
| ff_cold | 13.68 / 12.66 | -22.7 / -18.9 | -10.1 / -7.7 | 2.02 / 2.32 |

Wire resistance costs 0.17 to 1.02 dB of Sdd21 and 0.23 to 0.34 dB of NF, and the worst balance of 20 samples at tt falls from 55.3 to 48.2 dB. Every row keeps its margin. The losses are about twice sarwi's, because each half's groups are joined through 0.34 um lanes in the middle column of the cross-quad.

## Layout

![lna_core_diff layout](lna_core_diff_layout.png)

![lna_core_diff RF block](lna_core_diff_rf.png)

![output_match layout](output_match_layout.png)

The core is drawn in Magic by `layout/lna_core_diff.tcl` as a cross-quad on its vertical axis, so the two halves share one centroid. Its DRC in the kit's KLayout deck and its LVS are clean (`signoff run signoff/lna_core_diff.toml`), and the README describes the drawing. Each half's output match is sarwi's drawn `output_match`, whose DRC and LVS are clean as well (`signoff run signoff/output_match.toml`). Against the match's schematic, the two extracted matches move Sdd21 by at most 0.10 dB, Sdd11 in band by at most 0.18 dB, NF and IIP3 by at most 0.03 dB and Sdd22 at 2.44 GHz by up to 1.3 dB either way with the corner (`make match_record`, `records/match_sarwi_diff.txt`, extracted against the match's schematic).

## What was not run

- No IIP2. The differential LNA of "MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz CS-LNAs" measured 61 dBm. A two-tone transient with its 2.5 MHz spacing needs a DFT window of at least 400 ns, about 200,000 steps at the 2 ps that the two-tone testbench takes, and the 60 ns two-tone run already takes 400 to 450 s at one corner. IIP2 also depends on the mismatch, so it would need the 20 samples as well.
- No EM simulation of the inductors. LGP, LGN, Ls and Ld are lumped with Q = 10 at 2.44 GHz and are not drawn, so their capacitance, self-resonance, the coupling of the centre-tapped spirals and any coupling between the spirals are not included.
- No package, bond wires, ESD protection or pad layout. The pads are 150 fF capacitors.
- No real balun. The noise testbench splits its source with two ideal controlled sources, and the other testbenches drive the two inputs from ideal anti-phase sources. A balun's loss, imbalance and common-mode output were not simulated; the conversions above give their effect.
- No mixer load other than 50 ohm a side.
- No periodic steady-state or periodic noise analysis, which ngspice does not have. NF comes from .noise at the operating point, and linearity from transient runs.
- No silicon.
- The routing between the core, the output matches, the inductors and the pads is not drawn, and enters only as the wire loads of the top level.
- Sdd22 and Scc21 have no row and are not held at any value.
- Mismatch was run at tt only, 20 samples on the extraction. The supply feed and the coupling of the inductors were not swept over mismatch.
- Only the 103 uA reference was simulated.
- Device voltages under a large input were run for M2P and M2N alone, at the five corners without mismatch (`make stress_record`). M1P, M1N and the bias devices were not checked. Each run lasts 35 ns from the operating point, so a shift of the gate bias rectified through the chokes is not included.
- The Verilog-A model was compared with the transistors at the five corners without mismatch, and its linearity at tt only.
