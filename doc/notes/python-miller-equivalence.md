# Miller load and the plain-device equivalent

## What we expected

A device with Cgd and a voltage gain A from gate-source voltage to drain should size like a plain device (Cgs, gm) with Cgs + Cgd(1 + A), within 1% on Lg, L1, C1 and Ls.

## What the solver gave

With Cgs = 0.7 pF, Cgd = 0.1 pF, gm = 60 mS and A = 2 (a realistic cascode), Lg, L1 and C1 agree within 1.1% but Ls comes out 10.8% larger than for the plain device. The Miller current enters the gate and returns through the drain and the cascode, never through Ls. Part of the gate current, jω·Cgd·v(NG), depends on the gate voltage alone, as a capacitor to ground would. Only the rest, jω(Cgs + A·Cgd)·vgs, follows the gate-source voltage that the degeneration acts on. To first order the real part of the gate impedance is gm·Ls·(Cgs + A·Cgd)/C², with C = Cgs + Cgd(1 + A), against gm·Ls/C for the plain device. Ls therefore grows by C/(Cgs + A·Cgd), which is 1.111 for these values against 1.108 solved.

A finite drain conductance (gm/A) makes the gain complex and puts a conductance into the Miller admittance, which moves Ls again (6.3% instead of 10.8%). Device.ideal therefore takes the drain as an ideal node at -A·vgs.

## Consequence

Cgs + Cgd(1 + A) is an equivalence for the reactive part only. The routine takes the full two-port Y of lna_cascode from ngspice, so both effects are in the real solution. The test uses Cgd = 25 fF with A = 10 (0.275 pF of Miller capacitance, close to the 0.28 pF estimate for M1), checks Lg, L1 and C1 against the plain device within 1%, and checks Ls against the plain value times C/(Cgs + A·Cgd) within 1%.
