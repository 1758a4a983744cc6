# louver-front: 2.44 GHz LNA on IHP SG13G2

louver-front is a two-stage CMOS low-noise amplifier for a 2.4 GHz receiver on IHP SG13G2, built from sg13_lv MOS on one 1.2 V supply. A cascode first stage with inductive source degeneration is matched to 50 ohm, a resistively loaded common-source stage adds gain, and a source follower drives a 50 ohm load. Both gain stages are biased at constant overdrive by a replica loop, and a 3-bit trim on pins, chosen once per die at 27 C and 1.2 V, corrects the resistor and replica spread, so that the input IP3 holds at every corner.

```
             Lg                                                      rfout
 rfin ---/\/\/\--- g1 --+-- lna_stage1 --- d1 --- lna_stage2 --- o2 --- lna_buffer ---> 50 ohm
                        |    M1 / M2        |      M3, R_L2             M4 / M5
                       Ls                  Ld                             |
                        |                   |                             | vbn
                       vss                 vdd                            |
                 va ---------------- lna_bias ----------------------------+
                         vg2 -------  replica loop, OTA, trim DAC  <--- iref, t2 t1 t0
                                          |
                                     lna_startup
```

## Results

Only the sign-off command's last line counts: **only SIGNOFF PASS is signed off**. The figures below are worst over the corners, from the schematic (no layout is drawn yet), made by the sign-off run named in the last column.

RESULTS_TABLE

## Getting started

The project needs ngspice 45, xschem, the IHP SG13G2 kit under `PDK_ROOT`, Python 3.11 with the packages in `requirements.txt`, and `signoff`, the sign-off command installed on the machine. signoff is not part of this project. Its last line is its verdict, and only SIGNOFF PASS is signed off.

```
make typical    # every bench once at the typical corner (signoff sim, schematic)
make test       # netlists from xschem, then the pytest tests
```

`make signoff` runs `signoff run signoff/lna.toml`, every row at every corner with the 20 mismatch samples, in about five minutes on 8 cores. `.ci/run` installs what it needs, runs `make test` and the sign-off of every configuration in `signoff/`, and prints `signoff/pending`, the list of what is still open.

## Blocks

| cell | view | function |
|---|---|---|
| lna_stage1 | xschem | M1 (30 fingers of 5 um, L = 0.13 um) with Ls degeneration, M2 cascode, tank C_T and R_P (rsil) with Ld, input DC block, gate feed and bias filter, Cex |
| lna_stage2 | xschem | M3 (19 fingers of M1's finger), load R_L2 (rsil), coupling and gate feed |
| lna_buffer | xschem | M4 follower, M5 sink (45 times the bias diode), 6 pF output coupling |
| lna_bias | xschem | replicas M_A (2 fingers) and M_B (8 fingers), R_OD of rppd and rsil, two-stage OTA, trim DAC turned round by a PMOS mirror, VG2 replica M_C, VBN diode |
| lna_startup | xschem | pulls the OTA output down while V_A is low, with a current copied from I_REF; holds the loop off without I_REF |
| lna_core | SPICE | stage 1, stage 2, bias and start-up |
| lna_top | SPICE | core, buffer and the three coils (Lg 7 nH, Ls 0.6 nH, Ld 2 nH) |
| coil | SPICE | L in series with 2 pi 2.44 GHz L / 10, so Q = 10 at 2.44 GHz |

The five schematics are typed out by `xschem/generate_rf_cells.py` and `xschem/generate_bias_cells.py` from their size tables, so sizes are changed there. Every device carries a short text with the reason for its size, and the wire loads in the schematics are estimates.

## Ports of lna_top

| port | direction | level | meaning |
|---|---|---|---|
| rfin | in | AC, 0 V DC | 50 ohm input, through Lg |
| rfout | out | AC, 0 V DC | 50 ohm output, AC coupled |
| iref | in | 20 uA into the pin, which sits near 0.41 V | reference current; 0 A powers the amplifier down |
| t0, t1, t2 | in | 0 or VDD | trim code, t2 the MSB; I_T = I_REF (0.70 + 0.0857 code) |
| vdd, vss | supply | 1.08 to 1.32 V | |

## Trim

The code is chosen on the die that is then measured. The command benches (`benches/rfbench.py`) first run the search of `lna/search.py` at 27 C and 1.2 V: for each code the bench's reference current is swept by 30 percent around 20 uA, which moves V_A and M1's gate, and a polynomial fit of M1's current against V_A gives c1, c3 and gm/I_D. The code whose gm/I_D is nearest the frozen target (the typical die at code 4) is taken, the lower one on a tie, and the bench prints it with its residual and a flag at either end of the range. We select by gm/I_D because it falls steadily with overdrive, while the predicted stage 1 IIP3 (from c1, c3 and the measured match gain from the input to M1's gate) has a peak in moderate inversion; it is printed as a check. The measurement then repeats the search's operating point for the chosen code and stops unless V_A and M1's current agree to 0.1 mV and 0.1 percent, and only then moves to the corner's own supply and temperature.

## Files

| folder | holds |
|---|---|
| xschem/ | leaf schematics and their generators |
| spice/ | lna_core, lna_top, coil |
| benches/ | ngspice decks (power, startup, loop) and the command benches |
| lna/ | measurement code: readers, two-tone IIP3, Taylor coefficients, trim choice and search, S-parameters, noise figure |
| tests/ | pytest tests and the inputs they read (tests/cases) |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | design review table and design notes |
