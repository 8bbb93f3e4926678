* Estimated wiring and MIM bottom-plate capacitance at the core pins, used until the core is drawn.
* The bottom plate of Cc is counted on RFIN and that of C1 on NB.
.param cw_rfin=150f
.param cw_na=50f
.param cw_nb=75f
.param cw_ng=50f
.param cw_ns=50f
.param cw_rfout=30f
