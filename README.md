# sarwi

sarwi is a 2.44 GHz low-noise amplifier for a low-energy 2.4 GHz ISM receiver on IHP SG13G2. It is an inductively degenerated cascode of sg13_lv_nmos devices. The input device M1 runs in moderate inversion (gm/ID about 16 V^-1 at 0.70 mA), and a MIM capacitor C_ext from gate to source sets the input Q, so the source inductor stays small at low current. The whole amplifier, bias included, draws 0.98 mW from 1.2 V. It contains no logic, so there is no logic bench or digital flow.

```
   VDD ---+--------------------+------------------+------------+
          |                    |                  |            |
  IREF -- A ---RSHIFT--- GB    Mp1 -> Mp2          Ld (Q 10)    bank 34 pF
 (105 uA) | MCL clamp    |     |       |           |            (30 pF via RDAMP)
          | MR (7 x M2)  |     Mn/Mnc  MC          D ---||---+--- RFOUT --- 50 ohm
          | MB (5 x M1)  MS    (copy)  RSTACK      |   CD1   |
          |              |             MT (triode) M2        RCD2
          |              Rchoke 20 k   = VC --RC-- |         CD2
  RFIN -- Lg ---------- G ---- M1 ---------------- X (cascode node)
  pad               |  C_ext  |
                    +---||----S --- Ls --- VSS
```

## Design

The reference enters node A and flows through MR (seven fingers of M2's size) into MB (five fingers identical to M1's), so M1 carries seven times MB's 100 uA. MB's gate GB sits below node A by the drop of RSHIFT, which carries the 5 uA of the small diode MS. That drop of 85 to 220 mV gives MR its headroom at the fast, hot, low-supply crossing, where VGS of MB alone cannot hold two saturated devices. GB biases M1's gate through the 20 kohm rhigh choke.

The cascode bias VC comes from a stack fed with 8 uA by a PMOS copy of the reference (Mn, Mnc, Mp1, Mp2). MC, a narrow M2-type diode, sits over RSTACK and MT, a wide replica of M1 in deep triode at GB. VC therefore follows VGS of M2 plus VDSAT of M1 over process and temperature, and every device keeps at least 62 mV of VDS above VDSAT at the five corners and the seven crossings on the extracted core. A PMOS clamp MCL, with its gate on VC, sinks the reference until the bias loop runs, so no order of power-up lifts node A past 1.29 V. The start-up device MSU, gated by node A, pulls the stack up at power-on and carries under 10 pA once the bias has settled.

The core's 34 pF VDD bank is Ld's RF ground. Of it, 30 pF sits behind RDAMP (about 3 ohm), which damps its resonance with the supply feed. An 11 ohm rsil in series with CD2 loads both ports near 10 GHz, where the extracted core, with its low gate resistance, would otherwise leave K under 1.

## Results

Figures from `signoff run signoff/sarwi.toml`, in which every row simulates both leaf cells, the core and the output match, as extracted from their layouts (tagged extracted), worst over the five corners unless stated. Only the three inductors, the pads and the wire loads between the cells and the pads remain models. The schematic column is the same bench with `--schematic`, where the core is one ng=35 M1 with the RF model's 40 ohm gate offset and the match is its schematic (records, before the match was drawn). The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs), ss_hot_bcs (1.08 V, 85 C, bcs) and ff_cold (1.32 V, -40 C, bcs). Mismatch rows take 20 fixed-seed samples at tt.

| Figure | Limit | tt, extracted | Worst, extracted | Where | tt, schematic |
|---|---|---|---|---|---|
| S21 at 2.44 GHz | at least 9 dB | 12.38 dB | 11.46 dB | ss_hot | 10.43 dB |
| NF at 2.44 GHz | at most 5.0 dB (stretch 4.0 dB at tt) | 2.52 dB | 3.02 dB | ss_hot_bcs | 3.60 dB |
| S11, 2.400 to 2.4835 GHz | at most -9 dB | -24.2 dB | -15.4 dB | ss_hot_bcs | -16.9 dB |
| IIP3, two tones at -35 dBm a tone | at least -18 dBm | -9.13 dBm | -9.13 dBm | tt | |
| Supply tone at the load, 1 to 100 MHz | at least 30 dB below 10 mV | 40.8 dB | 40.0 dB | ss_hot | |
| Rollett K, 0.1 to 10 GHz | above 1 | 6.48 | 5.89 | ff_cold | 6.35 |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.995 | 0.996 | ss_cold | 0.995 |
| Gain of a -35 dBm tone (transient) | at least 9 dB | 12.39 dB | 11.47 dB | ss_hot | |
| Total power | at most 2.0 mW (stretch 1.0 mW) | 0.983 mW | | tt only | |
| Bias settling after power-up | at most 30 us | 12.4 us | 18.7 us | ss_cold | |
| Node A's peak in power-up, four orders (project rows) | at most 1.65 V | 1.10 V | 1.29 V | ss_cold | |
| S21, NF and S11 over mismatch | as above | | 11.77 dB, 2.63 dB, -22.8 dB | tt | |
| Model against transistors, S21 (model) | within 1 dB | 0.076 dB | | tt only | |

