v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel: source follower and row select} 100 -300 0 0 0.4 0.4 {}
T {near its zero-TC point at 0.5 uA,
Vgs 0.49 V at tt, reset level
0.65 to 0.76 V over corners} 430 -130 0 0 0.2 0.2 {}
T {wide, so it drops under 5 mV
with rs at 1.08 V and col at 0.7 V} 430 -25 0 0 0.2 0.2 {}
T {wire load} 715 5 0 0 0.2 0.2 {}
N 120 -220 320 -220 {lab=vpix}
N 320 -220 320 -130 {lab=vpix}
N 120 -100 280 -100 {lab=fd}
N 320 -70 320 -30 {lab=sfs}
N 320 -50 700 -50 {lab=sfs}
N 120 0 280 0 {lab=rs}
N 320 30 320 60 {lab=col}
N 320 60 400 60 {lab=col}
N 700 10 700 120 {lab=vss}
N 120 120 700 120 {lab=vss}
C {iopin.sym} 120 -220 0 1 {name=p4 lab=vpix sim_pinnumber=4}
C {ipin.sym} 120 -100 0 0 {name=p1 lab=fd sim_pinnumber=1}
C {ipin.sym} 120 0 0 0 {name=p3 lab=rs sim_pinnumber=3}
C {opin.sym} 400 60 0 0 {name=p2 lab=col sim_pinnumber=2}
C {iopin.sym} 120 120 0 1 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -100 0 0 {name=Msf
w=1u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 -100 0 1 {name=l1 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 0 0 0 {name=Mrs
w=10u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 0 0 1 {name=l2 lab=vss text_size_0=0.15}
C {capa.sym} 700 -20 0 0 {name=Csfs
value=1f
m=1}
C {lab_wire.sym} 380 -50 0 0 {name=l3 lab=sfs}
P 4 5 40 -340 900 -340 900 160 40 160 40 -340 {}
