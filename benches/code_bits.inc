* logic levels, and the six code bits taken from node code, one volt a step
vhigh high_source 0 {dvdd}
vlow low_source 0 0
rhigh high_source high 1k
rlow low_source low 1k
bt5 t5_source 0 v = v(dvdd)*(floor(v(code)/32 + 1e-3) - 2*floor(v(code)/64 + 1e-3))
bt4 t4_source 0 v = v(dvdd)*(floor(v(code)/16 + 1e-3) - 2*floor(v(code)/32 + 1e-3))
bt3 t3_source 0 v = v(dvdd)*(floor(v(code)/8 + 1e-3) - 2*floor(v(code)/16 + 1e-3))
bt2 t2_source 0 v = v(dvdd)*(floor(v(code)/4 + 1e-3) - 2*floor(v(code)/8 + 1e-3))
bt1 t1_source 0 v = v(dvdd)*(floor(v(code)/2 + 1e-3) - 2*floor(v(code)/4 + 1e-3))
bt0 t0_source 0 v = v(dvdd)*(floor(v(code)/1 + 1e-3) - 2*floor(v(code)/2 + 1e-3))
rt5 t5_source t5 1k
rt4 t4_source t4 1k
rt3 t3_source t3 1k
rt2 t2_source t2 1k
rt1 t1_source t1 1k
rt0 t0_source t0 1k
