# Drawing the output buffer

The buffer is drawn by layout/lna_buffer.tcl as a leaf of its own, in the same Magic run as the core's leaves, but it is not placed in the core. Its GDS is build/gds/lna_buffer.gds, `make extracted` extracts it and merges its fingers into build/merged/lna_buffer.spice like the other leaves, and signoff/lna.toml simulates it from there. Its own configuration, signoff/lna_buffer.toml, judges its DRC, LVS and extraction, holds the project's own gain row at the locked corners, and plants two faults.

## Floorplan

The cell is 130.5 by 91.5 um (11,946 um2 of bounding box). The two transistors are stacked in the lower left, the MIM units fill a 4 by 2 array above them, and R_B4 lies between the two.

```
  y
 83 +---------+---------+---------+---------+
    | C_OUT_0 | C_OUT_1 | C_OUT_2 | C_OUT_3 |-- out (Metal5, right edge)
    +---------+---------+---------+----+----+
 o2-| C_C3_0  | C_C3_1  | C_C3_2  | C_OUT_4 |
 20 +---------+---------+---------+----|----+
    |=== R_B4 ===|                     |
    gate riser   vdd plate (M3, M4)    |  source riser to C_OUT's top plates
vdd-|==== M4, 104 x 5 um, L 0.13 ====  |
    |---- source plate (M3, M4) -------+
vbn-|==== M5, 104 x 5 um, L 0.26 ======|
 -9 +------ vss plate (M3) ------------+
  -44.5                                86 x
```

