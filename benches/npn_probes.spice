* Collector-emitter and base-emitter voltage of every npn13G2
* Control lines: a bench includes this file inside its .control block, after a transient.
let vce_q1 = v(xdut.xlpf.b) - v(xdut.vlift)
let vce_q2 = v(xdut.xlpf.ccol) - v(xdut.a)
let vce_q3 = v(xdut.xlpf.ccol) - v(xdut.xlpf.x1)
let vce_q4 = v(xdut.xlpf.xcore.c4) - v(xdut.xlpf.x2)
let vce_q5 = v(xdut.xlpf.b5) - v(xdut.xlpf.x2)
let vce_q6 = v(xdut.xlpf.c6) - v(xdut.vlift)
let vce_q7 = v(xdut.xlpf.x1) - v(xdut.vlift)
let vce_q8 = v(xdut.xlpf.ccol) - v(xdut.xlpf.xcore.c4)
let vce_q9 = v(xdut.xlpf.xcore.m9) - v(xdut.vlift)
let vce_q10 = v(xdut.xlpf.h) - v(xdut.xlpf.xcore.m9)
let vce_ptat_q1 = v(xdut.xlpf.xptat.base)
let vce_ptat_q2 = v(xdut.xlpf.xptat.q2_collector) - v(xdut.xlpf.xptat.ptat_r)
let vce_bias_qcas = v(xdut.xlpf.xbias.casc_level) - v(xdut.xlpf.xbias.stack_low)
let vce_bias_qcr = v(xdut.xlpf.vcas) - v(xdut.xlpf.xbias.casc_level)
let vce_bias_qcc = v(xdut.xlpf.xbias.qcc_collector) - v(xdut.xlpf.ccol)
let vbe_q1 = v(xdut.a) - v(xdut.vlift)
let vbe_q2 = v(xdut.xlpf.b) - v(xdut.a)
let vbe_q3 = v(xdut.xlpf.b) - v(xdut.xlpf.x1)
let vbe_q4 = v(xdut.xlpf.x1) - v(xdut.xlpf.x2)
let vbe_q5 = v(xdut.xlpf.b5) - v(xdut.xlpf.x2)
let vbe_q6 = v(xdut.xlpf.b5) - v(xdut.vlift)
let vbe_q7 = v(xdut.xlpf.xcore.c4) - v(xdut.vlift)
let vbe_q8 = v(xdut.xlpf.h) - v(xdut.xlpf.xcore.c4)
let vbe_q9 = v(xdut.xlpf.xcore.m9) - v(xdut.vlift)
let vbe_q10 = v(xdut.xlpf.h) - v(xdut.xlpf.xcore.m9)
let vbe_ptat_q1 = v(xdut.xlpf.xptat.base)
let vbe_ptat_q2 = v(xdut.xlpf.xptat.base) - v(xdut.xlpf.xptat.ptat_r)
let vbe_bias_qcas = v(xdut.xlpf.xbias.casc_level) - v(xdut.xlpf.xbias.stack_low)
let vbe_bias_qcr = v(xdut.xlpf.vcas) - v(xdut.xlpf.xbias.casc_level)
let vbe_bias_qcc = v(xdut.xlpf.vcas) - v(xdut.xlpf.ccol)
