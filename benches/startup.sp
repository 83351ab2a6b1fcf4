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
* The start time comes from vector operations rather than a crossing measure, so a block that never
* starts prints a huge start_us instead of failing the run.
meas tran ia_end find i(vsa) at=20u
let after = (time gt 2u) * (time lt 20u) * (i(vsa) ge 0.9*ia_end)
let start_us = (vecmin(time + 1 - after) - 2u) * 1e6
let bias_ua = ia_end * 1e6
print start_us
print bias_ua
meas tran boka_end find v(boka) at=20u
meas tran vina_end find v(vina) at=20u
let bok_ok = boka_end gt 0.5 * vina_end
print bok_ok
meas tran ia_total find i(vina) at=20u
let bias_total_ua = -ia_total * 1e6
print bias_total_ua

let last = length(time) - 1
let bias_ua = i(vsb)[last] * 1e6
print bias_ua
let bok_ok = v(bokb)[last] gt 0.5 * v(vinb)[last]
print bok_ok
let bias_total_ua = -i(vinb)[last] * 1e6
print bias_total_ua
.endc
.end
