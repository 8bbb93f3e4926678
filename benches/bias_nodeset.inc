* On-state bias lines at tt, from an op of the whole amplifier
.nodeset v(xdut.xcore.xbias.ngate)=0.677 v(xdut.xcore.xbias.pgate)=0.623
.nodeset v(xdut.xcore.xmirror.vb)=0.734 v(xdut.xcore.irep)=1.178 v(xdut.xcore.vcas)=1.205
