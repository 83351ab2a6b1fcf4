null_sweep_cal: net current into o1 at each trim code in the search state
.include ../cells/ldo.sp
* written beside the deck by measure/null_sweep.py: the logic's standard cells without its XSPICE devices
.include logic_draw.sp
.option rshunt=1e12
.param vdd=1.8 dvdd=1.2 iload=1m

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

* search state: bias on, pass held off, both inputs on the reference, half step neutral
vcode code 0 0
.include code_bits.inc

* en run cal eq strobe half preset ready t5..t0
xldo vin 0 dvdd vout vref high low high low low low low low t5 t4 t3 t2 t1 t0 dec bok ldo_analog
rload vout 0 {1.2/iload}
cdec dec 0 5f
cbok bok 0 5f

* o1 held at drain B, as the equalising switch leaves it at the start of each bit; the current
* through vhold is what the search integrates on o1 for one cycle
vhold xldo.da xldo.db 0

.control
* devices whose mismatch shows the draw, compared with the other deck
let draw_pair = @n.xldo.xpass.xmfs.nsg13_hv_nmos[delvto]*1e6
let draw_latch = @n.xldo.xlatch.xinput_a.nsg13_hv_nmos[delvto]*1e6
let draw_shift = @n.xldo.xlatch.xinput_b.nsg13_hv_nmos[delvto]*1e6
echo "draw $&draw_pair $&draw_latch $&draw_shift"

save v(vin) v(xldo.pg) v(xldo.bok_v) vhold#branch
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31 32 33 34 35 36 37 38 39 40 41 42 43 44 45 46 47 48 49 50 51 52 53 54 55 56 57 58 59 60 61 62 63
  * a failed point must leave nothing behind that the next lines could read as its result
  destroy all
  alter vcode dc = $code
  op
  let hold_na = i(vhold)*1e9
  let gate_gap = v(vin) - v(xldo.pg)
  let bias_margin = v(xldo.bok_v) - 0.9*v(vin)
  if bias_margin lt 0
    echo "Error: at code $code bias_ok is low"
  end
  echo "cal $code $&hold_na $&gate_gap"
end
.endc
.end
