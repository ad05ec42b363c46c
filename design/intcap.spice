* intcap
.subckt intcap sump sumn outp outn rst byp bypon bypb nstarve pstarve vdd vss

* integrating capacitors
* 51.6 um square at 1.5 fF/um2 gives 4.0 pF
XCintp sump outp cap_cmim w=51.6u l=51.6u m=1
* 51.6 um square at 1.5 fF/um2 gives 4.0 pF
XCintn sumn outn cap_cmim w=51.6u l=51.6u m=1

* reset drivers from vddd-level rst
* minimum inverter, input above vdd keeps the pmos off
XMdrv1p rstb rst vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* minimum inverter
XMdrv1n rstb rst vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* drives 8 switch gates of 30 um, edges of a few ns
XMdrv2p rston rstb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* drives 8 switch gates of 30 um, edges of a few ns
XMdrv2n rston rstb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* bypass drivers from vddd-level byp
* minimum inverter, input above vdd keeps the pmos off
XMbyp1p bypb byp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* minimum inverter
XMbyp1n bypb byp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* four small bypass gates in rarray
XMbyp2p bypon bypb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* four small bypass gates in rarray
XMbyp2n bypon bypb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* T-switch across the summing nodes
* Resetting sump to sumn and outp to outn clears the differential state and leaves the summing-node
* common mode at (col + vref)/2, so the column load through Rin does not step at the phase start.
* w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V
XMsws1n sump rston mids vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1
* well on the middle node removes body effect
XMsws1p sump rstb mids mids sg13_lv_pmos w=30u l=0.13u ng=10 m=1
* w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V
XMsws2n mids rston sumn vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1
* well on the middle node removes body effect
XMsws2p mids rstb sumn mids sg13_lv_pmos w=30u l=0.13u ng=10 m=1
* middle node hold, only leakage to carry
XMholdsn mids rstb vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* middle node hold, only leakage to carry
XMholdsp mids rston vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* T-switch across the outputs
* w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V
XMswo1n outp rston mido vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1
* well on the middle node removes body effect
XMswo1p outp rstb mido mido sg13_lv_pmos w=30u l=0.13u ng=10 m=1
* w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V
XMswo2n mido rston outn vss sg13_lv_nmos w=30u l=0.13u ng=10 m=1
* well on the middle node removes body effect
XMswo2p mido rstb outn mido sg13_lv_pmos w=30u l=0.13u ng=10 m=1
* middle node hold, only leakage to carry
XMholdon mido rstb vcm vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* middle node hold, only leakage to carry
XMholdop mido rston vcm vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1

* middle-node level, starved self-biased inverter
* copy of the pstarve reference, 20 nA
XMcmps cmtop pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* wide pmos lifts the level to 0.43 to 0.50 V at ss_cold and tt
XMcmp vcm vcm cmtop vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* short devices keep the level within 0.36 to 0.50 V over corners
XMcmn vcm vcm cmbot vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* copy of the nstarve reference, 20 nA
XMcmns cmbot nstarve vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1

* wire-load estimates
Crstb rstb vss 2f
Crston rston vss 2f
* bypass lines run to rarray across the core
Cbypb bypb vss 10f
Cbypon bypon vss 10f
Cmids mids vss 2f
Cmido mido vss 2f
Cvcm vcm vss 2f
Ccmtop cmtop vss 1f
Ccmbot cmbot vss 1f
.ends intcap
