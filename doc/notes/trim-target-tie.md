# Typical die on a tie between codes 3 and 4

## Seen
With the frozen gm/I_D target set to the mean of the typical die's codes 3 and 4 (7.02363 per volt), the search at tt found both codes 0.31606 per volt away and picked code 4, although ties go to the lower code.

## Cause
A target exactly halfway between two codes leaves the typical die on a tie, and which side wins is decided by the last digit of the frozen constant and by solver noise. Every figure at tt would then move by about a code's worth (about 1 dB of gain) on a change that should not matter.

## Fix
The target is the typical die's figure at code 4 (6.70757 per volt, from `make trim-target`), so the typical die lands on code 4 with no residual. The range is four codes below the typical die and three above it.
