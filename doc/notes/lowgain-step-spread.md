# Low-gain step spread over the corners

## Seen
The low-gain leg is a resistor R_LG from d1 in series with the PMOS switch M_LG to vdd. With R_LG of rsil (10 by 9 um) and M_LG at 48 fingers, the lowgain bench gave a step of 10.90 dB at tt but 9.34 dB at ss_hot_bcs and 12.52 dB at ff_cold_wcs (commit ca481e8), so the lg_step row (9 to 12 dB) failed at ff_cold_wcs with ss_hot_bcs only 0.34 dB inside. A first cut with a 12 um rsil and 40 fingers was 1 dB lower everywhere and failed at ss_hot_bcs (8.37 dB).

These runs used `signoff sim signoff/lna.toml lowgain --corner CORNER --schematic --samples 0 -D netlists=DIR`, where DIR held the leaves of run E3 as extracted and merged, stage 1 extracted from its new layout, and E3's start-up with its new en pin left open. The start-up's own layout is being redrawn for the enable switch, so its extraction cannot be used yet.

## Cause
The step is 20 log(1 + R0/R_s), where R0 is the tank's own resistance and R_s the switched leg. R0 follows R_P (half rsil, half rppd) and, worked back from the measured steps and the leg's resistance, lies between 32 and 47 ohm over the corners. In the first design R_s was about 60 percent on-resistance, which rises at slow and hot corners and at low supply, and the rsil half rises with temperature too. So R_s went down where R0 went up (ff_cold_wcs) and up where R0 went down (ss_hot_bcs), which spread the step over 3.2 dB against a 3 dB window.

## Fix
R_LG is now rppd, 20 um wide and 0.6 um long (about 11 ohm including its heads), whose flat temperature coefficient partly offsets M_LG's. M_LG is 72 fingers of 5 um (about 6 ohm at tt), so the on-resistance is a third of the leg. The same runs then gave 9.66 dB (ss_hot_bcs) to 11.19 dB (ff_hot_wcs), and 10.44 dB at tt (commit ad2e16f).

A wider switch costs high-gain S21 through its off capacitance in series with R_LG (about 0.05 dB at tt for 72 fingers, estimated from the leg's admittance at 2.44 GHz) and through the C_T it displaces. C_T went from 21.6 um to 19.3 um units so that the band S21 in high gain is symmetric about 2.44 GHz again, as in run E3, and the coils stayed as frozen. High-gain S21 is then 15.04 dB at tt and 12.54 dB at ss_hot_bcs, against 15.14 and 12.55 dB in run E3.
