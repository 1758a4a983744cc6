# Drawing the die

The die (lna_die) is the core, the output buffer and the buffer's decoupling in one cell. layout/lna_die.tcl draws it in a third Magic run of `make layout`, after the leaves and the core. Like the core step, it reads lna_core.gds, lna_buffer.gds and lna_decap_buffer.gds back with `gds readonly true`, so the cells below are written out exactly as they were built, and draws only the straps between them and the die's edge pins. The core step now writes pins.tcl a second time with the core's own pins added, and every strap of the die starts from a pin looked up there.

The die is 438.2 by 419.1 um, 183,650 um2 (lna_die.area_um2 of signoff's LVS).

## Floorplan

```
  y
 413 +--------------------------+-lg-+------------------------------+
     |  start-up |   lna_decap  |    |                              |
     |  (upright)|   (core)     | g  |   lna_decap_buffer, mirrored |
     |           |              | a  |                              |
 g1 -|           +--------------+ p  +--vddb--+-vss-------------ret-+- vssd
 s1 -|           | stage 1 |st 2|-o2-| lna_buffer             out |-+- rfout
     |           |   d1    |    |    |                            |   vss
     |           +---------+----+    +-------------+--------------+    |
     |           | bias         |-vbn-             | vss drop          |
     |           |      (d1 on TopMetal2 down)     |                   |
  -6 +--en--d1--iref t2 t1 t0--vss vdd vddb--------vss----------------vss
    -26                        200  220                              412.2 x
```

The core sits at the origin as the core step drew it, 226 by 419 um, with its right edge at x = 200. A 20 um gap separates it from a column that holds the buffer below and the buffer's decoupling above. The buffer's origin is at (264.5, 97), which puts its o2 pin level with the core's o2 and its vbn pin level with the core's vbn, so both straps are straight. The decoupling is mirrored left to right, with its bounding box's lower left at (220, 192). Mirrored, its vdd pin is the one nearest the gap and its return pin ret lies on the die's right edge.

## Straps

| net | route |
|---|---|
| o2 | Metal4 straight across the gap from the core's pin to the buffer's Metal5 pin, 23 um |
| vbn | Metal3 straight across the gap |
| vddb | TopMetal1, 12 um wide, from the lower edge up the gap; a via stack to Metal3 into the buffer's vdd pin, then on along a channel between the buffer and the decoupling to a via stack onto the decoupling's vdd pin |
| vss | the buffer's vss plate straight down to the lower edge on Metal3 (30 um wide); the decoupling's substrate tie along the channel and down the right side on Metal3; both joined to the core's Metal5 vss bus by a Metal4 strap 8 um wide at y = 4 to 12 |
| vssd | the decoupling's ret pin widened down to the channel, on Metal3, at the right edge |
| rfout | Metal5, 5 um wide, from the buffer's out pin to the right edge |
| lg | Metal4 from the core's right edge into the gap and up to the top edge |
| d1 | up to TopMetal2 over stage 1's TopMetal1 d1 plate and down over the bias to the lower edge |
| g1, s1 | TopMetal1 and Metal5, 8 um wide, across the start-up to the left edge |

vss is one net, joined in metal inside the die, with three pins on the lower edge: the core's bus, the buffer's plate and the decoupling's tie. vssd touches no substrate and meets vss only through its own bond.

d1 goes down over the bias rather than left, because a route to the left edge would cross g1 and s1 and couple the tank back into the input. g1 and s1 are narrowed to 8 um where they cross the start-up's Metal4 tracks. We first drew them as wide as the core's pins (22 and 15 um), which gave g1 and s1 6 and 8.5 fF more wiring capacitance than the final straps do.

The table shows the wiring capacitance on the RF nets, summed from the capacitors of signoff's extracted netlist (`signoff run signoff/lna_die.toml --only drc,lvs,pex,lef`, commit 1ec7d0d). The left column is the core (`signoff extract signoff/lna_core.toml lna_core`) and the buffer extracted alone.

| net | core and buffer alone | die |
|---|---|---|
| o2 | 99.2 fF | 102.5 fF |
| g1 | 21.0 fF | 26.9 fF |
| s1 | 74.9 fF | 86.5 fF |
| d1 | 161.1 fF | 172.5 fF |
| rfout (the buffer's out) | 69.5 fF | 77.8 fF |

The added capacitance at g1, d1 and rfout is small next to each pad's allowance of 150 fF in the package. On the extracted die, run D1 gave K of at least 2.61 over every code (ff_hot) and 2.74 at tt, against 2.91 at tt on the extracted leaves in run E4. The two netlists also differ in their fingers (signoff's extraction of the die keeps one device a finger, the leaves' are merged), and the two causes were not separated.

## Pins

Every pin is labelled as a port of lna_die on a 1 um deep piece of metal at the die's edge. Coordinates are in the die's own frame, with the core's origin at (0, 0).

| pin | edge | layer | x, y centre (um) |
|---|---|---|---|
| g1 | left | TopMetal1 | -25.5, 145 |
| s1 | left | Metal5 | -25.5, 119.5 |
| d1 | lower | TopMetal2 | 89, -5.5 |
| rfout | right | Metal5 | 411.7, 164.5 |
| iref | lower | Metal5 | 105.6, -5.5 |
| t0 | lower | Metal5 | 124.5, -5.5 |
| t1 | lower | Metal5 | 120.745, -5.5 |
| t2 | lower | Metal5 | 116.235, -5.5 |
| en | lower | Metal5 | -5.7, -5.5 |
| lg | top | Metal4 | 201.75, 412.6 |
| vdd | lower | Metal5 | 192.5, -5.5 |
| vddb | lower | TopMetal1 | 210, -5.5 |
| vss | lower | Metal5 | 184.5, -5.5 |
| vss | lower | Metal3 | 265, -5.5 |
| vss | lower | Metal3 | 360, -5.5 |
| vssd | right | Metal3 | 411.7, 188 |

## LEF

`make lef` writes build/lef/lna_die.lef from the die's GDS with Magic's `lef write -hide`. That option gives each pin as the metal of its own net and covers the rest of every layer with an obstruction. This suits an analog macro, over which nothing may be routed. signoff's lef check takes the size (438.2 by 419.1 um), the 14 pins and the cover from it.

## Checks

`signoff run signoff/lna_die.toml --only drc,lvs,pex,lef,faults` passed every check it ran, on commit 1ec7d0d and again on e552640, which changed only the build. DRC found no violation, LVS matched 151 devices and 14 ports, and extraction gave 5089 fF of wiring. The planted fault tests/faults/die_o2_strap.patch, which leaves out the o2 strap, is caught by LVS, which reports an o2 net split in two. layout/rules.py on the die (substrate tie reach and space beside wide metal) finds no violation, with a worst tie distance of 6.2 um.

Run D1 (`signoff run signoff/lna_die.toml --release`, commit 99d6be1) judged the die whole and gave SIGNOFF PASS. The start-up row uses the amplifier's own start-up deck, because signoff drops the deck's copy of lna_die and supplies the extracted die in its place (the run's deck holds no lna_die of its own). M1's current 20 us after the ramp was 7.77 mA at tt, 7.42 mA at ss_cold and 6.12 mA at ff_hot. The AC deck at every code gave K of 2.74, 2.76 and 2.61 and |delta| of at most 0.985 at the same corners.

## Failures met while drawing, and their fixes

| failure | cause | fix |
|---|---|---|
| LVS reported an error on lna_die/port_order | the check reads the port order from the LEF, which was not built yet | `make layout` writes the LEF after the die's GDS, so the planted fault's build and CI have it |
