* pixel: source follower and row select
.subckt pixel fd col rs vpix vss
* follower near its zero-TC point at 0.5 uA, Vgs 0.49 V tt, reset level 0.65 to 0.76 V over corners and crossings
XMsf vpix fd sfs vss sg13_lv_nmos w=1u l=16u ng=1 m=1
* row select, wide so it drops under 5 mV with its gate at 1.08 V and the column at 0.7 V
XMrs sfs rs col vss sg13_lv_nmos w=10u l=1u ng=1 m=1

* wire-load estimate
Csfs sfs vss 1f
.ends pixel
