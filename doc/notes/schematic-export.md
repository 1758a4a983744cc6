# Schematic pictures and the symbol's netlist without a display

## Seen
Three things stopped the first attempts at the schematic pictures and the symbol's test.

1. `xschem --png` wrote nothing without an X display, and `--svg` exported only the default 1000 by 700 window, which cut off the right side of stage 1. `xschem zoom_full` does not help without a display, because xschem does not know the extent of its texts there.
2. ImageMagick's own SVG renderer (there is no rsvg-convert or Inkscape here) stopped on lna_bias with "vector graphics nested too deeply".
3. xschem exited with status 10, with a correct netlist written, whenever a schematic had a net that only inputs touch, for example a `lab_pin` on an input of the symbol.

## Cause
1. PNG export draws through X. SVG export works headless, but without an explicit area it takes the window's.
2. The renderer runs past its nesting limit on a large file whose colours come from CSS classes (lna_bias's SVG has about 1,100 elements). With the same colours written as attributes on each element it renders every leaf. We did not look further into its code.
3. xschem reports its netlist warnings in the exit status. `lab_pin` has an input pin, so a net of a label and an input pin has no driver.

## Fix
`benches/schematic_png.py` works out each schematic's extent from its wires, instances and texts with a generous estimate of text width, passes it to `xschem print svg FILE W H X1 Y1 X2 Y2`, writes the class colours out as attributes on each element, and lets ImageMagick trim the white border. The test schematic `tests/cases/lna_top_placed.sch` uses ipin, opin and iopin on the symbol's terminals, so every net has a driver and xschem exits 0, and the test still requires the netlist file and its one lna_top instance.

The kit's xschemrc also reads the environment variable PDK, and where it names another kit the rc stops at a missing file after the library path is set. Netlisting still works, but the script and the test set PDK to ihp-sg13g2 for xschem.
