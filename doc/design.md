# louver-front design

louver-front is a 2.44 GHz low-noise amplifier in three stages on one 1.2 V supply. Stage 1 is a cascode with inductive source degeneration, matched to 50 ohm, and its load is a tuned tank. Stage 2 is a common-source stage with a resistor load, and a source follower drives the 50 ohm output. A replica loop biases both gain stages at a constant overdrive, and a 3-bit trim on pins corrects the spread of the resistors and the replica once per die. The three coils (Lg, Ls and Ld) are off the die.

The figures of the amplifier as a whole are in the README and the datasheet, with the run that made each one. Sizes quoted here are taken from the reason texts drawn beside each device in the schematics, and other figures come from the notes in `doc/notes/` or from the runs named beside them.

## Signal path

| from | block | to | what happens there |
|---|---|---|---|
| rfin | Lg (6.25 nH, off the die) | g1 | series part of the input match |
| g1 | lna_stage1: M1, M2, Ls (0.6 nH, off the die) | d1 | transconductance into the tank of Ld (1.88 nH, off the die), C_T and R_P |
| d1 | lna_stage2: M3, R_L2 | o2 | voltage gain, AC coupled from d1 |
| o2 | lna_buffer: M4, M5 | rfout | source follower into 50 ohm, AC coupled |

Around the signal path sit the bias (lna_bias), which sets va for M1's gate, vg2 for M3's and vbn for the follower's sink, and the start-up (lna_startup), which makes sure the bias loop comes up and also carries the enable switch. Each supply pin has a damped decoupling cell (lna_decap on vdd, lna_decap_buffer on vddb). The coil values are frozen in `spice/coil.spice`, and `doc/notes/coil-retune.md` tells how they were found.

IIP3 is set at the output, not in stage 1. It follows the gain ahead of o2, so the trim picks the code whose gain at 2.44 GHz is nearest the typical die's, and the loads are chosen for a small spread of gain over temperature and process (see stage 1 and stage 2 below).

## Leaf cells

Every leaf is an xschem schematic drawn by hand in `xschem/`. The pictures below are generated from those schematics by `make schematic-png` (`benches/schematic_png.py`), which has xschem export each one to SVG without a display and ImageMagick convert it to PNG. The kit's resistance and capacitance formulas are left out of the pictures, because they overlap the reason texts. The SVG export and the conversion are not part of CI.

### Stage 1 (lna_stage1)

![lna_stage1](design/lna_stage1.png)

M1 is the input device, with Ls from its source (s1) to the package ground and Lg in series with the gate. The real part of the input impedance comes from Ls and M1's transit frequency, and Lg with the gate capacitance tunes it to the band. C_EX (0.4 pF) from gate to source brings the total gate capacitance near 0.6 pF, which sets the input Q at about 1.1. M2 is the cascode, with its gate at vdd. Its drain, d1, carries the tank: Ld off the die, C_T (1.12 pF in two units, sized to tune Ld to the band with M_LG's off capacitance beside it) and R_P.

M1 has 30 fingers of 5 um at 0.13 um, which gives 7.5 mA at 0.2 V overdrive, and M2 has 40 fingers to keep the cascode's headroom at ss_cold. The gate is fed from va through R_F (10 kohm) and C_F (2 pF in two units), a filter with its pole near 8 MHz, and then through R_B1 (10 kohm), which is large against the match. C_IN (4 pF in three units) blocks DC from the input with a small series reactance.

R_P is 27.5 ohm of rsil in series with 27.5 ohm of rppd. An all-rsil load spread IIP3 by 3.49 dB over the corners, because rsil's +3100 ppm/K went straight into the gain. With half of it rppd the pair measures 54.9 ohm at tt and stays between 44.7 and 66.0 ohm over the corners, and the spread fell to 1.97 dB (`doc/notes/rf-iip3-spread.md`).

The low-gain leg hangs across the tank from d1 to vdd: R_LG (rppd, 20 by 0.6 um) in series with the PMOS M_LG (72 fingers, source at vdd), together about 17 ohm at tt. A minimum inverter (M_GP, M_GN) drives M_LG's gate from lg. M_LG's on-resistance is about a third of the leg, so its spread over the corners stays small, and R_LG is rppd because an rsil leg spread the step over 3.2 dB (`doc/notes/lowgain-step-spread.md`).

### Stage 2 (lna_stage2)

