# Drain-current measures with an expression gave no value

## Symptom

The startup bench stopped with "no such vector as 'par(v(vdd)-v(rfout))'", and ramp_ratio had no value.

## Cause

`meas ... avg par('...')` is accepted in a netlist .meas line, but inside a .control section meas takes
a vector name only.

## Fix

The startup, function, wake and rewake benches first make the vector (`let drop = v(vdd) - v(rfout)`)
and measure `drop`.
