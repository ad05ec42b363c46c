v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {bias: typed out by tools/spice2sch.py from design/bias.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=rb sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=irefn sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=irefp sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=ncol sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Min1
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_Min1_20_-30 lab=da}
C {lab_pin.sym} -20 0 0 0 {name=l_Min1_-20_0 lab=rb}
C {lab_pin.sym} 20 30 0 0 {name=l_Min1_20_30 lab=tail}
C {lab_pin.sym} 20 0 0 0 {name=l_Min1_20_0 lab=vss}
T {five-transistor amplifier input pair 5 nA each, long so the sources sit low enough for the output at ss_cold} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Min2
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Min2_20_-30 lab=pg}
C {lab_pin.sym} 400 0 0 0 {name=l_Min2_-20_0 lab=vref}
C {lab_pin.sym} 440 30 0 0 {name=l_Min2_20_30 lab=tail}
C {lab_pin.sym} 440 0 0 0 {name=l_Min2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mld1
w=0.7u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l_Mld1_20_30 lab=da}
C {lab_pin.sym} 820 0 0 0 {name=l_Mld1_-20_0 lab=da}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mld1_20_-30 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l_Mld1_20_0 lab=vdd}
T {load 5 nA each, half the width of a PMOS unit, so da sits at pg and the loop keeps no systematic offset} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Mld2
w=0.7u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mld2_20_30 lab=pg}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mld2_-20_0 lab=da}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mld2_20_-30 lab=vdd}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mld2_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mtail
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mtail_20_-30 lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mtail_-20_0 lab=ncol}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mtail_20_30 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mtail_20_0 lab=vss}
T {tail, NMOS unit copy of 10 nA} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mpass1
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mpass1_20_30 lab=rb}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mpass1_-20_0 lab=pg}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mpass1_20_-30 lab=vdd}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mpass1_20_0 lab=vdd}
T {pass device, 5 PMOS units of 10 nA PMOS unit 1.4 x 28 um at gm/Id 20, Vsg 0.37 V tt: 0.76% current mismatch a unit, and no larger, because the eight units on pg set the loop's second pole and with it the start-up time} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mpass2
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_Mpass2_20_30 lab=rb}
C {lab_pin.sym} -20 260 0 0 {name=l_Mpass2_-20_0 lab=pg}
C {lab_pin.sym} 20 230 0 0 {name=l_Mpass2_20_-30 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l_Mpass2_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=Mpass3
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_Mpass3_20_30 lab=rb}
C {lab_pin.sym} 400 260 0 0 {name=l_Mpass3_-20_0 lab=pg}
C {lab_pin.sym} 440 230 0 0 {name=l_Mpass3_20_-30 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l_Mpass3_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Mpass4
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Mpass4_20_30 lab=rb}
C {lab_pin.sym} 820 260 0 0 {name=l_Mpass4_-20_0 lab=pg}
C {lab_pin.sym} 860 230 0 0 {name=l_Mpass4_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Mpass4_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mpass5
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mpass5_20_30 lab=rb}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mpass5_-20_0 lab=pg}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mpass5_20_-30 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mpass5_20_0 lab=vdd}
C {sg13g2_pr/cap_cmim.sym} 1680 260 0 0 {name=Cc
w=14.1u
l=14.1u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l_Cc_0_-30 lab=pg}
C {lab_pin.sym} 1680 290 0 0 {name=l_Cc_0_30 lab=rb}
T {Miller compensation 0.3 pF against about 1.7 pF of unit gates on pg} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=Mirn
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mirn_20_30 lab=irefn}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mirn_-20_0 lab=pg}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mirn_20_-30 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mirn_20_0 lab=vdd}
T {PMOS unit copies irefn 10 nA} 2140 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mfc
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_Mfc_20_30 lab=ncb}
C {lab_pin.sym} -20 520 0 0 {name=l_Mfc_-20_0 lab=pg}
C {lab_pin.sym} 20 490 0 0 {name=l_Mfc_20_-30 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l_Mfc_20_0 lab=vdd}
T {ncol reference feed 10 nA, a full unit so the column load keeps I_b/5} 40 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=Mfp
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l_Mfp_20_30 lab=nrb}
C {lab_pin.sym} 400 520 0 0 {name=l_Mfp_-20_0 lab=pg}
C {lab_pin.sym} 440 490 0 0 {name=l_Mfp_20_-30 lab=vdd}
C {lab_pin.sym} 440 520 0 0 {name=l_Mfp_20_0 lab=vdd}
T {irefp reference feed 10 nA} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 520 0 0 {name=Mfs1
w=0.5u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 550 0 0 {name=l_Mfs1_20_30 lab=nstarve}
C {lab_pin.sym} 820 520 0 0 {name=l_Mfs1_-20_0 lab=pg}
C {lab_pin.sym} 860 490 0 0 {name=l_Mfs1_20_-30 lab=vdd}
C {lab_pin.sym} 860 520 0 0 {name=l_Mfs1_20_0 lab=vdd}
T {nstarve feed 20 nA, small devices that carry a unit current at the units' pg} 880 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=Mfs2
w=0.5u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l_Mfs2_20_30 lab=nstarve}
C {lab_pin.sym} 1240 520 0 0 {name=l_Mfs2_-20_0 lab=pg}
C {lab_pin.sym} 1280 490 0 0 {name=l_Mfs2_20_-30 lab=vdd}
C {lab_pin.sym} 1280 520 0 0 {name=l_Mfs2_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=Mncol
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l_Mncol_20_-30 lab=ncol}
C {lab_pin.sym} 1660 520 0 0 {name=l_Mncol_-20_0 lab=ncol}
C {lab_pin.sym} 1700 550 0 0 {name=l_Mncol_20_30 lab=vss}
C {lab_pin.sym} 1700 520 0 0 {name=l_Mncol_20_0 lab=vss}
T {NMOS reference, also ncol, under a cascode-bias diode NMOS unit 10 nA at gm/Id 20, Vgs 0.22 V tt} 1720 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=Mncb
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l_Mncb_20_-30 lab=ncb}
C {lab_pin.sym} 2080 520 0 0 {name=l_Mncb_-20_0 lab=ncb}
C {lab_pin.sym} 2120 550 0 0 {name=l_Mncb_20_30 lab=ncol}
C {lab_pin.sym} 2120 520 0 0 {name=l_Mncb_20_0 lab=vss}
T {replica of one cascode, so every NMOS copy sits at Vds = Vgs of the reference} 2140 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mnref
w=1.4u
l=112u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_Mnref_20_-30 lab=nref}
C {lab_pin.sym} -20 780 0 0 {name=l_Mnref_-20_0 lab=nref}
C {lab_pin.sym} 20 810 0 0 {name=l_Mnref_20_30 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l_Mnref_20_0 lab=vss}
T {irefp mirror, apart from ncol so the column load keeps its fitted reference 1.4 x 112 um at gm/Id 20, 0.68% a device, under a cascode replica like ncb} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Mnrb
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l_Mnrb_20_-30 lab=nrb}
C {lab_pin.sym} 400 780 0 0 {name=l_Mnrb_-20_0 lab=nrb}
C {lab_pin.sym} 440 810 0 0 {name=l_Mnrb_20_30 lab=nref}
C {lab_pin.sym} 440 780 0 0 {name=l_Mnrb_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=Mirp
w=1.4u
l=112u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l_Mirp_20_-30 lab=ci}
C {lab_pin.sym} 820 780 0 0 {name=l_Mirp_-20_0 lab=nref}
C {lab_pin.sym} 860 810 0 0 {name=l_Mirp_20_30 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l_Mirp_20_0 lab=vss}
T {irefp sink 10 nA, cascoded because its drain sits at 0.6 V to 1 V} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=Mirpc
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mirpc_20_-30 lab=irefp}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mirpc_-20_0 lab=nrb}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mirpc_20_30 lab=ci}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mirpc_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=Mps1
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mps1_20_-30 lab=cs}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mps1_-20_0 lab=ncol}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mps1_20_30 lab=vss}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mps1_20_0 lab=vss}
T {pstarve sink 20 nA, cascoded} 1720 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Mps2
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l_Mps2_20_-30 lab=cs}
C {lab_pin.sym} 2080 780 0 0 {name=l_Mps2_-20_0 lab=ncol}
C {lab_pin.sym} 2120 810 0 0 {name=l_Mps2_20_30 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l_Mps2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mpsc1
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_Mpsc1_20_-30 lab=pstarve}
C {lab_pin.sym} -20 1040 0 0 {name=l_Mpsc1_-20_0 lab=ncb}
C {lab_pin.sym} 20 1070 0 0 {name=l_Mpsc1_20_30 lab=cs}
C {lab_pin.sym} 20 1040 0 0 {name=l_Mpsc1_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=Mpsc2
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mpsc2_20_-30 lab=pstarve}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mpsc2_-20_0 lab=ncb}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mpsc2_20_30 lab=cs}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mpsc2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=Mnsd
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l_Mnsd_20_-30 lab=nstarve}
C {lab_pin.sym} 820 1040 0 0 {name=l_Mnsd_-20_0 lab=nstarve}
C {lab_pin.sym} 860 1070 0 0 {name=l_Mnsd_20_30 lab=vss}
C {lab_pin.sym} 860 1040 0 0 {name=l_Mnsd_20_0 lab=vss}
T {starving references nstarve diode at 20 nA, as every consumer expects} 880 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=Mpsd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_Mpsd_20_30 lab=pstarve}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Mpsd_-20_0 lab=pstarve}
C {lab_pin.sym} 1280 1010 0 0 {name=l_Mpsd_20_-30 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l_Mpsd_20_0 lab=vdd}
T {pstarve diode at 20 nA, as every consumer expects} 1300 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=Msu
w=0.5u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l_Msu_20_30 lab=ncol}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Msu_-20_0 lab=x}
C {lab_pin.sym} 1700 1010 0 0 {name=l_Msu_20_-30 lab=vdd}
C {lab_pin.sym} 1700 1040 0 0 {name=l_Msu_20_0 lab=vdd}
T {start-up While x is low, Msu feeds the NMOS reference, which turns on the tail and lets the amplifier pull pg down. Msense then charges x to vdd and Msu turns off, so no static current is left. injects about 0.6 uA at full Vsg} 1720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Msense
w=0.5u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l_Msense_20_30 lab=x}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Msense_-20_0 lab=pg}
C {lab_pin.sym} 2120 1010 0 0 {name=l_Msense_20_-30 lab=vdd}
C {lab_pin.sym} 2120 1040 0 0 {name=l_Msense_20_0 lab=vdd}
T {small copy on pg charging x} 2140 965 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 1300 0 0 {name=Cs
w=6u
l=6u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0 1270 0 0 {name=l_Cs_0_-30 lab=x}
C {lab_pin.sym} 0 1330 0 0 {name=l_Cs_0_30 lab=vss}
T {54 fF holds x low through the supply ramp} 40 1225 0 0 0.18 0.18 {}
C {capa.sym} 420 1300 0 0 {name=Cda
value=1f
m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_Cda_0_-30 lab=da}
C {lab_pin.sym} 420 1330 0 0 {name=l_Cda_0_30 lab=vss}
T {wire-load estimates} 460 1225 0 0 0.18 0.18 {}
C {capa.sym} 840 1300 0 0 {name=Cpg
value=2f
m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l_Cpg_0_-30 lab=pg}
C {lab_pin.sym} 840 1330 0 0 {name=l_Cpg_0_30 lab=vss}
C {capa.sym} 1260 1300 0 0 {name=Ctail
value=1f
m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l_Ctail_0_-30 lab=tail}
C {lab_pin.sym} 1260 1330 0 0 {name=l_Ctail_0_30 lab=vss}
C {capa.sym} 1680 1300 0 0 {name=Cx
value=1f
m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l_Cx_0_-30 lab=x}
C {lab_pin.sym} 1680 1330 0 0 {name=l_Cx_0_30 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=Cncb
value=1f
m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l_Cncb_0_-30 lab=ncb}
C {lab_pin.sym} 2100 1330 0 0 {name=l_Cncb_0_30 lab=vss}
C {capa.sym} 0 1560 0 0 {name=Cnref
value=1f
m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_Cnref_0_-30 lab=nref}
C {lab_pin.sym} 0 1590 0 0 {name=l_Cnref_0_30 lab=vss}
C {capa.sym} 420 1560 0 0 {name=Cnrb
value=1f
m=1}
C {lab_pin.sym} 420 1530 0 0 {name=l_Cnrb_0_-30 lab=nrb}
C {lab_pin.sym} 420 1590 0 0 {name=l_Cnrb_0_30 lab=vss}
C {capa.sym} 840 1560 0 0 {name=Cci
value=1f
m=1}
C {lab_pin.sym} 840 1530 0 0 {name=l_Cci_0_-30 lab=ci}
C {lab_pin.sym} 840 1590 0 0 {name=l_Cci_0_30 lab=vss}
C {capa.sym} 1260 1560 0 0 {name=Ccs
value=1f
m=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l_Ccs_0_-30 lab=cs}
C {lab_pin.sym} 1260 1590 0 0 {name=l_Ccs_0_30 lab=vss}
