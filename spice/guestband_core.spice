* guestband_core: the drawn unit (cascode, load, match capacitors, tank switch, bias and power-down)
.subckt guestband_core VDD VSS EN BAND RFIN RFOUT NA NB NG NS

* ENABLE AND ONE-SHOT
xpower VDD VSS EN ITM ENI ENIB FC FCB lna_power

* BIAS
xbias VDD VSS ENI ENIB IREP IVC ITM bias_gm
xmirror VDD VSS IREP IVC NA VCAS ENI ENIB FC FCB bias_mirror

* SIGNAL PATH
xcaps RFIN NA NB NG match_caps
xswitch VDD VSS BAND FC NB NG band_switch
xcascode RFOUT NG NS VCAS VSS lna_cascode
xload VDD RFOUT VSS lna_load

.ends guestband_core
