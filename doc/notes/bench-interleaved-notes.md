# Mismatch sample lost to an interleaved ngspice note

## Seen
One of the 20 mismatch samples of the two-tone bench failed with `not a 'name = number' line: 'code4_va = 6.8138230826e-Note: Starting dynamic gmin stepping'`.

## Cause
The bench ran ngspice with standard error merged into its log. That sample's operating point needed gmin stepping, and ngspice's note on standard error landed in the middle of a printed figure.

## Fix
Standard output and standard error go to separate files (NAME.log and NAME.err). Figures are read from the first, and both are searched for errors.
