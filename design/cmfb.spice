* cmfb: differential-pair common-mode sensing against a vdd/2 reference
.subckt cmfb outp outn cmc nstarve pstarve vdd vss

* vdd/2 reference
* Each diode sits in its own well with bulk on source, so equal currents give equal Vsg
* and ref = vdd/2 at every corner. Long and narrow for 3 nA at tt (0.2 nA ss_cold, 12 nA ff_hot).
XMrefu ref ref vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* matched to XMrefu
XMrefl vss vss ref ref sg13_lv_pmos w=0.15u l=40u ng=1 m=1

* pair on outp
* tail 1:1 from the nstarve reference, 21 nA at tt and 0.17 V or more of Vds at ss_cold
XMtailp tailp nstarve vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1
* weak inversion at 10 nA, gm/Id 32/V at tt (28/V ff_hot), 2 um2 against offset
XMinp sense outp tailp vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* matched to XMinp
XMrefp cmc ref tailp vss sg13_lv_nmos w=1u l=2u ng=1 m=1

* pair on outn
* matched to XMtailp
XMtailn tailn nstarve vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1
* matched to XMinp
XMinn sense outn tailn vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* matched to XMinp
XMrefn cmc ref tailn vss sg13_lv_nmos w=1u l=2u ng=1 m=1

* output current
* diode for the output-side current, 21 nA at balance, same size as the pstarve reference
XMsense sense sense vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* copies the output-side current into cmc, which doubles the CM gain
XMcopy cmc sense vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* Same size as the fixed CM sinks in fiota, so at balance the CM sources match the sinks.
* The narrow device carries 15 nA at tt (10 nA ss_cold, 21 nA ff_hot), not half the reference.
XMfix cmc nstarve vss vss sg13_lv_nmos w=0.25u l=5u ng=1 m=1
* cmc diode, mirrored 1:1 into both CM sources in fiota
* gm 0.4 uS against about 17 fF on cmc puts its pole near 4 MHz
XMcmc cmc cmc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* wire-load estimates
Cref ref vss 1f
Ctailp tailp vss 0.5f
Ctailn tailn vss 0.5f
Csense sense vss 1f
.ends cmfb
