v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {pixel: typed out by tools/spice2sch.py from design/pixel.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=fd sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=col sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=rs sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vpix sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Msf
w=1u
l=16u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_Msf_20_-30 lab=vpix}
C {lab_pin.sym} -20 0 0 0 {name=l_Msf_-20_0 lab=fd}
C {lab_pin.sym} 20 30 0 0 {name=l_Msf_20_30 lab=sfs}
C {lab_pin.sym} 20 0 0 0 {name=l_Msf_20_0 lab=vss}
T {follower near its zero-TC point at 0.5 uA, Vgs 0.49 V tt, reset level 0.65 to 0.76 V over corners and crossings} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mrs
w=10u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mrs_20_-30 lab=sfs}
C {lab_pin.sym} 400 0 0 0 {name=l_Mrs_-20_0 lab=rs}
C {lab_pin.sym} 440 30 0 0 {name=l_Mrs_20_30 lab=col}
C {lab_pin.sym} 440 0 0 0 {name=l_Mrs_20_0 lab=vss}
T {row select, wide so it drops under 5 mV with its gate at 1.08 V and the column at 0.7 V} 460 -75 0 0 0.18 0.18 {}
C {capa.sym} 840 0 0 0 {name=Csfs
value=1f
m=1}
C {lab_pin.sym} 840 -30 0 0 {name=l_Csfs_0_-30 lab=sfs}
C {lab_pin.sym} 840 30 0 0 {name=l_Csfs_0_30 lab=vss}
T {wire-load estimate} 880 -75 0 0 0.18 0.18 {}