M5 sits at the origin and M4 6.6 um above it. Each has the generator's guard ring, and the two rings meet in one row between the devices. Every source/drain stripe goes up through a via2 row to a Metal3 plate over half of its device: M4's drains to the vdd plate, M4's sources and M5's drains to the source plate between the devices, M5's sources to the vss plate. The follower's current (10.6 mA at tt on the buffer's bench, with the bars sized for 12 mA) therefore flows straight down from M4 into M5, and only the vdd plate carries it sideways, to the vdd pin on the left edge. That plate is Metal3 and Metal4, 8.1 um each, so 12 mA would run at 0.74 mA per um at the pin. The source plate is Metal3 and Metal4 over 5.7 um, and the vss plate is 70 um wide, with its pin along the lower edge. On the stripes the Metal2 carries at most half a stripe's 0.23 mA past the via2 row, about 0.6 mA per um of its 0.2 um.

Both gate rows of each device carry a bar on Metal1 and Metal2. The outer bars run left: M5's to the vbn pin, M4's to the gate riser, which climbs past the vdd plate on Metal2 to a via stack below C_C3 and a TopMetal1 tab into C_C3's top plates. R_B4 (rppd, 1 by 38.42 um, no guard ring) lies turned above the vdd plate, with its left head on the gate riser and its right head dropped onto the vdd plate.

C_C3 (three 29.81 um units) and C_OUT (five 28.28 um units) share a 32.2 um pitch. Every top plate is on the follower's side, C_C3's on the gate and C_OUT's on the source, so the bottom plates, with their capacitance to the substrate, hang on o2 and out, which are driven from low impedances. This turned C_C3 round in the schematic too (it had its top plate on o2). The source reaches C_OUT through a riser at the right of the transistors, a Metal3/Metal4 strap up to a via stack below C_OUT_4 and a TopMetal1 tab into its top plate. C_OUT_4 joins C_OUT_3 above it on both plates.

The only N+ areas are the two devices, and every point of them is within 2.9 um of a guard ring (LU.b, layout/rules.py). No wide line has a neighbour closer than the rule asks (least space 0.29 um beside wide Metal1, 0.6 um on Metal3 and Metal4, 1.96 um between the Metal5 plates).

## Ports

| port | layer | edge | meets |
|---|---|---|---|
| o2 | Metal5 | left, at C_C3_0 (y 25 to 46) | the core's o2 (Metal4, right edge of lna_core) |
| vbn | Metal3 | left, lower corner (y -3.5 to -1.5) | the core's vbn (Metal3, right edge of lna_core) |
| vdd | Metal3, with Metal4 | left, the vdd plate's end (y 6.9 to 15) | the vddb bus |
| out | Metal5 | right, at C_OUT_3 (y 60 to 75) | the output pad |
| vss | Metal3 | lower, the vss plate (x -35 to 35) | the vss bus |

## Gain on the buffer's own bench

The row buffer_gain takes the voltage gain from o2 to rfout at 2.44 GHz (benches/buffer_gain.sp). o2 is driven through 58 ohm, vbn comes from a bench copy of M_N at 0.2 mA, and the buffer sits in package_buffer with its lna_decap, two down-bonds and the output pad's 150 fF, loaded by 50 ohm. Its limit of -6 dB comes from the S21 budget, not from the figure measured. S21 is twice the product of the three stage gains, so every dB the buffer loses is a dB of S21. At ss_hot_bcs the model bench gave the schematic buffer -4.85 dB with S21 at 13.09 dB (the crossings record, commit 19db63d), and the pad allowances (LNA architecture, section Ground and package) took S21 there to 12.5 dB. A buffer at -6 dB would leave S21 about 0.35 dB above its 11 dB. The bench's figure includes the pad and the down-bonds, which the model bench's did not, so it reads lower than the model bench would and the comparison errs on the safe side.

| corner | schematic | extracted |
|---|---|---|
| tt | -5.01 dB | -5.53 dB |
| ss_cold | -4.84 dB | -5.34 dB |
| ff_hot | -5.29 dB | -5.81 dB |

The extracted column is `signoff run signoff/lna_buffer.toml` on commit bf21a44 (SIGNOFF PASS), the schematic column `signoff sim signoff/lna_buffer.toml gain --corner tt,ss_cold,ff_hot --schematic` on the same tree. The follower drew 10.6, 9.4 and 10.8 mA. The drawn buffer loses about 0.5 dB against its schematic. Removing every wiring capacitor from the extracted netlist recovered 0.31 dB at tt, two thirds of it from the gate's 97 fF to vss, vdd and the source. The rest comes from the extracted devices, whose junctions are those drawn. Turning C_C3 round took the gate's capacitance to vss from 68 to 49 fF but gained only 0.04 dB.

## In the amplifier

With the buffer extracted, every leaf of signoff/lna.toml is a drawn one. Single benches on commit bf21a44 (`signoff sim signoff/lna.toml BENCH --corner CORNER --samples 0`) gave the figures below beside those of run E2, which had the buffer's schematic with its 30 fF wire-load estimate. The amplifier does not show the half dB that the buffer's own bench loses against the schematic. We have not separated why: the amplifier's benches still take the ground as ideal and have no pad allowance, and run E2 also had C_C3 the other way round and the 30 fF estimate. At ss_cold the trim now takes code 2 (residual -0.74 dB), where run E2 took code 3 (+0.70 dB).

| bench, corner | drawn buffer | run E2 |
|---|---|---|
| sparam, tt | S21 15.68 dB, S11 -25.35 dB, K 222 | S21 15.56 dB, S11 -25.36 dB, K 180 |
| sparam, ss_hot_bcs | S21 13.18 dB, S11 -18.36 dB | S21 13.09 dB |
| twotone, tt | IIP3 -8.08 dBm, gain 15.53 dB, 78 s of wall time | IIP3 -8.00 dBm; 69 s in the finger-split record |
| twotone, ss_cold | IIP3 -8.08 dBm, code 2 | IIP3 -8.65 dBm, code 3 |
| power, tt | 35.11 mW | 35.11 mW |

## Planted faults

| fault | configuration | caught by |
|---|---|---|
| M5's drain via2 row left out (tests/faults/buffer_sink_drain_via.patch) | lna_buffer | LVS: 54 devices and 60 nets in the layout against 2 and 7 |
| M5 at L = 0.13 um in the schematic and the layout (tests/faults/buffer_sink_length.patch) | lna_buffer, lna | the gain row (-7.42 to -7.52 dB, the follower at 3.1 to 6.2 mA), and the iip3 row in lna.toml |

## Failures met while drawing, and their fixes

| failure | cause | fix |
|---|---|---|
| pSD.j at all 208 gates | with the gate contacts on one end only, the MOS generator moves the diffusion 0.095 um towards the other end, where its own guard ring's pSD then sits 0.22 um from the gate ends (0.30 um needed) | both gate rows generated (the default), which centres the diffusion; the inner rows are unused |
| M5's first gate open in LVS, with the one-sided gate rows | not pinned down; the first gate had no contact on its one row | gone with the two-row devices |
| M2.d on the inner gate rows | a lone Metal2 gate pad (0.2 by 0.29 um) is under the least Metal2 area | a Metal2 bar over every gate row, with the Metal1 bar that the notches already needed |
| Cnt.b between the guard rings | with the rings' Active abutting, the contact rows of the two rings were 0.14 um apart | M4 moved up by 0.12 um and the gap in the ring row filled with pSD |
| M1.e beside the inner gate bars | a Metal1 strip joining the two rings made the ring row a wide line, which needs 0.22 um from the gate bar 0.185 um away | the rings meet on Metal1 only in two 0.5 um bridges at M4's ends |
| Pin.f_M3 on vbn | the pin's rectangle was larger than the Metal3 under it, which was only the via's | a Metal3 pad under the whole pin |
