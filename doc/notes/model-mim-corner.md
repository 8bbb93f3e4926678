# Cc and C1 at the corner's MIM capacitance

## Failure

With Cc and C1 fixed at their values at typical, the model bench of the CI run at revision 50ee06c
missed the transistors by 3.15 dB in the notch between the bands (1.3 to 1.5 GHz) at ff_hot and by
3.11 dB at ff_hot_1v62, and its own S11 at 915 MHz read -25.6 dB against the transistors' -18.0 dB
at ff_hot. The centres stayed within 0.3 dB, so no row failed.

## Cause

The cap corner moves every MIM by about 12%: at ff_hot the kit gives 4.82 pF for Cc and 1.03 pF
for C1, against 5.45 and 1.17 pF at typical. The fitted couplings across Cc and C1 can only add
capacitance, so at the low cap corners both sat at zero and the tank resonated too low. At the high
corners they took up the spread instead (0.74 pF across Cc at ss_hot), which hid it.

## Fix

The op of the transistor run prints the capacitance of each MIM of Cc (between RFIN and NA) and of
C1 (between NB and NG), found by their nets in the extracted netlist, and the card takes their sums
at the corner. A sum more than 25% from the typical value in spice/match_values.spice fails the
bench. At ff_hot (`signoff sim signoff/guestband_lna.toml model --corner ff_hot --samples 0`) the
worst gain misfit over the grid fell to 0.38 dB and the model's S11 at 915 MHz to -18.7 dB against
the transistors' -18.0 dB. The card at tt is unchanged, since the MIMs there are at their typical
value.