![lna_stage2](design/lna_stage2.png)

M3 takes d1 through C_C2 (3 pF in three units, large against M3's gate capacitance) and is biased from vg2 through R_B2 (10 kohm, a light load on the tank). Its load is R_L2, 58 ohm of rppd. M3 has 24 fingers of M1's finger and runs at M1's overdrive, which gives about 7 mA with a low drop across R_L2.

R_L2 is rppd because o2's DC level decides IIP3. With an rsil load, R_L2 grew by about a third at ss_hot, o2 sat at 0.47 V against M3's saturation voltage of 0.26 V, and M3 entered triode on the signal peaks (`doc/notes/rf-stage2-room.md`). rppd hardly moves with temperature (60.0 ohm at 27 C and 60.2 ohm at 85 C), and with it o2 sits at about 0.69 V at ss_hot instead of 0.51 V (`doc/notes/rf-iip3-hot-wcs.md`).

### Buffer (lna_buffer)

![lna_buffer](design/lna_buffer.png)

M4 is a source follower from o2 to the 50 ohm output, and M5 is its current sink, biased from vbn. M4 has 104 fingers at L = 0.13 um, which gives 12 mA with half the gate load of L = 0.26 um. A heavier gate loads o2 and divides the signal against the coupling capacitors: the first cut lost 22 percent of stage 2's output across C_C3 (`doc/notes/rf-buffer-input-load.md`). M5 has 104 fingers at L = 0.26 um, 52 times the diode M_N in the bias. C_C3 (4 pF in three units) couples o2 to M4's gate, which R_B4 (10 kohm) holds at vddb, and C_OUT (6 pF in five units) blocks DC into the load.

The follower's output resistance is low and not matched: S22 is -2.15 dB at 2.44 GHz at tt (`make datasheet-plots`, commit d6b3c41). The buffer has its own supply pin, vddb, so its drain current does not flow through the core's bond wire.

### Bias (lna_bias)

![lna_bias](design/lna_bias.png)

The bias holds M1's overdrive constant over supply and temperature. The reference current I_REF (20 uA) enters iref into M_REF, 35 units of 0.6 by 8 um, and that unit is the base of every copy in the cell. The trim DAC sums four legs of 24, 3, 6 and 12 units (0.686, 0.086, 0.171 and 0.343 I_REF), the first always on and the others switched by t0, t1 and t2, so that I_T = I_REF (0.70 + 0.0857 code). The PMOS mirror M_TD, M_TO turns I_T round into node r with 0.22 V of headroom at ss.

The loop PMOS (gate pg) feed the replica M_A, two fingers of M1, and M_B, eight fingers of M1 at a quarter of M_A's current density, with equal currents. I_T flows from r through R_OD into M_B's diode, so the OTA's reference input sits at M_B's V_GS plus I_T R_OD. The OTA drives pg until M_A's gate (va) equals that voltage, so the difference of the two V_GS equals I_T R_OD. For a square-law device at a quarter of the density that difference is half the overdrive, so M_A, and M1 with it, runs at an overdrive of about 2 I_T R_OD. R_OD is rppd (1 by 18 um, sized so that code 3.4 gives 7.5 mA at tt) in series with rsil (0.5 by 140 um), whose temperature coefficient keeps the overdrive flat over temperature. Over -40 to 85 C the overdrive moved at most 1.69 percent against 27 C (run E4).

The same pg drives M_PC into M_C, one finger of M3 at M_A's density, which gives vg2, and M_PN into M_N, two fingers of M5, which gives vbn at about 0.2 mA. The OTA is a two-stage Miller amplifier with its input pair (M_IA, M_IR) in weak inversion, so that its input range reaches 0.85 V at 1.08 V (`doc/notes/bias-ota-input-range.md`), a 2.3 uA tail and a 1.35 pF Miller capacitor with a zero resistor. Its output device M_O is exactly 20 times M_L1 for 20 times the current, which removes the systematic offset (`doc/notes/bias-ota-systematic-offset.md`). The loop's phase margin, read by double injection, is at least 78.4 degrees (run E4).

### Start-up and enable (lna_startup)

![lna_startup](design/lna_startup.png)

The bias loop also has a state with no current, so the start-up pulls pg down while va is low. M_SN watches va and trips near 0.3 V against the weak pull-up M_SP. Below that, M_SW pulls pg down through M_SL, 35 units, whose copy of I_REF limits the pull-down. Without I_REF the loop must stay off: M_ZN, a 2.3 uA copy of I_REF against the weak pull-up M_ZP, then lets z rise, and through the minimum inverter M_YP, M_YN the PMOS M_PU holds pg at vdd. After a supply ramp from 0, M1 carries at least 4.89 mA 20 us later at every corner (run E4).

The enable uses the same path. A minimum inverter (M_EP, M_EN) makes enb from en, and with en low M_OFF (2 by 0.13 um) returns the iref line to vss at 5 to 9 mV. Every mirror of the bias then stops and M_PU holds the loop off as it does without I_REF, while the trim pins keep their code. With en high M_OFF leaks about 2 nA of I_REF at ff_hot_wcs (`doc/notes/enable-bench.md`).

### Decoupling (lna_decap, lna_decap_buffer)

![lna_decap](design/lna_decap.png)

![lna_decap_buffer](design/lna_decap_buffer.png)

Each supply pin is behind a bond wire of 1 nH, so without on-chip decoupling the stages see each other through a supply node of about 15 ohm at 2.44 GHz, and K was -1.67 with one supply pin and no decoupling (`doc/notes/supply-package-feedback.md`). Each cell is 36 MIM units of 30 by 30 um (the kit generator's largest), 49 pF in all, behind R_D, about 2 ohm of rsil. R_D damps the resonance of the bond wire with the array, and K peaked near 2 ohm in the sweep of that note. lna_decap_buffer is the same array with its bottom plates on a pin of their own (ret, vssd on lna_top), so the output current loop does not cross the die's ground bonds (`doc/notes/package-ground.md`). R_D's body and the substrate tie stay on vss.

## The die

The die (`spice/lna_die.spice`) holds the core, the buffer and the buffer's decoupling. The core (`spice/lna_core.spice`) joins stage 1, stage 2, the bias, the start-up and one lna_decap on vdd, and is drawn as one cell of 226 by 419 um. The buffer is drawn as its own cell of 130.5 by 91.5 um, beside lna_decap_buffer. The die has one ground, vss, reached through four down-bonds in the package, because Magic's extraction has one substrate node and LVS joins every ground that taps it. The buffer's decoupling return, vssd, is a pin of its own that taps no substrate, and Ls returns off the die at lna_top's pin gls. The three cells are drawn but not yet assembled into one die layout, which `signoff/pending` keeps open.

`spice/lna_top.spice` adds the three coils to the die, and `spice/package.spice` puts lna_top behind its bond wires and pads for every bench.

## Views for an integrator

| view | where | state |
|---|---|---|
| xschem symbol | `xschem/lna_top.sym` | built and tested |
| datasheet | `doc/datasheet.md` | built |
| GDS of the leaves and the core | `build/gds/`, from `make layout` | built, not committed |
| GDS macro of the die | | not drawn yet |
| LEF abstract of the die | | waits for the die's layout |
| Touchstone files | | not written yet |

The symbol places lna_top with its coils: the inputs (rfin, iref, the trim pins t2 t1 t0 and the mode pins en and lg) are on the left, rfout and the pads g1, s1 and d1 on the right, vdd and vddb on top, and vss, vssd and gls below. Its netlist line lists the pins in the order of the `.subckt` line of `spice/lna_top.spice` and names lna_top. Instead of a lna_top.sch, its `spice_sym_def` attribute includes `spice/coil.spice`, `build/netlist/lna_die.spice` and `spice/lna_top.spice`, found from the symbol's own folder. The receiver must therefore run `make netlists` first and put this project's `xschem/` folder on its `XSCHEM_LIBRARY_PATH`, and its deck loads the kit's models itself.

`tests/test_symbol.py` netlists `tests/cases/lna_top_placed.sch`, which places the symbol with a pin on each of its terminals, checks the instance line against the `.subckt` line name by name, and checks that a copy of the symbol with t0 and t1 swapped is caught. It then puts the placed schematic in place of lna_top inside the package's own subcircuit and runs an operating point at tt with the kit's models, code 4 and the normal mode, which must give a supply current between 24 and 32 mA.

The datasheet gives the ports, the package that the figures assume, the results of run E4 and the modes. The die's GDS macro and its LEF abstract will follow once the core, the buffer and its decoupling are assembled into one drawn cell. Touchstone files of every corner and mode at the trimmed code are planned as a make target from the sparam bench.
