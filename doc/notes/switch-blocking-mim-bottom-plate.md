# Blocking MIMs of the tank switch load NB and NG

## Failure

band_switch was first drawn with two 20 pF blocking MIMs (11 units of 30 by 30 um each) and a
110 um switch, as planned. On the extracted core the two-state sizing run (`make match`) found no
match: with BAND low S11 at 2.44 GHz was -8.9 dB at best (-8.4 dB over the MIM spread), and with
BAND high -9.5 dB at 1575.42 MHz. The solve with Cc and C1 free still failed.

## Cause

The plan budgeted about 0.08 pF to ground on each of NB and NG with the switch off, from MSW's
junctions and overlaps. It left out the met3 bottom plates of the blocking MIMs. Extraction gave
163 fF from SA to VSS and 166 fF from SB to VSS for 20 pF, about 0.8% of the capacitance, and
behind 20 pF nearly all of it appears at NB and NG. The switch's routing added 34 fF on NB and
43 fF on NG. NB swings about three times the incident wave at 2.44 GHz, so capacitance there costs
about three times what the same capacitance costs on NG (schematic runs at tt with capacitors
added on SA or SB alone).

## Fix

The blocking MIMs do not need to be large. Their reactance stays in the shorting path, but the
two-state solve moves Lg, L1 and Ls around it, and a smaller MIM carries less bottom plate. We
ran the sizing routine on copies of the extracted netlist with elements removed or resized, and
the noise of each solved match in a .noise run at tt:

| Variant of the extracted core | BAND low S11 915 / 2440 MHz (dB) | BAND high S11, worst of 1559 to 1606 MHz (dB) | NF 2.44 GHz (dB) |
|---|---|---|---|
| 4 units a MIM, 22 fingers, C1 24 um | -19.0 / -13.3 | -9.1 | 4.2 |
| 4 units, 12 fingers, C1 22 um (drawn) | -20.8 / -15.7 | -11.5 | 4.25 |
| the same, SA and SB capacitance to VSS removed | -23.8 / -22.3 | | 3.84 |
| the same, MSW removed | -22.0 / -18.8 | | 3.87 |
| the same, NB and NG wiring to VSS removed | -21.5 / -19.1 | | 3.90 |
| no switch at all, C1 22 um | -27.6 / -27.5 | | 3.47 |

The rows with blank GNSS figures were solved with BAND low alone. Each of the three parts costs
about 0.3 dB at 2.44 GHz, and the switch as drawn costs about 0.8 dB.

band_switch now has 4 units a MIM (7.3 pF) and MSW at 60 um in 12 fingers (about 15 ohm on at tt,
20 ohm at ss_hot), and C1 is 22 um (0.98 pF). Three units a MIM, or C1 at 23 um, miss the GNSS
acceptance of -10 dB. `make match` then passes both states' acceptance on the extracted core.

The price is noise at 2.44 GHz with BAND low. The noise bench gives 4.35 dB at tt, 5.09 dB at
ff_hot_1v62 and 5.21 dB at ss_hot (`signoff sim signoff/guestband_lna.toml noise`, extracted
core), against 3.18 and 3.87 dB before the switch. The row still holds its 5.5 dB limit, with
0.29 dB to spare at ss_hot.
