* released state, code held by the bench
* levels of the VIN-domain inputs, each through 1 kohm; decks set dvdd and code
ven en_s 0 {dvdd}
vrun run_s 0 {dvdd}
vready ready_s 0 {dvdd}
vlow low_s 0 0
vt5 t5_s 0 {dvdd*floor(code/32)}
vt4 t4_s 0 {dvdd*(floor(code/16)-2*floor(code/32))}
vt3 t3_s 0 {dvdd*(floor(code/8)-2*floor(code/16))}
vt2 t2_s 0 {dvdd*(floor(code/4)-2*floor(code/8))}
vt1 t1_s 0 {dvdd*(floor(code/2)-2*floor(code/4))}
vt0 t0_s 0 {dvdd*(code-2*floor(code/2))}
ren en_s en 1k
rrun run_s run 1k
rready ready_s ready 1k
rlow low_s low 1k
rt5 t5_s t5 1k
rt4 t4_s t4 1k
rt3 t3_s t3 1k
rt2 t2_s t2 1k
rt1 t1_s t1 1k
rt0 t0_s t0 1k
