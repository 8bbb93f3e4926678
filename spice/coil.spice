* Lumped coil: inductance with a series and a parallel loss resistor
* Rs = coil_a*l and Rp = l/coil_b give Q = 10 at 915 MHz and at 2.44 GHz for any l.
* coil_a and coil_b come from guestband/llc.py through match_values.spice.
.subckt coil p n l=1n
Lcoil p mid {l}
Rseries mid n {coil_a*l}
Rparallel p n {l/coil_b}
.ends coil
