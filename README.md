# sarwi

sarwi is a 2.44 GHz low-noise amplifier for a low-energy 2.4 GHz ISM receiver on IHP SG13G2. It is an inductively degenerated cascode of sg13_lv_nmos devices. The input device M1 runs in moderate inversion (gm/ID about 16 V^-1 at 0.73 mA), and a MIM capacitor C_ext from gate to source sets the input Q, so the source inductor stays small at low current. The whole amplifier, bias included, draws 0.95 mW from 1.2 V.

```
   VDD ---+-------------------+----------------+
          |                   |                |
  IREF ---+ A                 Mp1 -> Mp2       Ld (Q 10)
  (20 uA) |  Mb, Mr (1:35)    |      |          |
          |  Rchoke 20 k      Mn/Mnc  Mc, Md    D ---||--+--- RFOUT --- 50 ohm
          |                   (copy)  stack      |   Cd1  |
          |                           RC ------ M2       Cd2
  RFIN -- Lg ---- G ---- M1 ------------------- X (cascode node)
  pad           |  C_ext  |
                +---||----S --- Ls --- VSS
```

The bias is a low-voltage cascode mirror: Mb and Mr are single-finger replicas of M1 and M2, so M1 carries about 35 times the reference current. A PMOS copy of the reference feeds a diode stack (Mc over the long-channel Md) that sets the cascode gate, so VDS of M1 equals VGS of Md at every corner. The start-up device Msu pulls the stack up at power-on and is off once the bias has settled.

## Results

Schematic figures from `signoff run signoff/sarwi.toml` (all rows, four corners and 20 mismatch samples), worst over the corners unless stated. The corners are tt (1.2 V, 27 C), ss_cold (1.08 V, -40 C, wcs passives), ss_hot (1.08 V, 85 C, wcs) and ff_cold (1.32 V, -40 C, bcs).

| Figure | Limit | tt | Worst | Where |
|---|---|---|---|---|
| S21 at 2.44 GHz | at least 9 dB | 12.35 dB | 11.62 dB | ss_hot |
| NF at 2.44 GHz | at most 5.0 dB | 3.63 dB | 4.03 dB | ss_hot |
| S11, 2.400 to 2.4835 GHz | at most -9 dB | -18.2 dB | -18.1 dB | ss_hot |
| IIP3 (two tones, -35 dBm a tone) | at least -18 dBm | -7.2 dBm | -7.2 dBm | tt |
| Supply tone at the load, 1 to 100 MHz | at least 30 dB below 10 mV | 41.0 dB | 40.2 dB | ss_hot |
| Rollett K, 0.1 to 10 GHz | above 1 | 4.26 | 4.07 | ff_cold |
| \|Delta\|, 0.1 to 10 GHz | below 1 | 0.995 | 0.996 | ss_cold |
| Gain of a -35 dBm tone (transient) | at least 9 dB | 12.36 dB | 11.62 dB | ss_hot |
| Total power | at most 2.0 mW (stretch 1.0 mW) | 0.950 mW | | tt only |
| S21 over 20 mismatch samples | at least 9 dB | | 11.68 dB | tt |
| NF over 20 mismatch samples | at most 5.0 dB | | 3.74 dB | tt |
| S11 over 20 mismatch samples | at most -9 dB | | -16.7 dB | tt |
| Bias settling after power-up | at most 30 us | 13.4 us | 18.6 us | ss_cold |
| Model against transistors, S21 | within 1 dB | not measured | | the model is not built |

Every figure in this table is schematic, from a run made before the core was drawn, with estimated wire loads in the core; the Verilog-A model does not exist yet. The NF stretch row (4.0 dB at tt) is met on the schematic only. Since the core has a layout, `signoff/sarwi.toml` simulates its extracted netlist in every row (see Layout). What is still open is listed in `signoff/pending`, which CI prints.

## Layout

The core `lna_core` is drawn in Magic by `layout/lna_core.tcl`, with its sizes and placements in tables at the top of the script and the drawing procedures in `layout/shapes.tcl`. `make layout` runs Magic in batch, and `layout/rhigh_layers.py` then adds the rhigh layers that Magic leaves out of the GDS (EXTBlock, nSD and pSD over each resistor). `make plot` redraws the picture below.

![lna_core layout](doc/lna_core_layout.png)

M1 lies under M2 in three columns. The outer columns hold the halves of M1 and M2 (17 and 18 fingers), and the middle one holds the five fingers of Mb under the seven of Mr, each on its own active area, so no diffusion is shared with M1. Every island has a dummy at each end whose gate, source and drain are on the net of the island's end strip, since LVS drops a dummy only when all three share one net. That puts Mb's west dummy on VSS and every other dummy on a signal net. The cascode node X crosses from M1 to M2 as straight Metal1 lines. G, S and D leave on the south edge, with C_ext under M1.

