* On-state bias lines at tt, from an op of the whole amplifier. Only core-level nets are named,
* since the extracted core flattens the nets inside its leaves.
.nodeset v(xdut.xcore.irep)=1.178 v(xdut.xcore.vcas)=1.205
