* lumped guestband_core with an ideal device and an ideal tank switch, for the two-state sizing run
.subckt guestband_core VDD VSS EN BAND RFIN RFOUT NA NB NG NS

* BIAS
rsupply VDD VSS 450
rfeed NA VSS 5k
rload VDD RFOUT 200

* MATCH CAPACITORS AND WIRING
ccc RFIN NA 5.5p
cc1 NB NG 1.2p
cwrfin RFIN VSS 150f
cwna NA VSS 50f
cwnb NB VSS 75f
cwng NG VSS 50f
cwns NS VSS 50f

* DEVICE
cgs NG NS 2p
gm1 RFOUT NS NG NS 70m

* TANK SWITCH
cba NB SA 20p
cbb NG SB 20p
cja SA VSS 80f
cjb SB VSS 80f
rha SA VSS 20k
rhb SB VSS 20k
* 6.5 ohm with BAND at 1.8 V and open at 0 V; an S switch keeps its first state in the op
bsw SA SB i=v(SA,SB)*v(BAND)/11.7
.ends
