# IIP3 lost at ss_hot in stage 2

## Seen
With R_L2 at 80 ohm the two-tone bench gave -10.6 dBm at tt and -12.7 dBm at ss_hot. IM3 read at every node showed stage 1 near +2 dBm referred to the input and the drop at o2.

## Cause
At ss_hot, rsil at wcs and 85 C raise R_L2 by about a third, so o2 sat at 0.47 V against M3's saturation voltage of 0.26 V. The -30 dBm tones swing o2 by about 0.22 V peak, so M3 entered triode on the peaks. Moving gain from stage 2 to stage 1, raising the buffer current by a fifth, or widening M4 each moved IIP3 and S21 along the same line of about 1 dB for 1 dB.

## Fix
R_L2 is 60 ohm, which puts o2 at 0.62 V at ss_hot and IIP3 at -9.8 dBm. The cost is S21, now 14.9 dB at tt and 11.6 dB at ss_hot_bcs, because ss_hot (rsil wcs) sets IIP3 and ss_hot_bcs (rsil bcs) sets S21, and the rsil and cmim spread between them is worth about 3.5 dB of gain.

R_L2 has since become rppd, with M3 at V_od1 and a larger follower (the note on IIP3 at the hot corners with slow passives).
