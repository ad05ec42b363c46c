v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {lvlup: typed out by tools/spice2sch.py from design/lvlup.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=a sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=y sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vdd sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=vddd sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=vss sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Minp
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_Minp_20_30 lab=ab}
C {lab_pin.sym} -20 0 0 0 {name=l_Minp_-20_0 lab=a}
C {lab_pin.sym} 20 -30 0 0 {name=l_Minp_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Minp_20_0 lab=vdd}
T {input inverter at vdd minimum inverter, light load on d} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Minn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Minn_20_-30 lab=ab}
C {lab_pin.sym} 400 0 0 0 {name=l_Minn_-20_0 lab=a}
C {lab_pin.sym} 440 30 0 0 {name=l_Minn_20_30 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l_Minn_20_0 lab=vss}
T {minimum inverter, light load on d} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mpd1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mpd1_20_-30 lab=xb}
C {lab_pin.sym} 820 0 0 0 {name=l_Mpd1_-20_0 lab=a}
C {lab_pin.sym} 860 30 0 0 {name=l_Mpd1_20_30 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_Mpd1_20_0 lab=vss}
T {cross-coupled stage at vddd pull-down with 0.81 V gate must overpower the pmos at 1.08 V} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mpd2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mpd2_20_-30 lab=x}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mpd2_-20_0 lab=ab}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mpd2_20_30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mpd2_20_0 lab=vss}
T {pull-down with 0.81 V gate must overpower the pmos at 1.08 V} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mpu1
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mpu1_20_30 lab=xb}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mpu1_-20_0 lab=x}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mpu1_20_-30 lab=vddd}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mpu1_20_0 lab=vddd}
T {long weak pmos keeps the fight short} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mpu2
w=0.15u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mpu2_20_30 lab=x}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mpu2_-20_0 lab=xb}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mpu2_20_-30 lab=vddd}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mpu2_20_0 lab=vddd}
T {long weak pmos keeps the fight short} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Moutp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_Moutp_20_30 lab=y}
C {lab_pin.sym} -20 260 0 0 {name=l_Moutp_-20_0 lab=xb}
C {lab_pin.sym} 20 230 0 0 {name=l_Moutp_20_-30 lab=vddd}
C {lab_pin.sym} 20 260 0 0 {name=l_Moutp_20_0 lab=vddd}
T {output inverter at vddd drives a logic input of a few fF} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Moutn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Moutn_20_-30 lab=y}
C {lab_pin.sym} 400 260 0 0 {name=l_Moutn_-20_0 lab=xb}
C {lab_pin.sym} 440 290 0 0 {name=l_Moutn_20_30 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l_Moutn_20_0 lab=vss}
T {drives a logic input of a few fF} 460 185 0 0 0.18 0.18 {}
C {capa.sym} 840 260 0 0 {name=Cab
value=1f
m=1}
C {lab_pin.sym} 840 230 0 0 {name=l_Cab_0_-30 lab=ab}
C {lab_pin.sym} 840 290 0 0 {name=l_Cab_0_30 lab=vss}
T {wire-load estimates} 880 185 0 0 0.18 0.18 {}
C {capa.sym} 1260 260 0 0 {name=Cx
value=1f
m=1}
C {lab_pin.sym} 1260 230 0 0 {name=l_Cx_0_-30 lab=x}
C {lab_pin.sym} 1260 290 0 0 {name=l_Cx_0_30 lab=vss}
C {capa.sym} 1680 260 0 0 {name=Cxb
value=1f
m=1}
C {lab_pin.sym} 1680 230 0 0 {name=l_Cxb_0_-30 lab=xb}
C {lab_pin.sym} 1680 290 0 0 {name=l_Cxb_0_30 lab=vss}