Only a last line of SIGNOFF PASS is signed off. Both stretch rows are met with both cells extracted. Against the match's schematic, the extracted match moves S21 by at most 0.09 dB, NF and IIP3 by at most 0.03 dB, and S22 at 2.44 GHz by up to 1.3 dB either way with the corner, its worst improving from -9.35 to -10.10 dB, so the match was not re-centred (`make match_record`, `records/match_sarwi.txt`, both cells extracted against the core extracted and the match schematic). Before the match was drawn, `make crossings` ran the same rows at seven crossings of process, supply, temperature and passives on the extraction, and all of them held (least S21 11.36 dB, greatest NF 3.01 dB, greatest S11 in band -16.4 dB). The datasheet `doc/datasheet.md` gives every row with its min, typical and max, the bias current against supply and temperature, the area, the curves, the model and the sizing, and what was not run. The design review in `doc/design_review.rst` keeps the records behind each finding, and `doc/failures.md` the failures met on the way.

Three planted faults, each a patch in `tests/faults/` that signoff applies to a copy, are caught in sarwi's sign-off. The shunt branch of the output match wired to D, in its schematic and its layout alike, fails S21 (2.03 dB at ss_hot). Lg typed as 13.05 nH in place of 10.35 nH fails S11 in band (-6.7 dB at ss_cold), and moves the model's S11 in band from -23.9 to -7.7 dB at tt. A substrate tap drawn without its contact fails the own LU.b script.

## Layout

