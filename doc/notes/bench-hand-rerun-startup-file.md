# A deck rerun by hand gave another operating point

## Failure

The large bench's run.sp at ss_hot, copied out of its `signoff sim` folder and run with plain
`ngspice -b` for the 10 ps step check, gave an op supply current of 4.1885 mA against 4.1771 mA in
the signoff run of the same deck. The step check would have mixed two operating points.

## Cause

signoff starts ngspice with SPICE_USERINIT_DIR pointing at a start-up file of its own, which sets
`ngbehavior=hsa` for the kit, among other options. A hand run without it reads the SKY130 models in
ngspice's default mode.

## Fix

Decks rerun by hand outside signoff (the 10 ps check, the rb_narrow model bench rerun) take a
start-up file with the same lines (num_threads=1, ng_nomodcheck, norefvalue, numdgt=10,
ngbehavior=hsa) through SPICE_USERINIT_DIR. With it the copied deck gave 4.1771 mA, as signoff did.
