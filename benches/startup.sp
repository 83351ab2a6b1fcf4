startup: bias reference from EN and from a VIN ramp
.include ../cells/ldo_bias.sp
.param vdd=1.8 dvdd=1.2

* enable case
vina vina 0 {vdd}
vena ena_s 0 pulse(0 {vdd} 2u 5n 5n 1 2)
rena ena_s ena 1k
venba enba_s 0 pulse({vdd} 0 2u 5n 5n 1 2)
renba enba_s enba 1k
xba vina 0 ena enba ica ipa isa boka ldo_bias
xlca ica ica vina vina sg13_hv_pmos w=2u l=4u
xlpa ipa ipa vina vina sg13_hv_pmos w=2u l=4u
vsa lsa isa 0
xlsa lsa lsa vina vina sg13_hv_pmos w=2u l=4u
xwa boka 0 cparasitic c=5f

* ramp case
vinb vinb 0 pwl(0 0 100u {vdd})
renb vinb enb 1k
renbb 0 enbb 1k
xbb vinb 0 enb enbb icb ipb isb bokb ldo_bias
xlcb icb icb vinb vinb sg13_hv_pmos w=2u l=4u
xlpb ipb ipb vinb vinb sg13_hv_pmos w=2u l=4u
vsb lsb isb 0
xlsb lsb lsb vinb vinb sg13_hv_pmos w=2u l=4u
xwb bokb 0 cparasitic c=5f

.control
set num_threads=1
save i(vsa) i(vsb) i(vina) i(vinb) v(vina) v(vinb) v(boka) v(bokb)
tran 10n 130u 0 20n

* IBS copies the reference branch 1:1, so its ammeter stands in for that branch.
* Read values by index rather than by meas, so that a block that never starts still completes the run.
* The start ends at the last sample below 90%, as the kick overshoots.
let n = vector(length(time))
let ka = vecmax(n * (time le 20u))
let ia_end = i(vsa)[ka]
let below = (time gt 2u) * (time le 20u) * (i(vsa) lt 0.9 * ia_end)
let start_us = (vecmax(time * below) - 2u) * 1e6
let bias_ua = ia_end * 1e6
print start_us
print bias_ua
let bok_ok = v(boka)[ka] gt 0.5 * v(vina)[ka]
print bok_ok
let bias_total_ua = -i(vina)[ka] * 1e6
print bias_total_ua

let kb = length(time) - 1
let bias_ua = i(vsb)[kb] * 1e6
print bias_ua
let bok_ok = v(bokb)[kb] gt 0.5 * v(vinb)[kb]
print bok_ok
let bias_total_ua = -i(vinb)[kb] * 1e6
print bias_total_ua
.endc
.end
