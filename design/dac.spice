* dac: one-bit cascoded current-steering DAC
.subckt dac sump sumn d db irefn irefp vdd vddh vss

* NMOS reference: a diode of four unit-device copies under a diode of four unit-cascode copies,
* both fed by irefn. At the unit's current density the upper diode drops the unit cascode's Vgs,
* so the unit drain nu sits at nr, the reference's own drain: the mirror sees equal Vds.
* (A stacked cascode in triode left nd 67 mV below nu and the units 2.3% high.)
XMncb1 irefn irefn nr vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMncb2 irefn irefn nr vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMncb3 irefn irefn nr vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMncb4 irefn irefn nr vss sg13_lv_nmos w=1u l=10u ng=1 m=1
* reference 10 nA, 2.5 nA a copy at gm/Id 27: 1 um wide against the 4 nm width spread, 80 um2 against Vt
XMnr1 nr nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnr2 nr nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnr3 nr nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnr4 nr nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1

* NMOS unit, 5 copies against the reference's 4 for I_D = 12.5 nA, 0.8% ratio spread
XMnu1 nu nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnu2 nu nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnu3 nu nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnu4 nu nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
XMnu5 nu nr vss vss sg13_lv_nmos w=1u l=80u ng=1 m=1
* cascodes at low current density, so they shield the unit at ff_hot and still pass it at 0.34 V at ss_cold
XMnc1 no irefn nu vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMnc2 no irefn nu vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMnc3 no irefn nu vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMnc4 no irefn nu vss sg13_lv_nmos w=1u l=10u ng=1 m=1
XMnc5 no irefn nu vss sg13_lv_nmos w=1u l=10u ng=1 m=1

* NMOS steering
* small switches, gate at vdd leaves 0.17 V of Vgs at a 0.64 V summing node
XMnsp sump gnp no vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1
XMnsn sumn gnn no vss sg13_lv_nmos w=0.5u l=0.5u ng=1 m=1

* PMOS reference on vddh, self-cascoded diode sunk by irefp
* four copies of the unit's composite device, so a unit of five copies carries 12.5 nA
* top 5x weaker than bottom
XMprt1 irefp irefp pr vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMprt2 irefp irefp pr vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMprt3 irefp irefp pr vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMprt4 irefp irefp pr vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
* bottom, composite L 48u, 2.5 nA a copy, 1 um wide for a 0.5% ratio spread
XMprb1 pr irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMprb2 pr irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMprb3 pr irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMprb4 pr irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1

* PMOS unit, 5 copies against the reference's 4 for I_D = 12.5 nA
XMpub1 pu irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMpub2 pu irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMpub3 pu irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMpub4 pu irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMpub5 pu irefp vddh vddh sg13_lv_pmos w=1u l=8u ng=1 m=1
XMput1 po irefp pu vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMput2 po irefp pu vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMput3 po irefp pu vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMput4 po irefp pu vddh sg13_lv_pmos w=1u l=40u ng=1 m=1
XMput5 po irefp pu vddh sg13_lv_pmos w=1u l=40u ng=1 m=1

* PMOS steering, gates at vddh level
* small switches, fully on with the gate at 0
XMpsn sumn ha po vddh sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1
XMpsp sump hb po vddh sg13_lv_pmos w=0.5u l=0.5u ng=1 m=1

* NMOS switch drivers on vdd
* minimum inverters, the switch gates are a few fF
XMdpn gnp db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdpp gnp db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdnn gnn d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdnp gnn d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* level shifter to vddh
* pull-downs with vdd on the gate overpower the long pull-ups at ss_cold
XMla ha d vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMlb hb db vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* weak cross-coupled pull-ups
XMlc ha hb vddh vddh sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1
XMld hb ha vddh vddh sg13_lv_pmos w=0.22u l=0.5u ng=1 m=1

* wire-load estimates
Cnr nr vss 1f
Cnu nu vss 2f
Cno no vss 2f
Cpr pr vss 1f
Cpu pu vss 2f
Cpo po vss 2f
Cgnp gnp vss 1f
Cgnn gnn vss 1f
Cha ha vss 1f
Chb hb vss 1f
.ends dac
