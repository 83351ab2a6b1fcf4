model released: the whole regulator released at 1 mA, its operating point and .noise
.include $ROOT/cells/ldo.sp
* 1 Tohm from every node, as in the noise bench
.option rshunt=1e12
* code 31 with the half step is where the search ends without mismatch, the DAC's own zero
.param code=31 iload=1m

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 dc 0.4 ac 1
rref vref_source vref 1k noisy=0

* released after the search, half step on
.include $ROOT/benches/released_drive.inc
* en run cal eq strobe half preset ready
xldo vin 0 dvdd vout vref en run low low low ready low ready t5 t4 t3 t2 t1 t0 dec bok ldo_analog
iload vout 0 {iload}
cdec dec 0 5f
cbok bok 0 5f

.nodeset v(vout)=1.2 v(xldo.fb)=0.4
.include $ROOT/benches/released_nodeset.inc

.control
* seed, first without the search switch
* The first seed shrinks xsc, which is off in the released state, and the second solves the
* unchanged circuit from there. With xsc on beside the fb switch, little of VOUT reaches the
* amplifier, gmin stepping stops where the hold-off releases, and ngspice falls back to a short
* transient that leaves VOUT near ground and the decision latch flipped.
alter @n.xldo.xswitch.xsc.nsg13_hv_nmos[mult] = 1e-6
.include $ROOT/benches/released_seed.inc
.include $ROOT/benches/released_seed.inc
op
let released_fb = v(xldo.fb)
let released_window = 0.005
.include $ROOT/benches/released_check.inc
if released_faults gt 0
  quit 1
end
print v(xldo.inp) v(xldo.inn) v(vout) v(xldo.da) v(xldo.pg) v(xldo.fb) v(vref)
print v(xldo.ibc) v(xldo.ibp) v(xldo.ibs) v(xldo.xbias.vpg) v(xldo.xbias.vng) v(xldo.db)
* model: operating point prints
* model: analyses
.endc
.end
