v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -300 1480 -300 1480 240 0 240 0 -300 {}
T {lvlup: vdd to vddd level shifter} 40 -290 0 0 0.4 0.4 {}
T {minimum inverter,
light load on a} 300 -130 0 0 0.2 0.2 {}
T {long and weak, so the pull-downs
win the fight quickly} 610 -190 0 0 0.2 0.2 {}
T {with 0.81 V on the gate, must
overpower the pmos at 1.08 V} 575 110 0 0 0.2 0.2 {}
T {drives a logic input
of a few fF} 1070 -130 0 0 0.2 0.2 {}
T {wire loads} 1260 -20 0 0 0.2 0.2 {}

N 80 -240 1020 -240 {lab=vddd}
N 80 -180 270 -180 {lab=vdd}
N 80 180 1400 180 {lab=vss}

N 80 0 230 0 {lab=a}
N 230 -60 230 60 {lab=a}
N 270 -180 270 -90 {lab=vdd}
N 270 -60 270 -90 {lab=vdd}
N 270 -30 270 30 {lab=ab}
N 270 0 340 0 {lab=ab}
N 270 60 270 90 {lab=vss}
N 270 90 270 180 {lab=vss}

N 560 -240 560 -110 {lab=vddd}
N 560 -80 560 -110 {lab=vddd}
N 560 -50 560 30 {lab=xb}
N 560 60 560 90 {lab=vss}
N 560 90 560 180 {lab=vss}
N 480 60 520 60 {lab=a}
N 800 -240 800 -110 {lab=vddd}
N 800 -80 800 -110 {lab=vddd}
N 800 -50 800 30 {lab=x}
N 800 60 800 90 {lab=vss}
N 800 90 800 180 {lab=vss}
N 720 60 760 60 {lab=ab}
N 600 -80 600 -20 {lab=x}
N 600 -20 800 -20 {lab=x}
N 760 -80 760 0 {lab=xb}
N 760 0 560 0 {lab=xb}

N 1020 -240 1020 -90 {lab=vddd}
N 1020 -60 1020 -90 {lab=vddd}
N 980 -60 980 60 {lab=xb}
N 940 0 980 0 {lab=xb}
N 1020 -30 1020 30 {lab=y}
N 1020 0 1120 0 {lab=y}
N 1020 60 1020 90 {lab=vss}
N 1020 90 1020 180 {lab=vss}

N 1280 30 1280 50 {lab=ab}
N 1280 110 1280 180 {lab=vss}
N 1340 30 1340 50 {lab=x}
N 1340 110 1340 180 {lab=vss}
N 1400 30 1400 50 {lab=xb}
N 1400 110 1400 180 {lab=vss}

C {iopin.sym} 80 -240 0 1 {name=p4 lab=vddd sim_pinnumber=4}
C {iopin.sym} 80 -180 0 1 {name=p3 lab=vdd sim_pinnumber=3}
C {ipin.sym} 80 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {opin.sym} 1120 0 0 0 {name=p2 lab=y sim_pinnumber=2}
C {iopin.sym} 80 180 0 1 {name=p5 lab=vss sim_pinnumber=5}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 -60 0 0 {name=Minp
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 60 0 0 {name=Minn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 340 0 0 1 {name=l1 lab=ab}

C {sg13g2_pr/sg13_lv_pmos.sym} 580 -80 0 1 {name=Mpu1
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 540 60 0 0 {name=Mpd1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 480 60 0 0 {name=l2 lab=a}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -80 0 0 {name=Mpu2
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 60 0 0 {name=Mpd2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 720 60 0 0 {name=l3 lab=ab}
C {lab_wire.sym} 640 0 0 0 {name=l4 lab=xb}
C {lab_wire.sym} 700 -20 0 0 {name=l5 lab=x}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 0 {name=Moutp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 60 0 0 {name=Moutn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 940 0 0 0 {name=l6 lab=xb}

C {capa.sym} 1280 80 0 0 {name=Cab
value=1f
m=1}
C {lab_pin.sym} 1280 30 0 0 {name=l7 lab=ab}
C {capa.sym} 1340 80 0 0 {name=Cx
value=1f
m=1}
C {lab_pin.sym} 1340 30 0 0 {name=l8 lab=x}
C {capa.sym} 1400 80 0 0 {name=Cxb
value=1f
m=1}
C {lab_pin.sym} 1400 30 0 0 {name=l9 lab=xb}
