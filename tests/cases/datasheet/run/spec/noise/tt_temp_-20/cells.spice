* The cells of bench noise
* ldo_core
.subckt ldo_core VIN VSS
.ends