The core `lna_core` is drawn in Magic by `layout/lna_core.tcl`, with its sizes and placements in tables at the top of the script and the drawing procedures in `layout/shapes.tcl`. `make layout` runs Magic in batch, and `layout/rhigh_layers.py` then adds the rhigh layers that Magic leaves out of the GDS (EXTBlock, nSD and pSD over each rhigh; the output match's rsil keeps the layers Magic writes). `make plot` redraws the pictures of the drawn cells.

![lna_core layout](doc/lna_core_layout.png)

M1 lies under M2 in three columns. The outer columns hold the halves of M1 and M2 (17 and 18 fingers), and the middle one holds the five fingers of MB under the seven of MR, each on its own active area, so no diffusion is shared with M1. Every island has a dummy at each end whose gate, source and drain are on the net of the island's end strip, since LVS drops a dummy only when all three share one net. G, S and D leave on the south edge, with C_ext under M1. The bias devices, the PMOS copy with the clamp in its NWell and the rhigh resistors stand east of the RF devices, under three 30 um MIM capacitors. The supply bank fills the north of the core as three rows of three 50 um MIMs on one VSS plate, with RDAMP under CBANK.

| Figure | Value | Run |
|---|---|---|
| Core size | 160.2 x 194.1 um (31095 um2), of which about 25300 um2 is MIM | `signoff run signoff/lna_core.toml` |
| DRC in the kit's KLayout deck | 0 errors | same |
| LVS | matched, 25 devices and 6 ports | same |
| Wiring capacitance, extracted | 743 fF | same |
| S21 at 2.44 GHz, the core extracted around the match's schematic, over the five corners | 11.52 dB (ss_hot) to 12.60 dB (ss_cold) | same |
| LU.b and wide-metal spaces, own script | 0 violations | `make rules` |

The bank is three quarters of the core's area. It cannot shrink much, because a supply feed as short as 0.3 nH needs about 26 pF to keep the resonance well under the band. The three inductors, about 10 nH each and outside the core, are larger still.

### Output match

`output_match` is drawn by `layout/output_match.tcl` with the same drawing procedures, its three devices in a table at the top of the script: CD1 to the west, RCD2 in the middle and CD2 to the east, inside one substrate tie ring on VSS. CD1's bottom plate (Metal5) is RFOUT, the low-impedance side, so its capacitance to the substrate loads the output instead of detuning the tank at D. CD2's bottom plate is VSS. D enters on TopMetal1 at the west edge, RFOUT leaves on Metal5 at the south edge and VSS on Metal5 at the east edge. The one cell serves sarwi and both halves of sarwi_diff.

![output_match layout](doc/output_match_layout.png)

| Figure | Value | Run |
|---|---|---|
| Cell size | 39.56 x 20.06 um (794 um2) | `signoff run signoff/output_match.toml` |
| DRC in the kit's KLayout deck | 0 errors | same |
| LVS | matched, 3 devices and 3 ports | same |
| Wiring capacitance, extracted | 13.1 fF | same |
| S21 of sarwi at 2.44 GHz around the extracted match, with the core as its schematic, over the five corners | 9.66 dB (ss_hot_bcs) to 11.05 dB (ss_cold), 10.46 dB at tt | same |
| LU.b and wide-metal spaces, own script | 0 violations | `make rules` |

The match's own configuration judges the match alone, so its row runs sarwi's sp bench with the core as its schematic, one ng=35 M1 with the RF model's gate offset (10.46 dB at tt, against 12.38 dB with the core extracted as well). A slip in its layout, RCD2's TopVia1 to CD2's top plate left out, leaves CD2 floating and is caught by LVS (`tests/faults/shunt_without_topvia.patch`).

## Ports

| Port | Direction | DC level | Notes |
|---|---|---|---|
| RFIN | in | V(G), 0.40 to 0.59 V, through Lg | 50 ohm source through an external 100 pF blocking capacitor. Largest input -20 dBm at 2.44 GHz, where M2's gate to drain peaks at 1.30 V (ff_cold, extracted, `make stress_record`). A -10 dBm input drives it past the 1.65 V rating at ff_cold. |
| RFOUT | out | none (CD1) | 50 ohm load |
| VDD | supply | 1.08 to 1.32 V | tested through 0.5 ohm and a feed of 0.3 to 2 nH |
| VSS | ground | 0 V | also the substrate |
| IREF | in | node A, 0.50 to 0.77 V over the corners and crossings | 105 uA sourced from VDD, with no trim; other currents were not characterised |

The supply and the reference may come up in any order. The start-up bench runs the supply before the reference, the reference 20 us before the supply, both ramping together over 100 us, and a supply dip to 0.9 V and back. In every case the bias settles within 19 us of the last ramp, and node A stays at or under 1.29 V, below the 1.65 V gate rating of the thin oxide (SG13G2 Process Specification, Section 2.1).

## sarwi_diff

sarwi_diff is the differential version of sarwi, the LNA of a direct-conversion receiver whose mixer is differential. It mirrors sarwi's half circuit about a virtual ground: each half has sarwi's M1, M2, C_ext and output match, Ls and Ld are each one centre-tapped inductor, and one bias serves both halves. The core lna_core_diff is drawn, and every row is signed off on its extraction. Its schematic has M1P, M1N, M2P, M2N, MB and MR as repeated single fingers at pre_layout=0, the form in which signoff simulates the extracted devices. Its datasheet for a user who drops it in front of a differential mixer is `doc/datasheet_diff.md`, and its Verilog-A model `model/lna_diff.va` can stand in for its transistors.

```
                              VDD (18.8 pF bank)
                                | centre tap
                 LDP 7.73 nH ---+--- LDN 7.73 nH         k = 0.5
                   |                      |
  RFOUTP --CD1--- DP                      DN ---CD1-- RFOUTN    output_match each side
                  M2P ----- CASC ------- M2N
                   |                      |
                  XP                      XN
  RFINP --LGP--- GP M1P                M1N GN ---LGN-- RFINN    10.65 nH each
                 C_EXTP                C_EXTN
                  SP                      SN
                 LSP 0.733 nH ---+--- LSN 0.733 nH       k = 0.5
                                 | centre tap
                                VSS
  IREF 103 uA -> one mirror, GB --RCHOKEP-- GP and GB --RCHOKEN-- GN; one cascode bias VC
```

### Design

- Each half of Ls and Ld is sarwi's inductor over 1.5, so with a coupling of 0.5 the differential-mode half sees sarwi's 1.1 nH and 11.6 nH at Q = 10. The common mode sees a third of each at a Q of 3.3, and the amplifier attenuates it (Scc21 -5.2 dB at tt).
- The gate inductors are 10.65 nH, 0.3 nH more than sarwi's, which balances the match between ss_cold and ss_hot_bcs on the differential schematic. The match centre sits at 2.43 GHz at tt.
- The reference of 103 uA enters sarwi's mirror. MB's five fingers carry 98 uA and each half 0.686 mA, so the whole amplifier draws 1.786 mW at tt, under the 1.8 mW stretch. The level shift, the cascode bias, the clamp and the start-up device are sarwi's.
- The differential currents cancel at Ld's centre tap, so the VDD bank serves only the common mode and the supply. It is 18.8 pF (CBANK and four MIMs behind a five-strip RDAMP of about 5 ohm), about half of sarwi's, and keeps the common-mode gain at or under -0.8 dB for supply feeds from 0.3 to 2 nH.
- The balance is set by the match more than by the devices. With a matched input the gain of an inductively degenerated stage follows Ls and Ct, so 2% of current mismatch between the halves leaves the worst balance of 20 samples at 55 dB.

### Results

Figures from `signoff run signoff/sarwi_diff.toml`, in which every row simulates the core and both copies of the output match as extracted from their layouts (tagged extracted), worst over the five corners of sarwi. The run ends SIGNOFF PASS. Mismatch rows take 20 fixed-seed samples at tt. Ports are 50 ohm a side, 100 ohm differential. The schematic column is an earlier sign-off, on the schematic as it stood before the core's layout with 19 estimated wire loads in the core and the match as its schematic. `make forms_diff` reruns Sdd21, NF, Sdd11 and the balance in both forms side by side at the five corners (`records/forms_sarwi_diff.txt`).

| Figure | Limit | tt, extracted | Worst, extracted | Where | tt, schematic |
|---|---|---|---|---|---|
| Sdd21 at 2.44 GHz | at least 9 dB | 13.33 dB | 12.18 dB | ss_hot | 13.41 dB |
| NF at 2.44 GHz, 100 ohm source | at most 5.0 dB (stretch 4.0 dB at tt) | 2.51 dB | 3.00 dB | ss_hot_bcs | 2.47 dB |
| Sdd11, 2.400 to 2.4835 GHz | at most -9 dB | -22.3 dB | -16.3 dB | ss_hot_bcs | -22.2 dB |
| IIP3, two differential tones at -35 dBm a tone | at least -18 dBm | -6.65 dBm | -6.65 dBm | tt | -6.52 dBm |
| Sdd12 at 2.44 GHz | at most -30 dB | -35.7 dB | -35.3 dB | ss_hot_bcs | -36.5 dB |
| Supply tone at either output, 1 to 100 MHz | at least 30 dB below 10 mV | 40.9 dB | 40.1 dB | ss_hot | 40.9 dB |
| Rollett K, differential mode, 0.1 to 10 GHz | above 1 | 6.28 | 5.81 | ff_cold | 6.64 |
| \|Delta\|, differential mode | below 1 | 0.995 | 0.996 | ss_cold | 0.995 |
| Rollett K, common mode | above 1 | 20.3 | 17.1 | ff_cold | 21.9 |
| \|Delta\|, common mode | below 1 | 0.995 | 0.997 | ss_cold | 0.995 |
| Gain of a -35 dBm tone (transient) | at least 9 dB | 13.34 dB | 12.18 dB | ss_hot | 13.42 dB |
| Total power | at most 2.0 mW (stretch 1.8 mW) | 1.786 mW | | tt only | 1.786 mW |
| Bias settling after power-up | at most 30 us | 13.1 us | 19.6 us | ss_cold | 13.1 us |
| Node A's peak in power-up, four orders (project rows) | at most 1.65 V | 1.31 V | 1.51 V | ss_cold | 1.31 V |
| Balance Sdd21 over Scd21 over mismatch | at least 30 dB | 73.8 dB without mismatch | 55.3 dB | tt, sample 18 | 55.1 dB |
| Sdd21, NF and Sdd11 over mismatch | as above | | 13.03 dB, 2.56 dB, -20.9 dB | tt | 12.90 dB, 2.55 dB, -21.3 dB |
| Model against transistors, Sdd21 (model) | within 1 dB | 0.120 dB | | tt only | |

Both stretch rows are met with every cell extracted. Sdd22 is not a row. At 2.44 GHz it reaches -10.0 dB at ss_hot and ss_cold and -10.1 dB at ff_cold, as sarwi's S22 does. The extracted match moves Sdd21 by at most 0.10 dB, NF and IIP3 by at most 0.03 dB, and Sdd22 by up to 1.3 dB either way with the corner, its worst improving from -9.25 to -9.96 dB, so neither match was re-centred (`make match_record`, `records/match_sarwi_diff.txt`). The input match centre sits at 2.425 GHz at tt on the extraction against 2.430 GHz on the schematic, and Sdd11 in band is -16.5 dB at ss_cold and -16.3 dB at ss_hot_bcs, so the gate inductors were left at 10.65 nH, which keep the two extreme corners balanced. Without mismatch the extracted amplifier still converts 73.8 dB under Sdd21 into the common mode, which is the asymmetry that the drawing leaves (see Layout below). The planted slip of the N half's gate inductor landing on GP cancels Sdd21 at every corner and is caught by the sdd21 row. A second slip types that inductor as 16.05 nH in place of 10.65 nH (`tests/faults/lgn_typo.patch`). It detunes the N half's input match, and the balance row catches it (26.8 dB in the worst of 20 samples at tt). Without mismatch and with the match as its schematic, the differential model followed the slip, with its balance at 26.6 dB and its Sdd11 in band at -9.1 dB against the transistors' 27.1 and -9.1 dB.

The sign-off extracts the core with capacitance only. `make wire_resistance VERSION=sarwi_diff` reruns sp and noise with wire resistance extracted as well (`records/wire_resistance_sarwi_diff.txt`, tagged extracted with resistance beside the sign-off's extraction):

| Corner | Sdd21 c / rc (dB) | Sdd11 in band c / rc (dB) | Sdd22 c / rc (dB) | NF c / rc (dB) |
|---|---|---|---|---|
| tt | 13.33 / 12.76 | -22.3 / -21.0 | -21.6 / -18.0 | 2.51 / 2.80 |
| ss_cold | 13.49 / 13.17 | -16.5 / -19.1 | -10.0 / -12.7 | 1.95 / 2.18 |
| ss_hot | 12.18 / 12.01 | -21.1 / -24.8 | -10.0 / -12.9 | 2.93 / 3.20 |
| ss_hot_bcs | 12.83 / 11.97 | -16.3 / -13.7 | -13.2 / -9.0 | 3.00 / 3.34 |
| ff_cold | 13.68 / 12.66 | -22.7 / -18.9 | -10.1 / -7.7 | 2.02 / 2.32 |

The worst balance of 20 samples at tt is 55.3 dB with capacitance only and 48.2 dB with wire resistance. Every row keeps its margin. The losses are about twice sarwi's, because each half's groups are joined through 0.34 um lanes in the middle column. The first drawing lost twice as much again, until its source, gate and drain lines outside the lanes were widened (design review D21).

### Layout

lna_core_diff is drawn in Magic by `layout/lna_core_diff.tcl`, which shares its drawing procedures (bias row, PMOS copy, resistors, C_ext, MIM row, channel and bank) with lna_core's script in `layout/core.tcl`. Both of its output matches are sarwi's drawn `output_match`. `make plot` redraws both pictures below.

![lna_core_diff layout](doc/lna_core_diff_layout.png)

![lna_core_diff RF block](doc/lna_core_diff_rf.png)

The RF block is a cross-quad on the vertical axis of the core. Each of M1P, M1N, M2P and M2N is split into a group of 17 fingers and one of 18. Rows A (M2) and B (M1) hold the 17-finger groups, P west and N east, and rows C (M1) and D (M2) the 18-finger groups, N west and P east, so the two halves share one centroid and mirroring the block about the axis exchanges P and N. Every group has a dummy at each end. G, S, X and D of a half leave its lower groups toward the axis, rise on Metal3 in the middle column at 0.65, 1.35, 2.05 and 2.75 um from the axis, and cross to the upper groups on the other side, P on Metal2 and N on Metal4. That layer is the only difference between the halves. CASC joins bridges south and north of the block on the axis. C_EXTP and C_EXTN sit under their lower groups with the G and S pins on the south edge, DP and DN leave straight down their lanes, and the chokes stand beside the block. MB under MR is centred on the axis above the block, CCASC over them, CREF over the bias row to the west and CVC over the PMOS copy and the resistors to the east. The bank takes two rows of 50 um MIMs.

| Figure | Value | Run |
|---|---|---|
| Core size | 160.2 x 170.3 um (27282 um2), 0.44 of twice lna_core's 31095 um2 | `signoff run signoff/lna_core_diff.toml` |
| DRC in the kit's KLayout deck | 0 errors | same |
| LVS | matched | same |
| Sdd21 at 2.44 GHz, the core extracted around the match's schematic, over the five corners | 12.26 dB (ss_hot) to 13.57 dB (ss_cold) | same |
| Wiring capacitance of the halves, extracted (P and N) | G 21.51 and 21.45 fF, S 41.05 and 40.95 fF, X 47.62 and 47.40 fF, D 26.02 and 25.76 fF | netlist of the same run, every wire capacitor on the net summed |
| LU.b and wide-metal spaces, own script | 0 violations | `make rules` |

A planted slip in the layout, the X lines of each half typed onto the lane of S, shorts each cascode node to its source and is caught by LVS (`tests/faults/x_on_s_lane.patch`).

Records outside CI, each a make target whose output is committed under `records/`:

| Target | Record |
|---|---|
| `make balance_forms` | worst balance of 20 and 100 samples on the schematic before the layout, one instance a device (48.9 and 46.9 dB) against repeated fingers (55.1 and 52.2 dB) |
| `make power_samples` | power over 100 samples at tt on the schematic before the layout: 1.790 mW mean, sigma 0.078 mW, 54 of 100 under 1.8 mW |
| `make forms` | sarwi's own core in the repeated-finger form against its extraction: S21 within 0.21 dB, NF within 0.05 dB |
| `make feed_sweep_diff` | supply feed from 0.3 to 2 nH: the differential mode does not move, Scc21 moves by 2.9 dB |
| `make coupling_sweep` | k of Ls and Ld from 0.3 to 0.7, Ls's centre-tap return from 0 to 1 nH: Sdd21 at least 9.81 dB (k = 0.3, ss_hot_bcs) |
| `make forms_diff` | the schematic with its estimated wire loads against the extraction at the five corners: Sdd21 within 0.28 dB, NF within 0.05 dB, worst balance of 20 samples 53.1 to 55.0 dB extracted |
| `make crossings_diff` | every row held on the extraction at sarwi's seven crossings, least operating margin 60 mV (MB, ff, 85 C, 1.08 V, bcs) |

`python3 -m sizing.differential` prints the sizing calculation of both half circuits (model).

### Ports

| Port | Direction | DC level | Notes |
|---|---|---|---|
| RFINP, RFINN | in | V(GP), V(GN), 0.40 to 0.59 V, through the gate inductors | 100 ohm differential source, 50 ohm each side through an external 100 pF blocking capacitor. Largest input -20 dBm at 2.44 GHz, differential available power from 100 ohm, where the gate to drain of M2P and M2N peaks at 1.14 V (ff_cold, extracted, `make stress_record`). A -10 dBm input drives it past the 1.65 V rating at ff_cold. |
| RFOUTP, RFOUTN | out | none (CD1) | 100 ohm differential load, 50 ohm each side; in the receiver CD1 becomes the mixer's coupling capacitor |
| VDD | supply | 1.08 to 1.32 V | tested through 0.5 ohm and a feed of 0.3 to 2 nH |
| VSS | ground | 0 V | also the substrate and Ls's centre tap |
| IREF | in | node A, 0.49 to 0.77 V over the corners and crossings | 103 uA sourced from VDD for both halves, with no trim |

The supply and the reference may come up in any order, as for sarwi. Over the same four power-up orders the bias settles within 20 us of the last ramp, and node A stays at or under 1.52 V (supply first at ss_cold), below the 1.65 V gate rating of the thin oxide. Both chokes charge through the one level shift, so node A rises further than in sarwi (1.29 V).

## Set-up and use

On a fresh machine, from the project root:

```
bash tools/setup.sh && make typical   # main job: builds the netlists, the layout and the models, then prints signoff's verdict on every row of sarwi and sarwi_diff at tt
bash tools/setup.sh && make test      # tests: pytest, the layout rule script, then signoff run on each configuration
```

`make typical` calls `signoff sim` once for each amplifier, at tt with no mismatch samples, on every bench that a row of its configuration reads at tt, so a bench added to a configuration is run without any change to the Makefile. Both calls run at the same time and share `JOBS` simulations at once (default: the number of cores). `tools/typical.py` reads the row lines that signoff prints and lays them out in one table, sarwi first, with the row, its description, the value, the limit, the tag and the verdict. Every verdict is signoff's own. The tag is configured where signoff ran the netlists that the configuration names, here the extracted core and output match, and schematic where signoff's line says that a row was judged on a schematic, which no row of either amplifier now is. Under each amplifier the table lists the mismatch rows that the job leaves out, and the rows of `signoff/pending` with their reasons. A pending row whose bench does not exist yet is shown as open. signoff's raw output is kept in `build/typical/sarwi.log` and `build/typical/sarwi_diff.log`.

The job fails when a line of signoff's output cannot be parsed, when a row at tt has no line, when a bench fails, and when a binding row that is not pending is missed. `make typical JOBS=2` took 9 min 34 s of wall time and 17 min 50 s of CPU on 8 cores shared with other runs (load average 2.8 at the start and 2.6 at the end), with the netlists, the layout and the models already built. Every row at tt was met in that run. With two simulations at once each amplifier runs its benches one after another, so the time is about that of sarwi_diff's eight benches in a row. The job has not been timed with all 8 cores.

`make` builds everything that a configuration reads: the netlists, the layout, the compiled model and the gm/ID tables. `make test` ends with `signoff run` on every configuration in `signoff/` (`lna_core.toml`, `lna_core_diff.toml`, `output_match.toml`, `sarwi.toml` and `sarwi_diff.toml`, one after another) and prints `signoff/pending`. All five end SIGNOFF PASS. `signoff/pending` keeps the model goal that is not met: sarwi's model is 1.33 dB optimistic on IIP3 against a goal of 1 dB. The whole of `.ci/run` on a fresh clone with an empty HOME took 12 min 47 s of wall time, 74 min 9 s of user CPU and 1 min 39 s of system CPU on 8 cores in its last run, with 797 tests and all five configurations ending SIGNOFF PASS. The run before, with 780 tests, took 14 min 55 s (16 min 39 s on a busier machine). Before the match was drawn it took 15 min 11 s (90 min 32 s of CPU), and before the differential model 14 min 49 s. That is under the 25 minutes past which record-only runs would leave CI, so none was moved. The sign-off of sarwi_diff on its extraction took 8 min 37 s of wall time and 60 min 45 s of CPU alone on 8 cores. Its five two-tone runs take 400 to 450 s each, the tone and start-up runs 100 to 145 s, sp 8 to 12 s and noise 2 to 4 s (times of each run's folder, from the same run).

`make rules` measures two of the kit's layout rules again on the three drawn cells: LU.b (every part of an N+ area within 20 um of a substrate tie) and the spaces beside wide Metal1 to Metal5 and TopMetal2 lines. It prints a count per rule and fails on any violation or on a missing or unreadable GDS.

Records outside CI:
- `make records` reruns what the design review cites: operating margins at the five corners, the schematic against the extraction, 100 mismatch samples, the noise budget, the benches with the operating-point search disabled, the two-tone slope and -45 dBm runs, and the CPU time of each bench. Each bench is simulated once by `signoff sim`, and `tools/rerun.py` reruns its deck with the edits. It took about 40 minutes before the reruns shared their runs, and has not been timed since.
- `make crossings` runs the rows and the operating margins at seven crossings on the extraction (`records/crossings.toml`).
- `make feed_sweep` reruns sp, noise and supply at tt and ss_hot_bcs with the supply feed at 0.3, 0.5, 1 and 2 nH (`records/feed_sweep.txt`).
- sarwi_diff's records (`make balance_forms power_samples forms forms_diff feed_sweep_diff coupling_sweep crossings_diff`) are listed in its results.
- `make wire_resistance VERSION=sarwi` and `VERSION=sarwi_diff` rerun sp and noise with the core extracted with wire resistance as well, beside the sign-off's capacitance-only extraction (`records/wire_resistance_*.txt`).
- `make linearity` sweeps both Verilog-A models from -50 to -10 dBm a tone, checks their gain against the transistors at five levels and their IIP3 against the transistors' two-tone testbench (`records/linearity.txt` and `records/linearity_diff.txt`, about 15 minutes for each amplifier). sarwi's model is 1.33 dB optimistic on IIP3 and sarwi_diff's 0.81 dB, against a goal of 1 dB, with both cells extracted.
- `make match_record` runs sp, noise and the two-tone testbench of each amplifier at the five corners with the output match as its schematic and as extracted, the core extracted in both (`records/match_sarwi.txt`, `records/match_sarwi_diff.txt`, about 30 and 40 minutes of wall time at two simulations at once each, both amplifiers together on 8 shared cores).
- `make stress_record` reruns each amplifier's tone testbench at -20 and -10 dBm at the five corners, beside its own -35 dBm, and records the peak gate-to-drain and drain-to-source voltages of M2, M2P and M2N (`records/stress_sarwi.txt`, `records/stress_sarwi_diff.txt`, about 19 and 8 minutes at two simulations at once, extracted).
- `make model_record` runs both models' testbenches and the transistors' noise and two-tone testbenches at the five corners (`records/model_sarwi.txt`, `records/model_sarwi_diff.txt`).
- `make coupling_extracted` sweeps k of sarwi_diff's Ls and Ld on the extraction with the halves and with the differential inductance held, and `make compression_diff` reruns its tone testbench at five levels for the input P1dB. Both are in `doc/datasheet_diff.md`.
- `make plots` remakes both datasheets' curves from the extracted cores at the five corners, the layout pictures and the Pareto frontier (`records/curves.txt` and `records/curves_diff.txt`, about 5 and 8 minutes).
- `make search` runs the exhaustive sizing search, `make pareto` draws its NF-power frontier, and `make compare` sizes and simulates the twelve design points of Table I of "MOST Moderate-Weak Inversion Region as the Optimum Design Zone for CMOS 2.4-GHz CS-LNAs" (`records/compare.md`).
- `make tables` renews the committed gm/ID tables in `sizing/tables`, and `python3 -m sizing.lna --shipped` prints the calculation of the shipped sizes.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, and the gm/ID sweeps |
| OpenVAF | compiles the Verilog-A model (`make model`) |
| xschem | netlists the leaf cells |
| Magic | draws the cores and the output match (`make layout`); signoff also runs it for extraction |
| KLayout (Python module, `PYTHON_EXE`) | adds the rhigh layers to the GDS, draws the layout pictures and runs the own layout rule script; signoff runs the kit's DRC decks in it |
| Netgen | LVS, run by signoff |
| IHP SG13G2 PDK under `PDK_ROOT` | models and xschem symbols |
| Python 3 with numpy, scipy, pytest, matplotlib | sizing, bench post-processing, records, tests (installed by `tools/setup.sh` into a virtual environment under `build/`) |

`make test` prints `signoff/pending` at its end. A configuration with a row there ends SIGNOFF OPEN, which is not a sign-off.

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `lna_core`, `lna_core_diff` and `output_match` |
| `spice/` | top levels `lna` and `lna_diff`, the Q = 10 inductor models (plain and centre-tapped) and the RF pad |
| `bench/` | ngspice testbenches, the supply feed and power-up orders that every bench shares, and the post-processing; `bench/diff/` holds sarwi_diff's decks |
| `layout/` | the Magic scripts of both cores and the output match, their shared drawing procedures, the GDS step for rhigh and the picture script |
| `sizing/` | gm/ID tables (generated by `python3 -m sizing.tables`), the sizing calculation with its differential half circuits, the search, the frontier, the twelve-point comparison and the spiral estimates |
| `model/` | both Verilog-A models, their parameter fits from block runs, the closed-form IM3 of the model's core, the model testbenches and the linearity sweep |
| `tools/` | set-up, records, the rerun helper, the netlist forms, the margins tool and the layout rule script |
| `records/` | the crossings configurations, and the records of the make targets outside CI |
| `signoff/` | configurations, locked limits and the pending list |
| `tests/` | pytest tests, their own cases and the planted faults |
| `doc/` | the datasheets of sarwi (`datasheet.md`) and sarwi_diff (`datasheet_diff.md`) with their curves, the design review table, design failure notes and the layout pictures of the drawn cells |
