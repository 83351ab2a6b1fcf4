.subckt ldo_divider VOUT FB VSS
* rf1 = 2 rf2, so fb = vout / 3 = 0.4 V at 1.2 V
* rppd 0.5 um wide keeps the body capacitance at fb small, so cf1 still gives lead
* 2 x 115 um at 260 ohm/sq is 120 kohm, 6.7 uA at 1.2 V
xrf1a VOUT m1 VSS rppd w=0.5u l=115u
xrf1b m1 FB VSS rppd w=0.5u l=115u
xrf2 FB VSS VSS rppd w=0.5u l=115u
* cf1 across rf1, 0.1 pF at 1.5 fF/um2
xcf1 VOUT FB cap_cmim w=8.165u l=8.165u
.ends ldo_divider
