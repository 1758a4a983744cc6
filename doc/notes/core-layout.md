# Drawing the core

The core is drawn by layout/lna_core.tcl in two Magic runs. The first draws each leaf (lna_stage1, lna_stage2, lna_bias, lna_startup, lna_decap, and the buffer, which is not placed in the core) from the kit's device generators with wires placed by the leaf's own script, and writes one GDS a leaf. layout/extblock.py then adds the EXTBlock layer around the poly resistors. The second run reads the leaves back from their GDS with `gds readonly true`, places them, draws the straps, the two Metal5 supply buses and the core's ports, and writes build/gds/lna_core.gds. Each leaf is listed with its layout in signoff/lna.toml and is simulated from Magic's extraction with the fingers of each transistor merged into one device (layout/merge_fingers.py, `make extracted`), which keeps all of Magic's wiring capacitance.

## Schematic changes made for the layout

Every capacitor over 30 um a side became the fewest equal square units, because Magic's cap_cmim generator clamps a side at 30 um. C_C2 now has its top plate on stage 2's gate, so its bottom plate, with its capacitance to the substrate, hangs on d1, where the tank absorbs it. The wire-load estimates left the drawn leaves, whose wiring now comes from the extraction.

The bias and start-up arrays went from a unit of 0.3 by 8 um to one of 0.6 by 8 um, and the loop PMOS and the OTA's PMOS from 4 to 8 um fingers, which halves their finger count and the devices Magic extracts. Every ratio stayed an exact count of one unit. Two counts could not be halved and moved by one unit of the old size: the DAC's base leg from 49 to 48 (0.700 to 0.686 I_REF) and the OTA tail and the start-up's detector copy from 7 to 8 (2.0 to 2.3 uA). The trim target was frozen again afterwards.

## Failures met while drawing, and their fixes

| failure | cause | fix |
|---|---|---|
| M1.b at every gate row | the MOS generator leaves 0.08 um notches between neighbouring gate pads on Metal1 | a Metal1 bar over each gate row, or a grown pad where a gate is used alone |
| M1.e next to the gate bar | a wide Metal1 piece added to a guard ring right beside a gate bar | rings are tied at their corners, clear of the gate bars |
| TV1.d on a via stack | TopMetal1 must enclose TopVia1 by 0.42 um | TopMetal1 drawn 0.5 um beyond each via5 stack |
| rppd not a device in LVS | Magic writes no EXTBlock for rppd | extblock.py adds GatPoly's box grown by 0.18 um |
| EXTB.c on every rsil | the rsil generator's own guard ring sits within 0.31 um of its EXTBlock | rsil is drawn with `guard 0` and a substrate tie beside it |
| M2.d and M1.d on the start-up's long devices | the generator's contact pads on 0.3 and 0.6 um fingers are under the kit's least metal area, too close to their gate bars to grow | those devices are generated without vias and get their own grown pads |
| rppd and rsil broken in the first core GDS | when Magic writes a leaf a second time inside the core, it leaves pSD off the rppd body and EXTBlock off the rsil | the core reads the leaves' GDS back unchanged (second Magic run) |
| va shorted to vss in the core | the va strap's via stack reached stage 1's Metal4 vss rail under its vg1 pin | the strap meets vg1 on Metal3 below stage 1 and changes layer outside it |

## V_od without a device probe

Magic renumbers the devices of an extracted leaf, so the vod bench could no longer read M1's threshold by the schematic name. For a while it took V_od as 2 I_D / g_m, with g_m from M1's current against va over a sweep of I_REF of plus and minus 5 percent at each temperature. That figure carries the temperature dependence of the mobility and of velocity saturation, which the replica does not hold and V_GS minus V_th does not contain. On the schematic at tt it moved from 270 mV at -40 C to 318 mV at 85 C (8.4 percent), where V_GS minus V_th moved 0.77 percent (`signoff sim signoff/lna.toml vod --corner tt` on commit efc84bb), so the own row was missed with 9.19 percent on the extracted leaves (run E1).

The fix is to find M1 in the netlist that is simulated, not by its name. The bench reads lna_stage1 in `$SIGNOFF_NETLIST` and takes the one NMOS whose gate is the net gate and one of whose ends is s1; it stops unless exactly one matches (`tests/test_vod_device.py`). V_GS minus V_th is read from that device again, and 2 I_D / g_m is printed beside it as `vod_gm_drift_pct`. On the extracted leaves the row now reads 1.69 percent worst (ss_hot_bcs) and 0.98 percent at tt, with 2 I_D / g_m at 7.9 to 9.2 percent (`signoff sim signoff/lna.toml vod` at all seven corners on commit 15e0a50).
