* Terminals of every npn13G2
.save v(vdda) v(xdut.a) v(xdut.vlift) v(xdut.xlpf.b) v(xdut.xlpf.x1) v(xdut.xlpf.x2) v(xdut.xlpf.h)
.save v(xdut.xlpf.b5) v(xdut.xlpf.c6) v(xdut.xlpf.ccol) v(xdut.xlpf.vcas) v(xdut.xlpf.xcore.c4)
.save v(xdut.xlpf.xcore.m9) v(xdut.xlpf.xptat.base) v(xdut.xlpf.xptat.q2_collector) v(xdut.xlpf.xptat.ptat_r)
.save v(xdut.xlpf.xbias.casc_level) v(xdut.xlpf.xbias.stack_low) v(xdut.xlpf.xbias.qcc_collector)
