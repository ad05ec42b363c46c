* bias: V-to-I reference with start-up
.subckt bias vref rb irefn irefp ncol nstarve pstarve vdd vss

* five-transistor amplifier
* input pair 5 nA each, long so the sources sit low enough for the output at ss_cold
XMin1 da rb tail vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
XMin2 pg vref tail vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
* load 5 nA each, half the width of a PMOS unit, so da sits at pg and the loop keeps no systematic offset
XMld1 da da vdd vdd sg13_lv_pmos w=0.7u l=28u ng=1 m=1
XMld2 pg da vdd vdd sg13_lv_pmos w=0.7u l=28u ng=1 m=1
* tail, NMOS unit copy of 10 nA
XMtail tail ncol vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1

* pass device, 5 PMOS units of 10 nA
* PMOS unit 1.4 x 28 um at gm/Id 20, Vsg 0.37 V tt: 0.76% current mismatch a unit, and no larger,
* because the eight units on pg set the loop's second pole and with it the start-up time
XMpass1 rb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
XMpass2 rb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
XMpass3 rb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
XMpass4 rb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
XMpass5 rb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
* Miller compensation 0.3 pF against about 1.7 pF of unit gates on pg
XCc pg rb cap_cmim w=14.1u l=14.1u m=1

* PMOS unit copies
* irefn 10 nA
XMirn irefn pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
* ncol reference feed 10 nA, a full unit so the column load keeps I_b/5
XMfc ncb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
* irefp reference feed 10 nA
XMfp nrb pg vdd vdd sg13_lv_pmos w=1.4u l=28u ng=1 m=1
* nstarve feed 20 nA, small devices that carry a unit current at the units' pg
XMfs1 nstarve pg vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1 m=1
XMfs2 nstarve pg vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1 m=1

* NMOS reference, also ncol, under a cascode-bias diode
* NMOS unit 10 nA at gm/Id 20, Vgs 0.22 V tt
XMncol ncol ncol vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
* replica of one cascode, so every NMOS copy sits at Vds = Vgs of the reference
XMncb ncb ncb ncol vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1

* irefp mirror, apart from ncol so the column load keeps its fitted reference
* 1.4 x 112 um at gm/Id 20, 0.68% a device, under a cascode replica like ncb
XMnref nref nref vss vss sg13_lv_nmos w=1.4u l=112u ng=1 m=1
XMnrb nrb nrb nref vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
* irefp sink 10 nA, cascoded because its drain sits at 0.6 V to 1 V
XMirp ci nref vss vss sg13_lv_nmos w=1.4u l=112u ng=1 m=1
XMirpc irefp nrb ci vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
* pstarve sink 20 nA, cascoded
XMps1 cs ncol vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
XMps2 cs ncol vss vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
XMpsc1 pstarve ncb cs vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1
XMpsc2 pstarve ncb cs vss sg13_lv_nmos w=0.5u l=40u ng=1 m=1

* starving references
* nstarve diode at 20 nA, as every consumer expects
XMnsd nstarve nstarve vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1
* pstarve diode at 20 nA, as every consumer expects
XMpsd pstarve pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* start-up
* While x is low, Msu feeds the NMOS reference, which turns on the tail and lets the amplifier pull pg down.
* Msense then charges x to vdd and Msu turns off, so no static current is left.
* injects about 0.6 uA at full Vsg
XMsu ncol x vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1
* small copy on pg charging x
XMsense x pg vdd vdd sg13_lv_pmos w=0.5u l=12u ng=1 m=1
* 54 fF holds x low through the supply ramp
XCs x vss cap_cmim w=6u l=6u m=1

* wire-load estimates
Cda da vss 1f
Cpg pg vss 2f
Ctail tail vss 1f
Cx x vss 1f
Cncb ncb vss 1f
Cnref nref vss 1f
Cnrb nrb vss 1f
Cci ci vss 1f
Ccs cs vss 1f
.ends bias
