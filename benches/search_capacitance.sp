search_capacitance: o1's capacitance in the search state, from its admittance against drain B
.include ../cells/ldo.sp
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* search state: bias on, pass held off, both inputs on the reference, half step neutral
* mid-scale
vcode code 0 32
.include code_bits.inc

* en run cal eq strobe half preset ready t5..t0
xldo vin 0 dvdd vout vref high low high low low low low low t5 t4 t3 t2 t1 t0 dec bok ldo_analog
rload vout 0 {1.2/iload}
cdec dec 0 5f
cbok bok 0 5f

* o1 driven against drain B: drain B is a diode node of about 15 kohm, so the ac current through
* vhold is o1's own admittance; its imaginary part over omega is the capacitance that the
* search integrates on
vhold xldo.da xldo.db dc 0 ac 1

.control
save vhold#branch v(vin) v(xldo.pg) v(xldo.bok_v) v(xldo.da) v(xldo.db)
op
* the search state: pass gate at VIN, bias_ok high, o1 within reach of drain B
let gate_gap = v(vin) - v(xldo.pg)
let bias_margin = v(xldo.bok_v) - 0.9*v(vin)
if gate_gap gt 0.05
  echo "Error: the pass gate is not held at VIN"
end
if bias_margin lt 0
  echo "Error: bias_ok is low"
end
ac dec 10 1k 1meg
let c_all = -imag(vhold#branch)/(2*pi*frequency)*1e12
meas ac c_pf find c_all at=100k
meas ac c_10k_pf find c_all at=10k
.endc

.end
