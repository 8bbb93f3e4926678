# Spread capacitors cannot wrap guestband_lna

## Failure

The MIM spread capacitors were to leave the product netlist for a subcircuit that wraps
guestband_lna. Cc sits between RFIN and NA and C1 between NB and NG, and NA, NB and NG are nets
inside guestband_lna, so a wrapper around it cannot reach them.

## Cause

guestband_lna keeps the coil pins inside, and giving it more pins would change every bench.

## Fix

guestband_lna_spread (spice/guestband_lna_spread.spice) repeats the core and the three coils of
guestband_lna and adds the two capacitors. A test holds its body equal to guestband_lna's plus
those two lines. `make spread` writes the ac and noise decks with guestband_lna swapped for
guestband_lna_spread and a configuration that points those two benches at them, so the sign-off
benches never include the spread level. The ac and noise figures at tt did not move when the
0 F capacitors left the product netlist.
