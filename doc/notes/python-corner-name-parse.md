# Crossing names that the figure parser could not read

## Failure

The first sweep at the crossings failed at x_ss_1p62v_-40c_high with "no figures in the output",
although `signoff sim` had printed the figures of that corner.

## Cause

The corner name carried the minus sign of -40 C, and the parser read the line "BENCH CORNER: ..."
with a word pattern (\w+), which stops at a minus sign.

## Fix

Cold corners are named with m40 (x_ss_1p62v_m40c_high) and the parser splits on spaces. A test holds
that the 18 crossing names are distinct and that a missing corner fails.
