# louver-front: 2.44 GHz LNA on IHP SG13G2

louver-front is a low-noise amplifier for a 2.4 GHz receiver on IHP SG13G2, delivered as one drawn macro (lna_die, 438.2 by 419.1 um) with its three coils off the die. It is built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at constant overdrive by a replica loop, and a 3-bit trim on pins, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner. Two mode pins switch the amplifier off (en) and lower its gain by about 10 dB for strong signals (lg). Its sign-off is the `signoff` command installed on the machine, and only its verdict SIGNOFF PASS is signed off.

```
            package: 1 nH + 0.3 ohm on each supply pin, die ground vss behind four down-bonds
            of 0.2 nH, Ls and the buffer's decoupling returned to the paddle on their own bonds,
            150 fF for each RF pad
                           . . . . . . . . . . . . . lna_die . . . . . . . . . . . . . . . . .
 board 1.2 V ---bond---  vdd                                    vddb  ---bond--- board 1.2 V
            Lg           .                                                                   .
 rfin ---/\/\/\--- g1 ---+-- lna_stage1 --- d1 --- lna_stage2 --- o2 --- lna_buffer -------> rfout
                         .   M1 / M2        |      M3, R_L2              M4 / M5              .  50 ohm
                        s1   lg: R_LG, M_LG |                             |
            Ls ----------+                  d1 ------- Ld ------- vdd     | vbn               .
            gls (paddle) .                                                |
                         .  va ------------- lna_bias --------------------+                   .
                         .       vg2 ------  replica loop, OTA, trim DAC  <--- iref, t2 t1 t0 .
                         .                        |                                          .
                         .  en ---> lna_startup, M_OFF                                       .
                         .  lna_decap on vdd          lna_decap_buffer on vddb, return vssd  .
                           . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . . .
```

## Results

The rows are the specification's, judged in the normal mode (en high, lg low) at the seven corners on transistors, except those marked own, which are the project's. The amplifier's rows run on the six drawn leaves extracted from their layouts (capacitance, fingers merged), in the package with its ground bonds and pad allowances, and the die's rows on the whole drawn die extracted by signoff. Each figure names its run, and `doc/runs/README.md` gives each run's command and commit.

| row | limit | worst | at | tt | run |
|---|---|---|---|---|---|
| S21, 2.40 to 2.48 GHz | at least 11 dB | 12.54 dB | ss_hot_bcs | 15.04 dB | E5 |
| S11, 2.40 to 2.48 GHz | at most -7 dB | -11.84 dB | ss_hot | -15.58 dB | E5 |
| Rollett K, 0.1 to 20 GHz, all eight codes | above 1 | 2.66 | ss_hot_bcs | 2.91 | E5 |
| \|delta\|, 0.1 to 20 GHz, all eight codes | below 1 | 0.986 | ff_cold_wcs | 0.984 | E5 |
| noise figure, source at 290 K | at most 4.5 dB (stretch 3 dB at tt) | 3.16 dB | ss_hot | 2.40 dB | E5 |
| IIP3 per tone after trim | at least -10 dBm (stretch -7 dBm at tt) | -8.16 dBm | ss_cold | -7.48 dBm, stretch missed | E5 |
| IIP3 spread across corners | at most 3 dB | 1.28 dB | | | E5 |
| IIP3 over 20 mismatch samples, each trimmed, at tt and ff_hot_wcs | at least -10 dBm | -8.21 dBm | ff_hot_wcs, sample 1 | | E5 |
| supply power, idle, both pins | at most 36 mW at tt | | | 35.13 mW | E5 |
| gain of a 2.44 GHz tone, transient, own bias | at least 11 dB | 12.54 dB | ss_hot_bcs | 15.01 dB | E5 |
| M1 current 20 us after a supply ramp from 0 | at least 1 mA | 4.89 mA | ss_hot_bcs | 7.77 mA | E5 |
| bias loop phase margin, codes 0, 7 and trimmed | at least 45 deg | 78.4 deg | ff_cold | 80.7 deg | E5 |
| M1 overdrive at -40 and 85 C against 27 C (own) | within 3 % | 1.69 % | ss_hot_bcs | 0.98 % | E5 |
| model IIP3 against the two-tone, same die and code | within 2 dB | 0.48 dB | ss_cold | 0.30 dB | E5 |
| die: M1 current 20 us after a supply ramp, tt, ss_cold and ff_hot | at least 1 mA | 6.12 mA | ff_hot | 7.77 mA | D1 |
| die: K, 0.1 to 20 GHz, all eight codes, tt, ss_cold and ff_hot (own) | above 2 | 2.61 | ff_hot | 2.74 | D1 |
| die: \|delta\|, the same networks (own) | below 1 | 0.985 | tt | 0.985 | D1 |
| supply current with en low, iref apart (own) | at most 2 uA at tt | 15.3 uA, printed only | ff_hot_wcs | 0.34 uA | E5 |
| wake-up from en rising, gain within 0.5 dB (own) | at most 2 us | 1.08 us | ff_hot_wcs | 0.62 us | E5 |
| low-gain step (own) | 9 to 12 dB | 9.66 and 11.19 dB | ss_hot_bcs, ff_hot_wcs | 10.44 dB | E5 |
| IIP3 per tone in low gain (own) | at least -3 dBm | -1.91 dBm | ss_cold | -0.33 dBm | E5 |

