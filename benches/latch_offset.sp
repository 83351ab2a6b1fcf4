latch_offset: input-referred offset of the search latch, from a slow ramp in both directions
.include ../cells/ldo_latch.sp
.param vdd=1.8 span=25m cycles=200

.option rshunt=1e12
* tighter charge and current tolerances: with the defaults, some runs stopped with timestep too small as the latch regenerates
.option chgtol=1e-16 abstol=1e-13

* supply
vin vin 0 {vdd}

* strobe and its complement as the level shifter gives them, 1 MHz, high for the second half of each cycle
vstrobe strobe_source 0 pulse(0 {vdd} 1.5u 2n 2n 498n 1u)
rstrobe strobe_source strobe 1k
vstrobe_b strobe_b_source 0 pulse({vdd} 0 1.5u 2n 2n 498n 1u)
rstrobe_b strobe_b_source strobe_b 1k

* drain B: the mirror diode of the amplifier at its search current, about 15 kohm as in the core
ib vin db 5u
xdiode_b db db 0 0 sg13_hv_nmos w=40u l=5u ng=4
cdb db 0 0.25p

* drain A: o1 as its capacitance in the search state (1.5 pF at 100 kHz and tt, search_capacitance
* record), fed through 100 kohm instead of the equalising switch so that each decision starts
* from the ramp
ia vin ref 5u
xdiode_a ref ref 0 0 sg13_hv_nmos w=40u l=5u ng=4
vramp da_source ref pwl(0 {-span} {1u + cycles*1u} {span} {1u + 2*cycles*1u} {-span})
ra da_source da 100k
cda da 0 1.5p

xlatch vin 0 da db strobe strobe_b dec ldo_latch
cdec dec 0 5f

.control
save v(da) v(db) v(dec) v(strobe)
tran 10n 402u
linearize v(da) v(db) v(dec) v(strobe)
set wr_singlescale
set wr_vecnames
wrdata latch_ramp.txt v(da) v(db) v(dec) v(strobe)
meas tran strobe_high max v(strobe)
meas tran strobe_low min v(strobe)
print strobe_high strobe_low
.endc
.end
