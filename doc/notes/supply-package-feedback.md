# Feedback through the supply once the package is in

## Seen
With each bench supply fed through a bond wire (1 nH with 0.3 ohm, spice/package.spice) and the amplifier on one supply pin with no on-chip decoupling, the sparam bench at tt gave K = -1.67 and |delta| = 1.02 (worst at code 6). With the trim then picking by M1's gm/I_D, S21 at code 4 rose to 19.5 dB, 4.5 dB above the design. Before the package, every bench fed VDD from an ideal source and K was in the thousands.

## Cause
All three stages return their RF current through VDD. Behind a bond wire the supply node has an impedance of about 15 ohm at 2.44 GHz, so the follower's drain current, the tank and R_L2 all see each other there, and the output feeds back to the input through the supply.

## Fix
The buffer has its own supply pin, vddb, for its drain and its gate feed. The core (lna_core) and the buffer's pin each hold one lna_decap: 36 units of cap_cmim at 30 by 30 um (49 pF) in series with R_D, about 2 ohm of rsil. R_D was swept at tt and ss_hot_bcs with the 36 units kept:

| R_D (rsil, 10 um wide) | K at tt | S21 at tt | K at ss_hot_bcs | S21 at ss_hot_bcs |
|---|---|---|---|---|
| 0.3 um long, about 1.1 ohm | 168 | 15.32 dB | 263 | 11.92 dB |
| 1.5 um, about 2 ohm (kept) | 178 | 15.22 dB | 278 | 11.84 dB |
| 3 um, about 3 ohm | 125 | 15.11 dB | 199 | 11.76 dB |
| 4.4 um, about 4 ohm | 96 | 15.02 dB | 156 | 11.69 dB |
| 7 um, about 6 ohm | 68 | 14.88 dB | 111 | 11.60 dB |

K peaks near 2 ohm, and S21 falls with R_D because R_D is what the RF return sees at 2.44 GHz. With 24 units K fell to 142 at tt, and 48 units gained 0.01 dB of S21, so 36 units (a 6 by 6 array) were kept. These runs were `signoff sim signoff/lna.toml sparam` on copies of the tree with R_D and the unit count edited in the netlist, on commit 01a9ee7 with the gm/I_D trim (codes 4 and 6). With the decoupling in place and the buffer on vddb, K is 159 or more at every corner and code in sign-off run R4.

`make package-cases` keeps the failing cases on patched copies of the tree at tt (doc/runs/package_no_decoupling.txt). On the schematic leaves (commit 9e58b73) one supply pin with no decoupling gave K = -1.67 and |delta| = 1.02, and two pins with no decoupling were stable (K = 5.8) with K far closer to 1 than the design's 178. On the extracted leaves (commit e01ad1e) the same cases give K = -1.80 and K = 2.82, against 180 as built. With the gain trim the search itself sees the gain that the supply feedback adds, so those copies trim to codes 2 and 5 where the design takes code 4.
