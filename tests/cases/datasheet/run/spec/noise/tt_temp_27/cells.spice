* The cells of bench noise
* ldo_core, extracted by Magic
.subckt ldo_core VIN VSS
.ends
* ldo_pass
.subckt ldo_pass VIN VSS
.ends
