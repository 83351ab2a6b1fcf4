dc: divider alone
.include ../cells/ldo_divider.sp
vin vin 0 {vdd}
vout vout 0 1.2
xdiv vout fb 0 ldo_divider
.control
op
let divider_ua = -i(vout)*1e6
print divider_ua
.endc
.end
