# Tank switch

band_switch shorts the L1-C1 tank of the match when BAND is high, which turns the LLC network
into the single-band match of an inductively degenerated stage near 1575.42 MHz (GNSS L1). With
BAND low it is open and the amplifier receives 915 MHz and 2.44 GHz at once.

## Ports

| Pin | Direction | Description |
|---|---|---|
| VDD | supply | 1.62 to 1.98 V |
| VSS | ground | |
| BAND | input | 1.8 V CMOS, static, high closes the switch |
| FC | input | fast-charge pulse from lna_power, high during the one-shot |
| NB | analog | the tank's node on the Lg side |
| NG | analog | the tank's node on the gate side |

## Circuit

- MSW (nfet_01v8, 12 fingers of 5 um, L 0.15) sits between two blocking MIMs, CBA on NB and CBB
  on NG, each four 30 by 30 um units of cap_mim_m3_1 (7.3 pF). Its drain (SA), the terminal with
  the fewer diffusion strips, faces NB.
- RHA and RHB (res_high_po_0p35, L 19, about 20 kohm) hold SA and SB at VSS, so the gate of MSW
  sees the whole VDD with no body effect. A switch with its source and drain at the gate bias
  (about 0.75 V) would be below threshold at 1.62 V.
- MFA and MFB (W 2) short the hold resistors while FC is high. The blocking MIMs then charge to
  the gate bias inside the one-shot, instead of pulling the bias down through Rfeed afterwards.
- Two inverters drive the gate of MSW from BAND (MI1, MI2, PMOS at L 0.25 for low leakage at ff
  and 85 C). BAND has no pull resistor.

The width of MSW and the size of the MIMs are set by the capacitance that the open switch hangs on
NB and NG, not by the on-resistance. The met3 bottom plates of the MIMs (about 0.8% of their
capacitance), the junctions and overlaps of MSW and the wiring appear almost whole at NB and NG,
and NB swings about three times the incident wave at 2.44 GHz. The note on the bottom plates of
the blocking MIMs in doc/notes gives the runs that chose the sizes.

## Figures

The on-resistance is printed by the ac bench as switch_ron_ohm: one finger of MSW with its gate
at VDD and 1 mV across it, scaled to 12 fingers. At 1 mV the kit's drain and source resistance is
counted, which a gds at Vds = 0 leaves out (about 30% of the total).

| Corner | Ron (ohm) |
|---|---|
| tt, 1.8 V, 27 C | 14.95 |
| ss_cold, 1.62 V, -40 C | 14.92 |
| ss_hot, 1.62 V, 85 C | 20.05 |
| ff_hot_1v62, 1.62 V, 85 C | 19.65 |

These come from `signoff sim signoff/guestband_lna.toml ac` at each corner on the extracted core.
The switch path from NB to NG in the sizing run's core admittance is 12.6 - 26.7j ohm at 1575.42 MHz
at tt (spice/match_values.spice), the reactance being that of the two blocking MIMs in series.
