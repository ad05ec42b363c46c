v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {fiota: typed out by tools/spice2sch.py from design/fiota.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=cmc sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mtailp
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_Mtailp_20_30 lab=tailp}
C {lab_pin.sym} -20 0 0 0 {name=l_Mtailp_-20_0 lab=pstarve}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mtailp_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Mtailp_20_0 lab=vdd}
T {FIA tails charge tail 40 nA (2x pstarve reference), sets x slope 40n/2/5f = 4 mV/ns} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mswp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l_Mswp_20_30 lab=tp}
C {lab_pin.sym} 400 0 0 0 {name=l_Mswp_-20_0 lab=q}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mswp_20_-30 lab=tailp}
C {lab_pin.sym} 440 0 0 0 {name=l_Mswp_20_0 lab=vdd}
T {switch Mp, on while q low, R_on far below the tail impedance} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mtailn
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mtailn_20_-30 lab=tailn}
C {lab_pin.sym} 820 0 0 0 {name=l_Mtailn_-20_0 lab=nstarve}
C {lab_pin.sym} 860 30 0 0 {name=l_Mtailn_20_30 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_Mtailn_20_0 lab=vss}
T {discharge tail 40 nA (2x nstarve reference)} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mswn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mswn_20_-30 lab=tn}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mswn_-20_0 lab=q}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mswn_20_30 lab=tailn}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mswn_20_0 lab=vss}
T {switch Mn, on while q high} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Minp1
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l_Minp1_20_30 lab=x1}
C {lab_pin.sym} 1660 0 0 0 {name=l_Minp1_-20_0 lab=inp}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Minp1_20_-30 lab=tp}
C {lab_pin.sym} 1700 0 0 0 {name=l_Minp1_20_0 lab=tp}
T {FIA input pair wide for subthreshold at 20 nA down to vdd-vin = 0.2 V, bulk on tp against body effect} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Minp2
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Minp2_20_30 lab=x2}
C {lab_pin.sym} 2080 0 0 0 {name=l_Minp2_-20_0 lab=inn}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Minp2_20_-30 lab=tp}
C {lab_pin.sym} 2120 0 0 0 {name=l_Minp2_20_0 lab=tp}
T {matched to XMinp1} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Minn1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Minn1_20_-30 lab=x1}
C {lab_pin.sym} -20 260 0 0 {name=l_Minn1_-20_0 lab=inp}
C {lab_pin.sym} 20 290 0 0 {name=l_Minn1_20_30 lab=tn}
C {lab_pin.sym} 20 260 0 0 {name=l_Minn1_20_0 lab=vss}
T {carries 20 nA at vin = 0.34 V at ss_cold} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Minn2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Minn2_20_-30 lab=x2}
C {lab_pin.sym} 400 260 0 0 {name=l_Minn2_-20_0 lab=inn}
C {lab_pin.sym} 440 290 0 0 {name=l_Minn2_20_30 lab=tn}
C {lab_pin.sym} 440 260 0 0 {name=l_Minn2_20_0 lab=vss}
T {matched to XMinn1} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Malive1
w=0.25u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Malive1_20_30 lab=x1}
C {lab_pin.sym} 820 260 0 0 {name=l_Malive1_-20_0 lab=pstarve}
C {lab_pin.sym} 860 230 0 0 {name=l_Malive1_20_-30 lab=tp}
C {lab_pin.sym} 860 260 0 0 {name=l_Malive1_20_0 lab=tp}
T {keep-alive Each device takes up to 10 nA of the charge tail only when tp nears vdd, which keeps the stage oscillating where the input PMOS pair is cut off (high input CM at ss_cold).} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Malive2
w=0.25u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Malive2_20_30 lab=x2}
C {lab_pin.sym} 1240 260 0 0 {name=l_Malive2_-20_0 lab=pstarve}
C {lab_pin.sym} 1280 230 0 0 {name=l_Malive2_20_-30 lab=tp}
C {lab_pin.sym} 1280 260 0 0 {name=l_Malive2_20_0 lab=tp}
T {matched to XMalive1} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Malive3
w=0.25u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Malive3_20_-30 lab=x1}
C {lab_pin.sym} 1660 260 0 0 {name=l_Malive3_-20_0 lab=nstarve}
C {lab_pin.sym} 1700 290 0 0 {name=l_Malive3_20_30 lab=tn}
C {lab_pin.sym} 1700 260 0 0 {name=l_Malive3_20_0 lab=vss}
T {Each takes up to 10 nA of the discharge tail only when tn nears vss, for a low input CM at ss_cold.} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Malive4
w=0.25u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l_Malive4_20_-30 lab=x2}
C {lab_pin.sym} 2080 260 0 0 {name=l_Malive4_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 290 0 0 {name=l_Malive4_20_30 lab=tn}
C {lab_pin.sym} 2120 260 0 0 {name=l_Malive4_20_0 lab=vss}
T {matched to XMalive3} 2140 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Ms1p1
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_Ms1p1_20_30 lab=s1p1}
C {lab_pin.sym} -20 520 0 0 {name=l_Ms1p1_-20_0 lab=pstarve}
C {lab_pin.sym} 20 490 0 0 {name=l_Ms1p1_20_-30 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l_Ms1p1_20_0 lab=vdd}
T {first chain stage x1 to y1 starved to 40 nA} 40 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=Mi1p1
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l_Mi1p1_20_30 lab=y1}
C {lab_pin.sym} 400 520 0 0 {name=l_Mi1p1_-20_0 lab=x1}
C {lab_pin.sym} 440 490 0 0 {name=l_Mi1p1_20_-30 lab=s1p1}
C {lab_pin.sym} 440 520 0 0 {name=l_Mi1p1_20_0 lab=vdd}
T {Long and weak, so y1 falls with x1 near 0.61 V at ff_hot (0.43 V tt), while the input PMOS still have Vds across them. A minimum device tripped at 0.78 V there, in triode.} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mi1n1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l_Mi1n1_20_-30 lab=y1}
C {lab_pin.sym} 820 520 0 0 {name=l_Mi1n1_-20_0 lab=x1}
C {lab_pin.sym} 860 550 0 0 {name=l_Mi1n1_20_30 lab=s1n1}
C {lab_pin.sym} 860 520 0 0 {name=l_Mi1n1_20_0 lab=vss}
T {minimum size, small load on x1} 880 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=Ms1n1
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l_Ms1n1_20_-30 lab=s1n1}
C {lab_pin.sym} 1240 520 0 0 {name=l_Ms1n1_-20_0 lab=nstarve}
C {lab_pin.sym} 1280 550 0 0 {name=l_Ms1n1_20_30 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l_Ms1n1_20_0 lab=vss}
T {starved to 40 nA} 1300 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=Ms1p2
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l_Ms1p2_20_30 lab=s1p2}
C {lab_pin.sym} 1660 520 0 0 {name=l_Ms1p2_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 490 0 0 {name=l_Ms1p2_20_-30 lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l_Ms1p2_20_0 lab=vdd}
T {first chain stage x2 to y2 starved to 40 nA} 1720 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=Mi1p2
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l_Mi1p2_20_30 lab=y2}
C {lab_pin.sym} 2080 520 0 0 {name=l_Mi1p2_-20_0 lab=x2}
C {lab_pin.sym} 2120 490 0 0 {name=l_Mi1p2_20_-30 lab=s1p2}
C {lab_pin.sym} 2120 520 0 0 {name=l_Mi1p2_20_0 lab=vdd}
T {matched to XMi1p1} 2140 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mi1n2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_Mi1n2_20_-30 lab=y2}
C {lab_pin.sym} -20 780 0 0 {name=l_Mi1n2_-20_0 lab=x2}
C {lab_pin.sym} 20 810 0 0 {name=l_Mi1n2_20_30 lab=s1n2}
C {lab_pin.sym} 20 780 0 0 {name=l_Mi1n2_20_0 lab=vss}
T {minimum size, small load on x2} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Ms1n2
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l_Ms1n2_20_-30 lab=s1n2}
C {lab_pin.sym} 400 780 0 0 {name=l_Ms1n2_-20_0 lab=nstarve}
C {lab_pin.sym} 440 810 0 0 {name=l_Ms1n2_20_30 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l_Ms1n2_20_0 lab=vss}
T {starved to 40 nA} 460 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=Ms2p1
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l_Ms2p1_20_30 lab=s2p1}
C {lab_pin.sym} 820 780 0 0 {name=l_Ms2p1_-20_0 lab=pstarve}
C {lab_pin.sym} 860 750 0 0 {name=l_Ms2p1_20_-30 lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l_Ms2p1_20_0 lab=vdd}
T {second chain stage y1 to z1 starved to 40 nA} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Mi2p1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mi2p1_20_30 lab=z1}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mi2p1_-20_0 lab=y1}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mi2p1_20_-30 lab=s2p1}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mi2p1_20_0 lab=vdd}
T {minimum size} 1300 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=Mi2n1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mi2n1_20_-30 lab=z1}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mi2n1_-20_0 lab=y1}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mi2n1_20_30 lab=s2n1}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mi2n1_20_0 lab=vss}
T {minimum size} 1720 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Ms2n1
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l_Ms2n1_20_-30 lab=s2n1}
C {lab_pin.sym} 2080 780 0 0 {name=l_Ms2n1_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 810 0 0 {name=l_Ms2n1_20_30 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l_Ms2n1_20_0 lab=vss}
T {starved to 40 nA} 2140 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Ms2p2
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_Ms2p2_20_30 lab=s2p2}
C {lab_pin.sym} -20 1040 0 0 {name=l_Ms2p2_-20_0 lab=pstarve}
C {lab_pin.sym} 20 1010 0 0 {name=l_Ms2p2_20_-30 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l_Ms2p2_20_0 lab=vdd}
T {second chain stage y2 to z2 starved to 40 nA} 40 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Mi2p2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mi2p2_20_30 lab=z2}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mi2p2_-20_0 lab=y2}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mi2p2_20_-30 lab=s2p2}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mi2p2_20_0 lab=vdd}
T {minimum size} 460 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1040 0 0 {name=Mi2n2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1010 0 0 {name=l_Mi2n2_20_-30 lab=z2}
C {lab_pin.sym} 820 1040 0 0 {name=l_Mi2n2_-20_0 lab=y2}
C {lab_pin.sym} 860 1070 0 0 {name=l_Mi2n2_20_30 lab=s2n2}
C {lab_pin.sym} 860 1040 0 0 {name=l_Mi2n2_20_0 lab=vss}
T {minimum size} 880 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=Ms2n2
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l_Ms2n2_20_-30 lab=s2n2}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Ms2n2_-20_0 lab=nstarve}
C {lab_pin.sym} 1280 1070 0 0 {name=l_Ms2n2_20_30 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l_Ms2n2_20_0 lab=vss}
T {starved to 40 nA} 1300 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=Mcps
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l_Mcps_20_30 lab=cps}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Mcps_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 1010 0 0 {name=l_Mcps_20_-30 lab=vdd}
C {lab_pin.sym} 1700 1040 0 0 {name=l_Mcps_20_0 lab=vdd}
T {CMC logic, C-element q = C(x1, x2) from y1 and y2 starved to 40 nA} 1720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Mcp1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l_Mcp1_20_30 lab=cpm}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Mcp1_-20_0 lab=y1}
C {lab_pin.sym} 2120 1010 0 0 {name=l_Mcp1_20_-30 lab=cps}
C {lab_pin.sym} 2120 1040 0 0 {name=l_Mcp1_20_0 lab=vdd}
T {minimum size} 2140 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mcp2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_Mcp2_20_30 lab=q}
C {lab_pin.sym} -20 1300 0 0 {name=l_Mcp2_-20_0 lab=y2}
C {lab_pin.sym} 20 1270 0 0 {name=l_Mcp2_20_-30 lab=cpm}
C {lab_pin.sym} 20 1300 0 0 {name=l_Mcp2_20_0 lab=vdd}
T {minimum size} 40 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=Mcn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l_Mcn2_20_-30 lab=q}
C {lab_pin.sym} 400 1300 0 0 {name=l_Mcn2_-20_0 lab=y2}
C {lab_pin.sym} 440 1330 0 0 {name=l_Mcn2_20_30 lab=cnm}
C {lab_pin.sym} 440 1300 0 0 {name=l_Mcn2_20_0 lab=vss}
T {minimum size} 460 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1300 0 0 {name=Mcn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1270 0 0 {name=l_Mcn1_20_-30 lab=cnm}
C {lab_pin.sym} 820 1300 0 0 {name=l_Mcn1_-20_0 lab=y1}
C {lab_pin.sym} 860 1330 0 0 {name=l_Mcn1_20_30 lab=cns}
C {lab_pin.sym} 860 1300 0 0 {name=l_Mcn1_20_0 lab=vss}
T {minimum size} 880 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=Mcns
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l_Mcns_20_-30 lab=cns}
C {lab_pin.sym} 1240 1300 0 0 {name=l_Mcns_-20_0 lab=nstarve}
C {lab_pin.sym} 1280 1330 0 0 {name=l_Mcns_20_30 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l_Mcns_20_0 lab=vss}
T {starved to 40 nA} 1300 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=Mkps
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l_Mkps_20_30 lab=kps}
C {lab_pin.sym} 1660 1300 0 0 {name=l_Mkps_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 1270 0 0 {name=l_Mkps_20_-30 lab=vdd}
C {lab_pin.sym} 1700 1300 0 0 {name=l_Mkps_20_0 lab=vdd}
T {C-element keeper starved to 20 nA} 1720 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mkip
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l_Mkip_20_30 lab=qb}
C {lab_pin.sym} 2080 1300 0 0 {name=l_Mkip_-20_0 lab=q}
C {lab_pin.sym} 2120 1270 0 0 {name=l_Mkip_20_-30 lab=kps}
C {lab_pin.sym} 2120 1300 0 0 {name=l_Mkip_20_0 lab=vdd}
T {minimum size} 2140 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1560 0 0 {name=Mkin
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1530 0 0 {name=l_Mkin_20_-30 lab=qb}
C {lab_pin.sym} -20 1560 0 0 {name=l_Mkin_-20_0 lab=q}
C {lab_pin.sym} 20 1590 0 0 {name=l_Mkin_20_30 lab=kns}
C {lab_pin.sym} 20 1560 0 0 {name=l_Mkin_20_0 lab=vss}
T {minimum size} 40 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=Mkns
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l_Mkns_20_-30 lab=kns}
C {lab_pin.sym} 400 1560 0 0 {name=l_Mkns_-20_0 lab=nstarve}
C {lab_pin.sym} 440 1590 0 0 {name=l_Mkns_20_30 lab=vss}
C {lab_pin.sym} 440 1560 0 0 {name=l_Mkns_20_0 lab=vss}
T {starved to 20 nA} 460 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=Mfps
w=0.15u
l=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l_Mfps_20_30 lab=fps}
C {lab_pin.sym} 820 1560 0 0 {name=l_Mfps_-20_0 lab=pstarve}
C {lab_pin.sym} 860 1530 0 0 {name=l_Mfps_20_-30 lab=vdd}
C {lab_pin.sym} 860 1560 0 0 {name=l_Mfps_20_0 lab=vdd}
T {weak feedback, 2 nA against the 40 nA stacks} 880 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=Mfp
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l_Mfp_20_30 lab=q}
C {lab_pin.sym} 1240 1560 0 0 {name=l_Mfp_-20_0 lab=qb}
C {lab_pin.sym} 1280 1530 0 0 {name=l_Mfp_20_-30 lab=fps}
C {lab_pin.sym} 1280 1560 0 0 {name=l_Mfp_20_0 lab=vdd}
T {minimum size} 1300 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=Mfn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l_Mfn_20_-30 lab=q}
C {lab_pin.sym} 1660 1560 0 0 {name=l_Mfn_-20_0 lab=qb}
C {lab_pin.sym} 1700 1590 0 0 {name=l_Mfn_20_30 lab=fns}
C {lab_pin.sym} 1700 1560 0 0 {name=l_Mfn_20_0 lab=vss}
T {minimum size} 1720 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1560 0 0 {name=Mfns
w=0.15u
l=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1530 0 0 {name=l_Mfns_20_-30 lab=fns}
C {lab_pin.sym} 2080 1560 0 0 {name=l_Mfns_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 1590 0 0 {name=l_Mfns_20_30 lab=vss}
C {lab_pin.sym} 2120 1560 0 0 {name=l_Mfns_20_0 lab=vss}
T {weak feedback, 2 nA} 2140 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1820 0 0 {name=Monp1
w=6.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1850 0 0 {name=l_Monp1_20_30 lab=onp1}
C {lab_pin.sym} -20 1820 0 0 {name=l_Monp1_-20_0 lab=pstarve}
C {lab_pin.sym} 20 1790 0 0 {name=l_Monp1_20_-30 lab=vdd}
C {lab_pin.sym} 20 1820 0 0 {name=l_Monp1_20_0 lab=vdd}
T {pulsed output stage, outp side: I_on x (x2 after one stage - x1 after two) I_on = 13 x 20 nA = 260 nA, 29% above I_in,max x (1 + CL/Cint) = 100n x 2.01 = 201 nA} 40 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=Msrcp1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1850 0 0 {name=l_Msrcp1_20_30 lab=srcp1}
C {lab_pin.sym} 400 1820 0 0 {name=l_Msrcp1_-20_0 lab=z1}
C {lab_pin.sym} 440 1790 0 0 {name=l_Msrcp1_20_-30 lab=onp1}
C {lab_pin.sym} 440 1820 0 0 {name=l_Msrcp1_20_0 lab=vdd}
T {switch, R_on below 100 kOhm at ss_cold} 460 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=Msrcp2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1850 0 0 {name=l_Msrcp2_20_30 lab=clp}
C {lab_pin.sym} 820 1820 0 0 {name=l_Msrcp2_-20_0 lab=y2}
C {lab_pin.sym} 860 1790 0 0 {name=l_Msrcp2_20_-30 lab=srcp1}
C {lab_pin.sym} 860 1820 0 0 {name=l_Msrcp2_20_0 lab=vdd}
T {switch, R_on below 100 kOhm at ss_cold} 880 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=Msnkp2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l_Msnkp2_20_-30 lab=clp}
C {lab_pin.sym} 1240 1820 0 0 {name=l_Msnkp2_-20_0 lab=y2}
C {lab_pin.sym} 1280 1850 0 0 {name=l_Msnkp2_20_30 lab=snkp1}
C {lab_pin.sym} 1280 1820 0 0 {name=l_Msnkp2_20_0 lab=vss}
T {switch} 1300 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1820 0 0 {name=Msnkp1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1790 0 0 {name=l_Msnkp1_20_-30 lab=snkp1}
C {lab_pin.sym} 1660 1820 0 0 {name=l_Msnkp1_-20_0 lab=z1}
C {lab_pin.sym} 1700 1850 0 0 {name=l_Msnkp1_20_30 lab=onn1}
C {lab_pin.sym} 1700 1820 0 0 {name=l_Msnkp1_20_0 lab=vss}
T {switch} 1720 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=Monn1
w=6.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l_Monn1_20_-30 lab=onn1}
C {lab_pin.sym} 2080 1820 0 0 {name=l_Monn1_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 1850 0 0 {name=l_Monn1_20_30 lab=vss}
C {lab_pin.sym} 2120 1820 0 0 {name=l_Monn1_20_0 lab=vss}
T {I_on sink, 13 x nstarve reference} 2140 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 2080 0 0 {name=Monp2
w=6.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 2110 0 0 {name=l_Monp2_20_30 lab=onp2}
C {lab_pin.sym} -20 2080 0 0 {name=l_Monp2_-20_0 lab=pstarve}
C {lab_pin.sym} 20 2050 0 0 {name=l_Monp2_20_-30 lab=vdd}
C {lab_pin.sym} 20 2080 0 0 {name=l_Monp2_20_0 lab=vdd}
T {pulsed output stage, outn side: I_on x (x1 after one stage - x2 after two) I_on source, 13 x pstarve reference} 40 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=Msrcn1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l_Msrcn1_20_30 lab=srcn1}
C {lab_pin.sym} 400 2080 0 0 {name=l_Msrcn1_-20_0 lab=z2}
C {lab_pin.sym} 440 2050 0 0 {name=l_Msrcn1_20_-30 lab=onp2}
C {lab_pin.sym} 440 2080 0 0 {name=l_Msrcn1_20_0 lab=vdd}
T {switch} 460 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=Msrcn2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 2110 0 0 {name=l_Msrcn2_20_30 lab=cln}
C {lab_pin.sym} 820 2080 0 0 {name=l_Msrcn2_-20_0 lab=y1}
C {lab_pin.sym} 860 2050 0 0 {name=l_Msrcn2_20_-30 lab=srcn1}
C {lab_pin.sym} 860 2080 0 0 {name=l_Msrcn2_20_0 lab=vdd}
T {switch} 880 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=Msnkn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l_Msnkn2_20_-30 lab=cln}
C {lab_pin.sym} 1240 2080 0 0 {name=l_Msnkn2_-20_0 lab=y1}
C {lab_pin.sym} 1280 2110 0 0 {name=l_Msnkn2_20_30 lab=snkn1}
C {lab_pin.sym} 1280 2080 0 0 {name=l_Msnkn2_20_0 lab=vss}
T {switch} 1300 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 2080 0 0 {name=Msnkn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 2050 0 0 {name=l_Msnkn1_20_-30 lab=snkn1}
C {lab_pin.sym} 1660 2080 0 0 {name=l_Msnkn1_-20_0 lab=z2}
C {lab_pin.sym} 1700 2110 0 0 {name=l_Msnkn1_20_30 lab=onn2}
C {lab_pin.sym} 1700 2080 0 0 {name=l_Msnkn1_20_0 lab=vss}
T {switch} 1720 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=Monn2
w=6.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l_Monn2_20_-30 lab=onn2}
C {lab_pin.sym} 2080 2080 0 0 {name=l_Monn2_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 2110 0 0 {name=l_Monn2_20_30 lab=vss}
C {lab_pin.sym} 2120 2080 0 0 {name=l_Monn2_20_0 lab=vss}
T {I_on sink, 13 x nstarve reference} 2140 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 0 2340 0 0 {name=CLp
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0 2310 0 0 {name=l_CLp_0_-30 lab=clp}
C {lab_pin.sym} 0 2370 0 0 {name=l_CLp_0_30 lab=vss}
T {load capacitors and isolation resistors CL 4.06 pF (1.5 fF/um2): slew I_on/CL = 64 mV/us, I_on x 100 ns / CL = 6.4 mV} 40 2265 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 2340 0 0 {name=CLn
w=52u
l=52u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 420 2310 0 0 {name=l_CLn_0_-30 lab=cln}
C {lab_pin.sym} 420 2370 0 0 {name=l_CLn_0_30 lab=vss}
T {matched to XCLp} 460 2265 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 840 2340 0 0 {name=Risop
w=0.5u
l=62u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 2310 0 0 {name=l_Risop_0_-30 lab=clp}
C {lab_pin.sym} 840 2370 0 0 {name=l_Risop_0_30 lab=outp}
T {Riso 200 kOhm, zero 1/(2 pi Riso CL) = 196 kHz near the follower crossover} 880 2265 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 1260 2340 0 0 {name=Rison
w=0.5u
l=62u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 2310 0 0 {name=l_Rison_0_-30 lab=cln}
C {lab_pin.sym} 1260 2370 0 0 {name=l_Rison_0_30 lab=outn}
T {matched to XRisop} 1300 2265 0 0 0.18 0.18 {}
C {capa.sym} 1680 2340 0 0 {name=Ctailp
value=1f
m=1}
C {lab_pin.sym} 1680 2310 0 0 {name=l_Ctailp_0_-30 lab=tailp}
C {lab_pin.sym} 1680 2370 0 0 {name=l_Ctailp_0_30 lab=vss}
T {wire-load estimates} 1720 2265 0 0 0.18 0.18 {}
C {capa.sym} 2100 2340 0 0 {name=Ctp
value=1f
m=1}
C {lab_pin.sym} 2100 2310 0 0 {name=l_Ctp_0_-30 lab=tp}
C {lab_pin.sym} 2100 2370 0 0 {name=l_Ctp_0_30 lab=vss}
C {capa.sym} 0 2600 0 0 {name=Ctailn
value=1f
m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l_Ctailn_0_-30 lab=tailn}
C {lab_pin.sym} 0 2630 0 0 {name=l_Ctailn_0_30 lab=vss}
C {capa.sym} 420 2600 0 0 {name=Ctn
value=1f
m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l_Ctn_0_-30 lab=tn}
C {lab_pin.sym} 420 2630 0 0 {name=l_Ctn_0_30 lab=vss}
C {capa.sym} 840 2600 0 0 {name=Cx1
value=1f
m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l_Cx1_0_-30 lab=x1}
C {lab_pin.sym} 840 2630 0 0 {name=l_Cx1_0_30 lab=vss}
C {capa.sym} 1260 2600 0 0 {name=Cx2
value=1f
m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l_Cx2_0_-30 lab=x2}
C {lab_pin.sym} 1260 2630 0 0 {name=l_Cx2_0_30 lab=vss}
C {capa.sym} 1680 2600 0 0 {name=Cs1p1
value=0.5f
m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l_Cs1p1_0_-30 lab=s1p1}
C {lab_pin.sym} 1680 2630 0 0 {name=l_Cs1p1_0_30 lab=vss}
C {capa.sym} 2100 2600 0 0 {name=Cs1n1
value=0.5f
m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l_Cs1n1_0_-30 lab=s1n1}
C {lab_pin.sym} 2100 2630 0 0 {name=l_Cs1n1_0_30 lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cs1p2
value=0.5f
m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l_Cs1p2_0_-30 lab=s1p2}
C {lab_pin.sym} 0 2890 0 0 {name=l_Cs1p2_0_30 lab=vss}
C {capa.sym} 420 2860 0 0 {name=Cs1n2
value=0.5f
m=1}
C {lab_pin.sym} 420 2830 0 0 {name=l_Cs1n2_0_-30 lab=s1n2}
C {lab_pin.sym} 420 2890 0 0 {name=l_Cs1n2_0_30 lab=vss}
C {capa.sym} 840 2860 0 0 {name=Cy1
value=2f
m=1}
C {lab_pin.sym} 840 2830 0 0 {name=l_Cy1_0_-30 lab=y1}
C {lab_pin.sym} 840 2890 0 0 {name=l_Cy1_0_30 lab=vss}
C {capa.sym} 1260 2860 0 0 {name=Cy2
value=2f
m=1}
C {lab_pin.sym} 1260 2830 0 0 {name=l_Cy2_0_-30 lab=y2}
C {lab_pin.sym} 1260 2890 0 0 {name=l_Cy2_0_30 lab=vss}
C {capa.sym} 1680 2860 0 0 {name=Cs2p1
value=0.5f
m=1}
C {lab_pin.sym} 1680 2830 0 0 {name=l_Cs2p1_0_-30 lab=s2p1}
C {lab_pin.sym} 1680 2890 0 0 {name=l_Cs2p1_0_30 lab=vss}
C {capa.sym} 2100 2860 0 0 {name=Cs2n1
value=0.5f
m=1}
C {lab_pin.sym} 2100 2830 0 0 {name=l_Cs2n1_0_-30 lab=s2n1}
C {lab_pin.sym} 2100 2890 0 0 {name=l_Cs2n1_0_30 lab=vss}
C {capa.sym} 0 3120 0 0 {name=Cs2p2
value=0.5f
m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l_Cs2p2_0_-30 lab=s2p2}
C {lab_pin.sym} 0 3150 0 0 {name=l_Cs2p2_0_30 lab=vss}
C {capa.sym} 420 3120 0 0 {name=Cs2n2
value=0.5f
m=1}
C {lab_pin.sym} 420 3090 0 0 {name=l_Cs2n2_0_-30 lab=s2n2}
C {lab_pin.sym} 420 3150 0 0 {name=l_Cs2n2_0_30 lab=vss}
C {capa.sym} 840 3120 0 0 {name=Cz1
value=2f
m=1}
C {lab_pin.sym} 840 3090 0 0 {name=l_Cz1_0_-30 lab=z1}
C {lab_pin.sym} 840 3150 0 0 {name=l_Cz1_0_30 lab=vss}
C {capa.sym} 1260 3120 0 0 {name=Cz2
value=2f
m=1}
C {lab_pin.sym} 1260 3090 0 0 {name=l_Cz2_0_-30 lab=z2}
C {lab_pin.sym} 1260 3150 0 0 {name=l_Cz2_0_30 lab=vss}
C {capa.sym} 1680 3120 0 0 {name=Ccps
value=0.5f
m=1}
C {lab_pin.sym} 1680 3090 0 0 {name=l_Ccps_0_-30 lab=cps}
C {lab_pin.sym} 1680 3150 0 0 {name=l_Ccps_0_30 lab=vss}
C {capa.sym} 2100 3120 0 0 {name=Ccpm
value=0.5f
m=1}
C {lab_pin.sym} 2100 3090 0 0 {name=l_Ccpm_0_-30 lab=cpm}
C {lab_pin.sym} 2100 3150 0 0 {name=l_Ccpm_0_30 lab=vss}
C {capa.sym} 0 3380 0 0 {name=Ccnm
value=0.5f
m=1}
C {lab_pin.sym} 0 3350 0 0 {name=l_Ccnm_0_-30 lab=cnm}
C {lab_pin.sym} 0 3410 0 0 {name=l_Ccnm_0_30 lab=vss}
C {capa.sym} 420 3380 0 0 {name=Ccns
value=0.5f
m=1}
C {lab_pin.sym} 420 3350 0 0 {name=l_Ccns_0_-30 lab=cns}
C {lab_pin.sym} 420 3410 0 0 {name=l_Ccns_0_30 lab=vss}
C {capa.sym} 840 3380 0 0 {name=Cq
value=2f
m=1}
C {lab_pin.sym} 840 3350 0 0 {name=l_Cq_0_-30 lab=q}
C {lab_pin.sym} 840 3410 0 0 {name=l_Cq_0_30 lab=vss}
C {capa.sym} 1260 3380 0 0 {name=Ckps
value=0.5f
m=1}
C {lab_pin.sym} 1260 3350 0 0 {name=l_Ckps_0_-30 lab=kps}
C {lab_pin.sym} 1260 3410 0 0 {name=l_Ckps_0_30 lab=vss}
C {capa.sym} 1680 3380 0 0 {name=Ckns
value=0.5f
m=1}
C {lab_pin.sym} 1680 3350 0 0 {name=l_Ckns_0_-30 lab=kns}
C {lab_pin.sym} 1680 3410 0 0 {name=l_Ckns_0_30 lab=vss}
C {capa.sym} 2100 3380 0 0 {name=Cqb
value=1f
m=1}
C {lab_pin.sym} 2100 3350 0 0 {name=l_Cqb_0_-30 lab=qb}
C {lab_pin.sym} 2100 3410 0 0 {name=l_Cqb_0_30 lab=vss}
C {capa.sym} 0 3640 0 0 {name=Cfps
value=0.5f
m=1}
C {lab_pin.sym} 0 3610 0 0 {name=l_Cfps_0_-30 lab=fps}
C {lab_pin.sym} 0 3670 0 0 {name=l_Cfps_0_30 lab=vss}
C {capa.sym} 420 3640 0 0 {name=Cfns
value=0.5f
m=1}
C {lab_pin.sym} 420 3610 0 0 {name=l_Cfns_0_-30 lab=fns}
C {lab_pin.sym} 420 3670 0 0 {name=l_Cfns_0_30 lab=vss}
C {capa.sym} 840 3640 0 0 {name=Conp1
value=1f
m=1}
C {lab_pin.sym} 840 3610 0 0 {name=l_Conp1_0_-30 lab=onp1}
C {lab_pin.sym} 840 3670 0 0 {name=l_Conp1_0_30 lab=vss}
C {capa.sym} 1260 3640 0 0 {name=Csrcp1
value=0.5f
m=1}
C {lab_pin.sym} 1260 3610 0 0 {name=l_Csrcp1_0_-30 lab=srcp1}
C {lab_pin.sym} 1260 3670 0 0 {name=l_Csrcp1_0_30 lab=vss}
C {capa.sym} 1680 3640 0 0 {name=Csnkp1
value=0.5f
m=1}
C {lab_pin.sym} 1680 3610 0 0 {name=l_Csnkp1_0_-30 lab=snkp1}
C {lab_pin.sym} 1680 3670 0 0 {name=l_Csnkp1_0_30 lab=vss}
C {capa.sym} 2100 3640 0 0 {name=Connx1
value=1f
m=1}
C {lab_pin.sym} 2100 3610 0 0 {name=l_Connx1_0_-30 lab=onn1}
C {lab_pin.sym} 2100 3670 0 0 {name=l_Connx1_0_30 lab=vss}
C {capa.sym} 0 3900 0 0 {name=Conp2
value=1f
m=1}
C {lab_pin.sym} 0 3870 0 0 {name=l_Conp2_0_-30 lab=onp2}
C {lab_pin.sym} 0 3930 0 0 {name=l_Conp2_0_30 lab=vss}
C {capa.sym} 420 3900 0 0 {name=Csrcn1
value=0.5f
m=1}
C {lab_pin.sym} 420 3870 0 0 {name=l_Csrcn1_0_-30 lab=srcn1}
C {lab_pin.sym} 420 3930 0 0 {name=l_Csrcn1_0_30 lab=vss}
C {capa.sym} 840 3900 0 0 {name=Csnkn1
value=0.5f
m=1}
C {lab_pin.sym} 840 3870 0 0 {name=l_Csnkn1_0_-30 lab=snkn1}
C {lab_pin.sym} 840 3930 0 0 {name=l_Csnkn1_0_30 lab=vss}
C {capa.sym} 1260 3900 0 0 {name=Connx2
value=1f
m=1}
C {lab_pin.sym} 1260 3870 0 0 {name=l_Connx2_0_-30 lab=onn2}
C {lab_pin.sym} 1260 3930 0 0 {name=l_Connx2_0_30 lab=vss}
C {capa.sym} 1680 3900 0 0 {name=Cclp
value=5f
m=1}
C {lab_pin.sym} 1680 3870 0 0 {name=l_Cclp_0_-30 lab=clp}
C {lab_pin.sym} 1680 3930 0 0 {name=l_Cclp_0_30 lab=vss}
C {capa.sym} 2100 3900 0 0 {name=Ccln
value=5f
m=1}
C {lab_pin.sym} 2100 3870 0 0 {name=l_Ccln_0_-30 lab=cln}
C {lab_pin.sym} 2100 3930 0 0 {name=l_Ccln_0_30 lab=vss}
