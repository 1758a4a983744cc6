# Enable pin and its bench

The enable pin en turns the amplifier off while I_REF keeps flowing into the iref pin. In lna_startup a minimum inverter (M_EP, M_EN) makes enb, and with en low the switch M_OFF (2 um by 0.13 um) returns the iref line to vss. The 20 uA from the pin then flows through M_OFF at 5 to 9 mV, so every mirror of the bias stops, and the start-up's pull-up M_PU holds the loop PMOS off as it does with I_REF = 0. With en high M_OFF leaks about 2 nA of I_REF at ff_hot_wcs (0.01 percent), so the trim picks the same codes as before (4, 3, 3, 7, 6, 2 and 2 at tt, ss_hot, ss_cold, ss_hot_bcs, ff_cold, ff_hot_wcs and ff_cold_wcs on the schematic leaves).

| device | size | why |
|---|---|---|
| M_EP, M_EN | 1 um by 0.13 um | minimum inverter; its only load is M_OFF's gate |
| M_OFF | 2 um by 0.13 um | 20 uA at 5 to 9 mV with en low; 2 nA of leakage with en high at ff_hot_wcs |

In the layout the three devices sit at the left end of the start-up's row, with two more Metal4 tracks (en and enb) above the others. The start-up is placed 2 um further left in the core to make room for them, and en leaves the core on its lower edge, where its track ends, on Metal5 like iref and the trim pins.

## The enable bench

`python3 benches/rfbench.py enable` runs the trim search and then one bias-only transient at the corner, with the largest step 1 ns and no RF tone. en is low from the start, rises at 1 us, falls at 4 us and rises again at 4.3 us, and the run stops at 7.3 us. en is driven by a PWL whose DC value stays high, so the search's and the same-die check's operating points are the normal mode's, and the transient starts from the off state.

The off current is the board supply's current (vdd and vddb together) averaged over the 500 ns before en rises. The iref pin's own current and voltage over the same time are printed apart (iref_off_ua, iref_off_mv).

Each wake-up is the time from en rising until M1's, M3's and M5's currents stay within their bounds around the settled value, which is the average over the last 200 ns of the run. wakeup_us is the later of the two wake-ups. The currents are probed outside the leaves, because an extracted leaf renames its devices:

| current | probe |
|---|---|
| M1 | Ls, `i(l.xpkg.xtop.xls.l1)` |
| M3 | a 0 V source in stage 2's supply (`benches/lna_core_probe.spice`), since R_L2 is stage 2's only DC path from vdd |
| M5 | the buffer's bond wire, `i(l.xpkg.lbond_vddb)` |

A wake-up must stay settled for the last 500 ns of its window. One that does not, or whose current ends at zero because the amplifier never came on, is listed on a `did not settle` line and timed at its window's length less the hold, 2.5 us, which fails the 2 us row. The bench then still prints its off current, which is how the planted switch-gate fault (the switch driven from en instead of enb) is caught by the off_current row: with the fault the amplifier is on while en is low, and the off current reads 47 mA.

## Current bounds

The bounds come from `make wakeup-calibration`, which steps I_REF from 0.90 to 1.10 of 20 uA at each corner with the code held and reads the gain at 2.44 GHz and the three currents from the AC bench. For each current we take its fractional change where the gain has moved 0.5 dB, on the nearer side, and `lna/wakeup.py` keeps the tightest over the seven corners, rounded down: 5.96 percent for M1 and 5.49 percent for M3 (ff_hot_wcs) and 6.01 percent for M5 (ff_cold_wcs), on the extracted leaves (commit ca34e47, `doc/runs/wakeup_calibration.txt`). A first calibration on the schematic leaves (commit 96ecc29) gave 5.87, 5.42 and 5.96 percent. The step moves the three currents together, as a slow wake-up does, so with every current within its bound the gain error of all three together is within 0.5 dB to first order.

The calibration runs on the plain bench circuit, with en a DC source. A first version drove en with the wake-up's PWL and a DC value, and at ss_cold and ff_cold_wcs on the extracted leaves some of its operating points came out with the amplifier off (M1 at 0.1 nA, gain -49 dB). When gmin stepping fails, ngspice falls back on source stepping, which takes a PWL source at its value at t = 0, and that is en low. Only transients now drive en by a PWL, and the calibration stops if M1 is off at any step.

## Figures

On the schematic leaves, from `signoff sim signoff/lna.toml enable --corner CORNER --schematic` with the bounds above, run on the tree that became commit 42fe733. The runs at tt, ss_cold and ff_hot_wcs were repeated on commit 7296f0c with the same figures, at about 17 s of one core a corner, trim search included.

| corner | off current | iref pin, off | wake-up, first | wake-up, second |
|---|---|---|---|---|
| tt | 0.36 uA | 20.01 uA at 6.6 mV | 0.58 us | 0.44 us |
| ss_hot | 1.18 uA | 20.01 uA at 9.3 mV | 0.98 us | 0.53 us |
| ss_cold | 0.006 uA | 20.01 uA at 7.9 mV | 0.62 us | 0.50 us |
| ss_hot_bcs | 1.18 uA | 20.01 uA at 9.3 mV | 0.65 us | 0.38 us |
| ff_cold | 0.26 uA | 20.01 uA at 5.3 mV | 0.46 us | 0.38 us |
| ff_hot_wcs | 15.4 uA | 20.01 uA at 8.3 mV | 1.03 us | 0.55 us |
| ff_cold_wcs | 0.26 uA | 20.01 uA at 5.3 mV | 0.63 us | 0.52 us |

M1 is the last current to settle at every corner. The second wake-up, after 300 ns off, is faster because the bias has not fully discharged. The off-current row holds at tt only, and the note "Off current at the hot corners" explains the hot corners.

On the extracted leaves in run E4 (`signoff run signoff/lna.toml`, commit d6fd82c) the off current is 0.34 uA at tt and 15.3 uA at ff_hot_wcs, and the later wake-up is 0.55 us (ff_cold) to 1.08 us (ff_hot_wcs). Every wake-up settled.

## RF wake-up

`make rf-wakeup` runs one 2.44 GHz tone at -30 dBm through en low, high at 0.1 us, low at 2.1 us and high again at 2.4 us, at tt with 2 ps steps, and times the tone's gain into 0.5 dB of its final value. The first run, on commit b8ce8a8, stopped when ngspice hit the 25-minute limit that the command benches give every deck; the simulation needs about 0.37 s of wall time per ns on the extracted leaves, so about 27 minutes for 4.4 us. The RF wake-up deck now has 55 minutes.
