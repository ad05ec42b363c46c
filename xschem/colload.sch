v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {colload: typed out by tools/spice2sch.py from design/colload.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=col sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=ncol sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Ml1
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_Ml1_20_-30 lab=col}
C {lab_pin.sym} -20 0 0 0 {name=l_Ml1_-20_0 lab=ncol}
C {lab_pin.sym} 20 30 0 0 {name=l_Ml1_20_30 lab=vss}
C {lab_pin.sym} 20 0 0 0 {name=l_Ml1_20_0 lab=vss}
T {10 copies at 50 nA, w=1u l=12u carries 5 reference units within 3% at every corner (fitted), saturated from 0.15 V} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Ml2
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Ml2_20_-30 lab=col}
C {lab_pin.sym} 400 0 0 0 {name=l_Ml2_-20_0 lab=ncol}
C {lab_pin.sym} 440 30 0 0 {name=l_Ml2_20_30 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l_Ml2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Ml3
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Ml3_20_-30 lab=col}
C {lab_pin.sym} 820 0 0 0 {name=l_Ml3_-20_0 lab=ncol}
C {lab_pin.sym} 860 30 0 0 {name=l_Ml3_20_30 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_Ml3_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Ml4
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Ml4_20_-30 lab=col}
C {lab_pin.sym} 1240 0 0 0 {name=l_Ml4_-20_0 lab=ncol}
C {lab_pin.sym} 1280 30 0 0 {name=l_Ml4_20_30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l_Ml4_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Ml5
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Ml5_20_-30 lab=col}
C {lab_pin.sym} 1660 0 0 0 {name=l_Ml5_-20_0 lab=ncol}
C {lab_pin.sym} 1700 30 0 0 {name=l_Ml5_20_30 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l_Ml5_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Ml6
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Ml6_20_-30 lab=col}
C {lab_pin.sym} 2080 0 0 0 {name=l_Ml6_-20_0 lab=ncol}
C {lab_pin.sym} 2120 30 0 0 {name=l_Ml6_20_30 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_Ml6_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Ml7
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Ml7_20_-30 lab=col}
C {lab_pin.sym} -20 260 0 0 {name=l_Ml7_-20_0 lab=ncol}
C {lab_pin.sym} 20 290 0 0 {name=l_Ml7_20_30 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l_Ml7_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Ml8
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Ml8_20_-30 lab=col}
C {lab_pin.sym} 400 260 0 0 {name=l_Ml8_-20_0 lab=ncol}
C {lab_pin.sym} 440 290 0 0 {name=l_Ml8_20_30 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l_Ml8_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=Ml9
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l_Ml9_20_-30 lab=col}
C {lab_pin.sym} 820 260 0 0 {name=l_Ml9_-20_0 lab=ncol}
C {lab_pin.sym} 860 290 0 0 {name=l_Ml9_20_30 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l_Ml9_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=Ml10
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l_Ml10_20_-30 lab=col}
C {lab_pin.sym} 1240 260 0 0 {name=l_Ml10_-20_0 lab=ncol}
C {lab_pin.sym} 1280 290 0 0 {name=l_Ml10_20_30 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l_Ml10_20_0 lab=vss}
