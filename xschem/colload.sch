v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -260 1280 -260 1280 520 0 520 0 -260 {}
T {colload: column current sink, 10 x 50 nA} 60 -230 0 0 0.4 0.4 {}
T {each copies five 10 nA reference units (l = 40 um, in bias);
w = 1 um, l = 12 um fitted to 50 nA within 3% at every corner, saturated from 0.15 V} 260 -170 0 0 0.2 0.2 {}
N 80 -100 1120 -100 {lab=col}
N 80 120 1120 120 {lab=vss}
N 80 0 280 0 {lab=ncol}
C {iopin.sym} 80 -100 0 1 {name=p1 lab=col sim_pinnumber=1}
C {ipin.sym} 80 0 0 0 {name=p2 lab=ncol sim_pinnumber=2}
C {iopin.sym} 80 120 0 1 {name=p3 lab=vss sim_pinnumber=3}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Ml1
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 -100 320 -30 {lab=col}
N 320 0 320 30 {lab=vss}
N 320 30 320 120 {lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 0 0 0 {name=Ml2
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 520 -100 520 -30 {lab=col}
N 520 0 520 30 {lab=vss}
N 520 30 520 120 {lab=vss}
N 460 0 480 0 {lab=ncol}
C {lab_pin.sym} 460 0 0 0 {name=l2 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 0 0 0 {name=Ml3
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 -100 720 -30 {lab=col}
N 720 0 720 30 {lab=vss}
N 720 30 720 120 {lab=vss}
N 660 0 680 0 {lab=ncol}
C {lab_pin.sym} 660 0 0 0 {name=l3 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 0 0 0 {name=Ml4
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 -100 920 -30 {lab=col}
N 920 0 920 30 {lab=vss}
N 920 30 920 120 {lab=vss}
N 860 0 880 0 {lab=ncol}
C {lab_pin.sym} 860 0 0 0 {name=l4 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 0 0 0 {name=Ml5
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 -100 1120 -30 {lab=col}
N 1120 0 1120 30 {lab=vss}
N 1120 30 1120 120 {lab=vss}
N 1060 0 1080 0 {lab=ncol}
C {lab_pin.sym} 1060 0 0 0 {name=l5 lab=ncol}
N 80 240 1120 240 {lab=col}
N 80 460 1120 460 {lab=vss}
C {lab_pin.sym} 80 240 0 0 {name=l11 lab=col}
C {lab_pin.sym} 80 460 0 0 {name=l12 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 340 0 0 {name=Ml6
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 320 240 320 310 {lab=col}
N 320 340 320 370 {lab=vss}
N 320 370 320 460 {lab=vss}
N 260 340 280 340 {lab=ncol}
C {lab_pin.sym} 260 340 0 0 {name=l6 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 340 0 0 {name=Ml7
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 520 240 520 310 {lab=col}
N 520 340 520 370 {lab=vss}
N 520 370 520 460 {lab=vss}
N 460 340 480 340 {lab=ncol}
C {lab_pin.sym} 460 340 0 0 {name=l7 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 700 340 0 0 {name=Ml8
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 720 240 720 310 {lab=col}
N 720 340 720 370 {lab=vss}
N 720 370 720 460 {lab=vss}
N 660 340 680 340 {lab=ncol}
C {lab_pin.sym} 660 340 0 0 {name=l8 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 900 340 0 0 {name=Ml9
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 920 240 920 310 {lab=col}
N 920 340 920 370 {lab=vss}
N 920 370 920 460 {lab=vss}
N 860 340 880 340 {lab=ncol}
C {lab_pin.sym} 860 340 0 0 {name=l9 lab=ncol}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 340 0 0 {name=Ml10
w=1u
l=12u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
N 1120 240 1120 310 {lab=col}
N 1120 340 1120 370 {lab=vss}
N 1120 370 1120 460 {lab=vss}
N 1060 340 1080 340 {lab=ncol}
C {lab_pin.sym} 1060 340 0 0 {name=l10 lab=ncol}
