.subckt ldo_bias VIN VSS EN_V EN_VB IBC IBP IBS BOK_V

* beta multiplier
xm3 VPG VPG VIN VIN sg13_hv_pmos w=10u l=4u $ strong inversion for a tight 1:1 mirror
xm4 VNG VPG VIN VIN sg13_hv_pmos w=10u l=4u $ long l, its vds differs from xm3 by half a volt
xm1 VNG VNG VSS VSS sg13_hv_nmos w=40u l=4u $ moderate inversion at 1 uA, vgs near 0.55 V
xm2 VPG VNG NR VSS sg13_hv_nmos w=40u l=4u m=8 $ eight units of xm1, density ratio 8
xra NR RM VSS rppd w=0.5u l=62.5u $ two unit halves, 65 kohm, 1 uA at tt
xrb RM VSS VSS rppd w=0.5u l=62.5u $ second half of xra

* current sinks
xmc IBC VNG VSS VSS sg13_hv_nmos w=40u l=4u $ copy of xm1, within 5% from 0.4 V to VIN
xmp IBP VNG VSS VSS sg13_hv_nmos w=40u l=4u $ copy of xm1
xms IBS VNG VSS VSS sg13_hv_nmos w=40u l=4u $ copy of xm1

* level detector
* A replica of the multiplier at a quarter of the current and 4.5 times the resistance. xmb runs at the
* density ratio of xm2, so N rises once 0.25 I through 4.5 R beats the delta vgs, at 83 to 87% of nominal at
* every corner; a fixed threshold voltage would move with the corners.
* Take the load from VNG through xmn, not from VPG: VPG leads VNG during a kick or a VIN ramp, and a
* load taken from it raised N before the reference branch carried any current.
xmn DG VNG VSS VSS sg13_hv_nmos w=10u l=4u $ quarter of xm1
xpg DG DG VIN VIN sg13_hv_pmos w=2.5u l=4u $ quarter of xm3
xpd N DG VIN VIN sg13_hv_pmos w=2.5u l=4u $ 1:1 with xpg, 0.25 uA load on N
xmb N VNG ND VSS sg13_hv_nmos w=40u l=4u m=2 $ two units of xm1 against a quarter load, ratio 8
xrd1 ND D1 VSS rppd w=0.5u l=62.5u $ nine unit halves, 4.5 times xra plus xrb
xrd2 D1 D2 VSS rppd w=0.5u l=62.5u $ unit half
xrd3 D2 D3 VSS rppd w=0.5u l=62.5u $ unit half
xrd4 D3 D4 VSS rppd w=0.5u l=62.5u $ unit half
xrd5 D4 D5 VSS rppd w=0.5u l=62.5u $ unit half
xrd6 D5 D6 VSS rppd w=0.5u l=62.5u $ unit half
xrd7 D6 D7 VSS rppd w=0.5u l=62.5u $ unit half
xrd8 D7 D8 VSS rppd w=0.5u l=62.5u $ unit half
xrd9 D8 VSS VSS rppd w=0.5u l=62.5u $ unit half

* flag and start-up
* Skew the inverter towards NB high: below 0.6 V of VIN every device here is subthreshold, and an even
* inverter let BOK_V follow VIN there with no current in the reference.
xinp NB N VIN VIN sg13_hv_pmos w=4u l=0.4u $ strong, holds NB up at low VIN
xinn NB N VSS VSS sg13_hv_nmos w=1u l=2u $ weak and long, limits the crowbar while N moves slowly
xmk VPG NB K VSS sg13_hv_nmos w=1u l=8u $ kick peaks at 13 to 22 uA, xm4 then charges VNG
* Gate the kick with EN_V, so that it stays off when both enable lines sit at 0.
xmke K EN_V VSS VSS sg13_hv_nmos w=1u l=1u $ series switch, well below xmk in resistance
xbp1 BP NB VIN VIN sg13_hv_pmos w=2u l=0.4u $ nor of NB and EN_VB, drives one shifter input
xbp2 BOK_V EN_VB BP VIN sg13_hv_pmos w=2u l=0.4u $ as xbp1
xbn1 BOK_V NB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum size
xbn2 BOK_V EN_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ minimum size

* enable
xeg VPG EN_V VIN VIN sg13_hv_pmos w=1u l=0.4u $ holds the pmos gates at VIN, switch only
xen VNG EN_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ holds the nmos gates at VSS, switch only
* Hold N low while off, so that the kick fires at the next EN edge.
xed N EN_VB VSS VSS sg13_hv_nmos w=1u l=0.45u $ switch only

* wire estimates
xwvng VNG VSS cparasitic c=10f
xwvpg VPG VSS cparasitic c=5f
xwibc IBC VSS cparasitic c=20f
xwibp IBP VSS cparasitic c=20f
xwibs IBS VSS cparasitic c=20f
xwbok BOK_V VSS cparasitic c=10f
.ends ldo_bias