Every configuration gives SIGNOFF PASS, and so does its release run (`signoff run CONFIG --release`): `signoff/lna.toml` (the amplifier, run E5), `signoff/lna_die.toml` (the die drawn as one cell, run D1), `signoff/lna_core.toml` and `signoff/lna_buffer.toml` (the drawn core and buffer). CI (`.ci/run`, which signs off every configuration with `--release`) ran in a clean clone of commit ec994a1 with an empty HOME on 8 cores and exited 0 in 15 min 55 s: `make test` passed 286 tests, the four configurations gave SIGNOFF PASS with the release bars, and the amplifier's figures were exactly run E5's. The stretch row iip3_typical prints as missed and gates nothing. `signoff/pending` lists what is still open, and CI prints it. The datasheet is `doc/datasheet.md`, and the design is explained in `doc/design.md`.

## Getting started

The project needs ngspice 45, xschem, Magic, Netgen, KLayout, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is not part of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off.

```
make typical    # Python packages, netlists, layout, extraction, every bench once at tt (signoff sim)
make test       # Python packages, netlists from xschem, the layout and LEF, then the pytest tests
```

`make layout` draws the leaves, the core and the die with Magic into `build/gds/` and writes the die's LEF, and `make extracted` extracts each drawn leaf and merges its fingers into `build/merged/`, the netlists that `signoff/lna.toml` simulates. `make signoff` runs the four configurations, about 15 minutes on 8 cores. `.ci/run` installs what it needs, builds the netlists, the layout and the extractions, runs `make test` and the sign-off of every configuration in `signoff/`, and prints `signoff/pending`. Longer runs are make targets outside CI, listed with their records in `doc/runs/README.md`. `make schematic-png`, which redraws the design document's schematic pictures, also needs ImageMagick's `magick`.

## Ports

lna_top is the die with its three coils, the subcircuit that every bench places in the package. lna_die has the same pins except rfin and gls, which are the coils' far ends. The die's pin map, with each pin's edge, layer and place, is in the datasheet.

| port | direction | level | function |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V | reference current; 0 A also powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD | trim code, t2 the MSB |
| en | in | 0 or VDD, through 1 kohm | high: on; low: off with I_REF still flowing, the trim code kept |
| lg | in | 0 or VDD, through 1 kohm | high: low gain, about 10 dB less; low: normal gain |
| vdd | supply | 1.08 to 1.32 V | core: stage 1 tank, stage 2 load, bias |
| vddb | supply | the same supply as vdd, on its own bond wire | buffer drain and gate feed |
| vss | ground | | die ground, three pins on the die, to the paddle through four down-bonds |
| vssd | ground | | return of the buffer's decoupling, to the paddle through its own down-bond |
| gls | ground | | far end of Ls, to the paddle on its own |
| g1, s1, d1 | pad | | M1's gate, M1's source and the tank, where Lg, Ls and Ld meet the die |

## Views for an integrator

| view | file | made by |
|---|---|---|
| GDS macro of the die | `build/gds/lna_die.gds` | `make layout` (built, not committed) |
| LEF abstract of the die | `build/lef/lna_die.lef` | `make lef`, Magic's `lef write -hide`, checked by signoff's lef check in `signoff/lna_die.toml` |
| schematic symbol | `xschem/lna_top.sym` | committed; places lna_top with its coils and netlists to `spice/lna_top.spice` |
| SPICE | `spice/lna_top.spice`, `spice/lna_die.spice`, `spice/lna_core.spice`, `spice/coil.spice`, the leaves' netlists from `make netlists` | committed sources |
| S-parameters | `build/touchstone/lna_top_<corner>_<mode>.s2p`, both modes at the seven corners at the trimmed code | `make touchstone` (built, not committed) |
| datasheet | `doc/datasheet.md` | committed, its plots by `make datasheet-plots`, `make modes-plot`, `make wakeup-plot` and `make layout-png` |
| design document | `doc/design.md`, with each leaf's schematic | committed, its pictures by `make schematic-png` |

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics, drawn by hand, and the lna_top symbol |
| spice/ | lna_core, lna_die, lna_top, coil, package |
| layout/ | Magic scripts of the leaves, the core and the die, the EXTBlock fix, the finger merge, the own layout rules, the layout pictures and the leaves' extraction configuration |
| benches/ | ngspice decks, the command benches, the scripts and patches of the recorded runs |
| lna/ | measurement code: readers, two-tone IIP3, 1 dB compression, Taylor coefficients, trim choice and search, S-parameters, Touchstone files, noise figure, loop gain by double injection, the ground tolerance, wake-up timing, device voltages against the kit's rating, and the cascade model |
| tests/ | pytest tests, the inputs they read (tests/cases) and the planted faults (tests/faults) |
| signoff/ | the configurations (the amplifier, the drawn core, the drawn buffer, the die), the locked limits and the pending list |
| doc/ | datasheet and its plots, design document, design review table, design notes, and the runs with their records (doc/runs) |