The bias row, the PMOS copy with the clamp Mcl in its NWell, and the rhigh resistors stand east of the RF devices, under the row of three 30 um MIM capacitors, and the bias nets run on Metal4 tracks beneath the same row. The decoupling bank fills the north of the core: CBANK and the eight copies of CDAMP in three rows of three 50 um MIMs, whose bottom plates form one VSS plate on Metal5, with the ten RDAMP resistors (one PCell stacked ten high) under CBANK. VDD reaches CBANK's top plate on a TopMetal1 stub at the west edge, where the VDD and VSS pins are.

| Figure | Value | Run |
|---|---|---|
| Core size | 160.2 x 194.1 um (31095 um2) | `signoff run signoff/lna_core.toml` |
| DRC in the kit's KLayout deck | 0 errors | same |
| LVS | matched, 25 devices and 6 ports | same |
| Wiring capacitance, extracted | 743 fF | same |
| S21 at 2.44 GHz, extracted, over the five corners | 11.42 dB (ss_hot) to 12.99 dB (ff_cold) | same |
| S21 at 2.44 GHz, extracted, tt | 12.50 dB | `signoff sim signoff/sarwi.toml sp --corner tt --samples 0` |
| S11 at 2.44 GHz, extracted, tt | -32.60 dB | same |
| S11, worst from 2.400 to 2.4835 GHz, extracted, tt | -22.45 dB | same |

The same tt run with `--schematic`, without the wire loads, gives 10.67 dB of S21 and -15.51 dB of S11 in band.

## Set-up and use

On a fresh machine, from the project root:

```
bash tools/setup.sh && make typical   # main job: builds the netlists and prints every bench at tt
bash tools/setup.sh && make test      # tests: pytest, then signoff run on each configuration
```

`make rules` measures two of the kit's layout rules again on the drawn core in `build/layout/lna_core.gds`: LU.b (every part of an N+ area within 20 um of a substrate tie) and the spaces beside wide Metal1 to Metal5 and TopMetal2 lines. It prints a count per rule and fails on any violation or on a missing or unreadable GDS. `make test` runs it through the planted fault of `signoff/lna_core.toml`, which needs it to pass on the core as drawn and to fail on LU.b with the patch applied.

`make records` reruns what the design review cites (operating points, noise budget, fallback and tolerance runs). `make feed_sweep` reruns sp, noise and supply at tt and ss_hot_bcs with the supply feed's inductance at 0.3, 0.5, 1 and 2 nH, and measures the resonance of the feed with the core's supply bank (frequency, peak impedance and Q) for each. `make tables` renews the committed gm/ID tables in `sizing/tables`, and `python3 -m sizing.lna` prints the gm/ID first cut.

## Tools

| Tool | Use |
|---|---|
| `signoff` | the project's sign-off; only a last line of SIGNOFF PASS is signed off |
| ngspice 45 | every bench, and the gm/ID sweeps |
| xschem | netlists the leaf cells |
| Magic | draws the core (`make layout`); signoff also runs it for extraction |
| KLayout (Python module, `PYTHON_EXE`) | adds the rhigh layers to the GDS, draws its picture and runs the own layout rule script; signoff runs the kit's DRC decks in it |
| Netgen | LVS, run by signoff |
| IHP SG13G2 PDK under `PDK_ROOT` | models and xschem symbols |
| Python 3 with numpy, scipy, pytest | sizing, bench post-processing, tests (installed by `tools/setup.sh`) |

`signoff run` ends with SIGNOFF OPEN while `signoff/pending` holds rows, which is not a sign-off.

## Ports

| Port | Direction | DC level | Notes |
|---|---|---|---|
| RFIN | in | gate bias, through Lg | 50 ohm source through an external 100 pF blocking capacitor |
| RFOUT | out | none (Cd1) | 50 ohm load |
| VDD | supply | 1.08 to 1.32 V | |
| VSS | ground | 0 V | also the substrate |
| IREF | in | VGS of Mb, about 0.5 V | 20 uA sourced from VDD, no trim |

## Files

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells `lna_core` and `output_match` |
| `spice/` | top level `lna`, the Q = 10 inductor model and the RF pad |
| `bench/` | ngspice testbenches and their post-processing |
| `sizing/` | gm/ID tables (generated by `python3 -m sizing.tables`) and the first-cut sizing |
| `tools/` | set-up, record runs and the layout rule script `layout_rules.py` |
| `signoff/` | configuration, locked limits and the pending list |
| `layout/` | the core's Magic script and drawing procedures, the GDS step for rhigh and the picture script |
| `doc/` | design review table, design failure notes and the core's layout picture |
