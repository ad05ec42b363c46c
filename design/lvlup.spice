* lvlup
.subckt lvlup a y vdd vddd vss

* input inverter at vdd
* minimum inverter, light load on d
XMinp ab a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum inverter, light load on d
XMinn ab a vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* cross-coupled stage at vddd
* pull-down with 0.81 V gate must overpower the pmos at 1.08 V
XMpd1 xb a vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* pull-down with 0.81 V gate must overpower the pmos at 1.08 V
XMpd2 x ab vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* long weak pmos keeps the fight short
XMpu1 xb x vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1
* long weak pmos keeps the fight short
XMpu2 x xb vddd vddd sg13_lv_pmos w=0.15u l=0.5u ng=1 m=1

* output inverter at vddd
* drives a logic input of a few fF
XMoutp y xb vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* drives a logic input of a few fF
XMoutn y xb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* wire-load estimates
Cab ab vss 1f
Cx x vss 1f
Cxb xb vss 1f
.ends lvlup
