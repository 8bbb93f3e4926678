# Ideal tank switch stayed open with BAND high

## Symptom

In the lumped test core for the two-state sizing run (tests/cases/sizing/ideal_core.spice), the
BAND-high admittance came out equal to the BAND-low one: the impedance across NB and NG was
about 1e10 ohm in place of 6.5 ohm in series with the two 20 pF blocking capacitors.

## Cause

The switch was an ngspice S element controlled by BAND. The sizing deck sets BAND by
`alter vband dc = 1.8` between the two states, and the S element kept the open state of the
first operating point, so the `ac` runs of the second state saw it open.

## Fix

The test core uses a behavioural current `i=v(SA,SB)*v(BAND)/11.7`, which is 6.5 ohm at 1.8 V
and open at 0 V with no state of its own. The transistor switch of band_switch has no such memory:
on the schematic core the same deck gives 8.20 - 10.17j ohm across NB and NG at 1575.42 MHz.
