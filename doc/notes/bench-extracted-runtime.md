# Transient benches on the extracted core

## Failure

The first whole run on the extracted core took 23 minutes for signoff/guestband_lna.toml alone. The
wake bench took about 1,115 s at each corner and the function bench about 300 s at tt, which with the
start-up fault rerunning the function bench at five corners left little of CI's 30 minutes.

## Cause

The extracted core has every finger as its own device (504 devices) and 246 wiring capacitors, and
both benches ran a 10 ps step, 41 points in a 2.44 GHz period, over 5.4 us and 1.45 us.

## Fix

Both benches run a 20 ps step. The function bench enables at 20 ns instead of 0.2 us, so its window
(1.0 to 1.2 us after the edge) ends sooner. At tt the function bench moved its 2.44 GHz gain by 0.07 dB
and now takes 180 s. The wake bench gave the same settle times at tt as with 10 ps (0.129 us for the
drain current, 0.315 us for the gain), since both are taken against the run's own 5 us values, in
724 s with other runs sharing the machine.
