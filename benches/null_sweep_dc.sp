null_sweep_dc: output error at every trim code in the released state
.include ../cells/ldo.sp
* written beside the deck by measure/null_sweep.py: the logic's standard cells without its XSPICE devices
.include logic_draw.sp
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m code=0

* The logic is instantiated first and left idle. Mismatch is drawn per device in the order of
* the flattened netlist, and the enable deck expands the logic's standard cells ahead of the
* analog part, so this copy keeps sample k of both decks on one draw.
xdraw dvdd 0 low low low low nc1 nc2 nc3 nc4 nc5 nc6 nc7 nc8 nc9 nc10 nc11 nc12 nc13 nc14
+ nc15 nc16 nc17 nc18 nc19 nc20 nc21 ldo_logic_draw

* supplies and reference
vin vin 0 {vdd}
vdvdd dvdd 0 {dvdd}
vref vref_source 0 0.4
rref vref_source vref 1k

* released state after the search: run, ready and the half step on, code set by the sweep
vcode code 0 {code}
.include code_bits.inc
vhalf half_source 0 {dvdd}
rhalf half_source half 1k

* en run cal eq strobe half preset ready t5..t0
xldo vin 0 dvdd vout vref high high low low low half low high t5 t4 t3 t2 t1 t0 dec bok ldo_analog
iload vout 0 {iload}
cdec dec 0 5f
cbok bok 0 5f

.nodeset v(vout)=1.2 v(xldo.fb)=0.4
.include released_nodeset.inc

.control
* devices whose mismatch shows the draw, compared with the other deck
let draw_pair = @n.xldo.xpass.xmfs.nsg13_hv_nmos[delvto]*1e6
let draw_latch = @n.xldo.xlatch.xinput_a.nsg13_hv_nmos[delvto]*1e6
let draw_shift = @n.xldo.xlatch.xinput_b.nsg13_hv_nmos[delvto]*1e6
echo "draw $&draw_pair $&draw_latch $&draw_shift"

save all
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  alterparam code = $code
  reset
  .include released_seed.inc
  * a failed point must leave nothing behind that the next lines could read as its result
  destroy all
  op
  let error_mv = (v(vout) - 1.2)*1000
  let gate_gap = v(vin) - v(xldo.pg)
  let divider_mv = (v(vout) - 3*v(xldo.fb))*1000

  * the released state, with fb and VOUT given room for the trim span
  let gate_offset = abs(v(xldo.xcore.gfv) - v(xldo.xcore.vbn1))
  let bias_margin = v(xldo.bok_v) - 0.9*v(vin)
  let parked = v(xldo.xshift.dns)
  let hold_margin = v(xldo.xpass.go) - 0.9*v(vin)
  if gate_offset gt 0.05
    echo "Error: at code $code the second-stage gate is more than 50 mV from its reference"
  end
  if bias_margin lt 0
    echo "Error: at code $code bias_ok is low"
  end
  if parked gt 0.1
    echo "Error: at code $code the level shifters are parked"
  end
  if hold_margin lt 0
    echo "Error: at code $code the hold-off is engaged"
  end
  echo "sweep $code $&error_mv $&gate_gap $&divider_mv"
end
.endc
.end
