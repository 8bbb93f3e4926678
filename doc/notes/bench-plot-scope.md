# Bias check read a vector of another plot

## Symptom

The first ac run ended with "vector idd_wake is not available" and printed no S11.

## Cause

The wake current was measured in the transient plot and then used after an op, which opens a plot of
its own, so the vector was out of scope.

## Fix

Each bench takes its on-state reference first and keeps it in a control variable (`set idd_ref =
"$&idd_on"`), which every later plot can read.
