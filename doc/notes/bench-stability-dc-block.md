# Stability bench dragged RFOUT through its DC block

## Symptom

The stability bench stopped at its bias check: the current 3 us after the enable edge was 0.32 of the
on-state op at tt.

## Cause

Port 2 sat behind a 1 uF fixture capacitor. In the transient RFOUT starts at VDD in sleep, so after the
edge M2 had to discharge 1 uF before any current reached RL, which takes tens of microseconds.

## Fix

The DC block is 1 nF. It is still under 2 ohm at 100 MHz, and RFOUT settles within the 3 us of the
bias check. The bench now reads K of 3.27 and |delta| of 0.62 at tt.
