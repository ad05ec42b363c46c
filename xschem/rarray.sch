v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {rarray: typed out by tools/spice2sch.py from design/rarray.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=vinp sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=sump sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=vinn sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=sumn sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=rb sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=bypon sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=bypb sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RD0
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_RD0_0_-30 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l_RD0_0_30 lab=vss}
T {row order D B P N P B N P N B N P N B P N P B D: P at 2 4 7 11 14 16, N at 3 6 8 10 12 15, B at 1 5 9 13 17, so all three share their centroid at 9 Ru 2 MOhm at tt: l fitted from the rhigh model, 3238 Ohm/um plus 300 Ohm heads Rin = 6 Ru = 12 MOhm a side and Rb = 5 Ru = 10 MOhm, so I_D Rin = 12.5 nA x 12 MOhm = 150 mV: Rin is 4x the first cut's, so the OTA carries a quarter of the current and stays in its linear range} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RB1
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_RB1_0_-30 lab=rb}
C {lab_pin.sym} 420 30 0 0 {name=l_RB1_0_30 lab=b1}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=RP1
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l_RP1_0_-30 lab=vinp}
C {lab_pin.sym} 840 30 0 0 {name=l_RP1_0_30 lab=p1}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RN1
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_RN1_0_-30 lab=vinn}
C {lab_pin.sym} 1260 30 0 0 {name=l_RN1_0_30 lab=n1}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RP2
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l_RP2_0_-30 lab=p1}
C {lab_pin.sym} 1680 30 0 0 {name=l_RP2_0_30 lab=p2}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RB2
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l_RB2_0_-30 lab=b1}
C {lab_pin.sym} 2100 30 0 0 {name=l_RB2_0_30 lab=b2}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RN2
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l_RN2_0_-30 lab=n1}
C {lab_pin.sym} 0 290 0 0 {name=l_RN2_0_30 lab=n2}
C {sg13g2_pr/rhigh.sym} 420 260 0 0 {name=RP3
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l_RP3_0_-30 lab=p2}
C {lab_pin.sym} 420 290 0 0 {name=l_RP3_0_30 lab=p3}
C {sg13g2_pr/rhigh.sym} 840 260 0 0 {name=RN3
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l_RN3_0_-30 lab=n2}
C {lab_pin.sym} 840 290 0 0 {name=l_RN3_0_30 lab=n3}
C {sg13g2_pr/rhigh.sym} 1260 260 0 0 {name=RB3
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_RB3_0_-30 lab=b2}
C {lab_pin.sym} 1260 290 0 0 {name=l_RB3_0_30 lab=b3}
C {sg13g2_pr/rhigh.sym} 1680 260 0 0 {name=RN4
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l_RN4_0_-30 lab=n3}
C {lab_pin.sym} 1680 290 0 0 {name=l_RN4_0_30 lab=n4}
C {sg13g2_pr/rhigh.sym} 2100 260 0 0 {name=RP4
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l_RP4_0_-30 lab=p3}
C {lab_pin.sym} 2100 290 0 0 {name=l_RP4_0_30 lab=p4}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RN5
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l_RN5_0_-30 lab=n4}
C {lab_pin.sym} 0 550 0 0 {name=l_RN5_0_30 lab=n5}
C {sg13g2_pr/rhigh.sym} 420 520 0 0 {name=RB4
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l_RB4_0_-30 lab=b3}
C {lab_pin.sym} 420 550 0 0 {name=l_RB4_0_30 lab=b4}
C {sg13g2_pr/rhigh.sym} 840 520 0 0 {name=RP5
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l_RP5_0_-30 lab=p4}
C {lab_pin.sym} 840 550 0 0 {name=l_RP5_0_30 lab=p5}
C {sg13g2_pr/rhigh.sym} 1260 520 0 0 {name=RN6
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_RN6_0_-30 lab=n5}
C {lab_pin.sym} 1260 550 0 0 {name=l_RN6_0_30 lab=sumn}
C {sg13g2_pr/rhigh.sym} 1680 520 0 0 {name=RP6
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l_RP6_0_-30 lab=p5}
C {lab_pin.sym} 1680 550 0 0 {name=l_RP6_0_30 lab=sump}
C {sg13g2_pr/rhigh.sym} 2100 520 0 0 {name=RB5
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l_RB5_0_-30 lab=b4}
C {lab_pin.sym} 2100 550 0 0 {name=l_RB5_0_30 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RD18
w=0.5u
l=617.6u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l_RD18_0_-30 lab=vss}
C {lab_pin.sym} 0 810 0 0 {name=l_RD18_0_30 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Mbpn
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l_Mbpn_20_-30 lab=vinp}
C {lab_pin.sym} 400 780 0 0 {name=l_Mbpn_-20_0 lab=bypon}
C {lab_pin.sym} 440 810 0 0 {name=l_Mbpn_20_30 lab=p5}
C {lab_pin.sym} 440 780 0 0 {name=l_Mbpn_20_0 lab=vss}
T {reset bypass of five of the six Rin units on each side For the first cycles of the integrator reset, Rin is one unit (2 MOhm), so the summing-node common mode follows a column step with Ru Cint = 8 us instead of 48 us. Both sides are bypassed, so the common mode that the reset leaves is the one of conversion, (vinp + vinn)/2. The bypass opens two cycles before the reset ends, because the column steps by the change of the Rin current times the follower's output resistance (7 mV at ss_cold), and it must settle before the window starts. l = 2 um keeps the off leakage in the fA range against 8 nA of signal at ff_hot} 460 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=Mbpp
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l_Mbpp_20_30 lab=vinp}
C {lab_pin.sym} 820 780 0 0 {name=l_Mbpp_-20_0 lab=bypb}
C {lab_pin.sym} 860 750 0 0 {name=l_Mbpp_20_-30 lab=p5}
C {lab_pin.sym} 860 780 0 0 {name=l_Mbpp_20_0 lab=vdd}
T {PMOS half of the gate, same size, conducts with the column near its reset level, where the NMOS is nearly off} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 780 0 0 {name=Mbnn
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mbnn_20_-30 lab=vinn}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mbnn_-20_0 lab=bypon}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mbnn_20_30 lab=n5}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mbnn_20_0 lab=vss}
T {matched to XMbpn} 1300 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=Mbnp
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mbnp_20_30 lab=vinn}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mbnp_-20_0 lab=bypb}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mbnp_20_-30 lab=n5}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mbnp_20_0 lab=vdd}
T {matched to XMbpp} 1720 705 0 0 0.18 0.18 {}
C {capa.sym} 2100 780 0 0 {name=Cp1
value=2f
m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cp1_0_-30 lab=p1}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cp1_0_30 lab=vss}
T {wire-load estimates} 2140 705 0 0 0.18 0.18 {}
C {capa.sym} 0 1040 0 0 {name=Cp2
value=2f
m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l_Cp2_0_-30 lab=p2}
C {lab_pin.sym} 0 1070 0 0 {name=l_Cp2_0_30 lab=vss}
C {capa.sym} 420 1040 0 0 {name=Cp3
value=2f
m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_Cp3_0_-30 lab=p3}
C {lab_pin.sym} 420 1070 0 0 {name=l_Cp3_0_30 lab=vss}
C {capa.sym} 840 1040 0 0 {name=Cp4
value=2f
m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l_Cp4_0_-30 lab=p4}
C {lab_pin.sym} 840 1070 0 0 {name=l_Cp4_0_30 lab=vss}
C {capa.sym} 1260 1040 0 0 {name=Cp5
value=2f
m=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l_Cp5_0_-30 lab=p5}
C {lab_pin.sym} 1260 1070 0 0 {name=l_Cp5_0_30 lab=vss}
C {capa.sym} 1680 1040 0 0 {name=Cn1
value=2f
m=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l_Cn1_0_-30 lab=n1}
C {lab_pin.sym} 1680 1070 0 0 {name=l_Cn1_0_30 lab=vss}
C {capa.sym} 2100 1040 0 0 {name=Cn2
value=2f
m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l_Cn2_0_-30 lab=n2}
C {lab_pin.sym} 2100 1070 0 0 {name=l_Cn2_0_30 lab=vss}
C {capa.sym} 0 1300 0 0 {name=Cn3
value=2f
m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l_Cn3_0_-30 lab=n3}
C {lab_pin.sym} 0 1330 0 0 {name=l_Cn3_0_30 lab=vss}
C {capa.sym} 420 1300 0 0 {name=Cn4
value=2f
m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_Cn4_0_-30 lab=n4}
C {lab_pin.sym} 420 1330 0 0 {name=l_Cn4_0_30 lab=vss}
C {capa.sym} 840 1300 0 0 {name=Cn5
value=2f
m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l_Cn5_0_-30 lab=n5}
C {lab_pin.sym} 840 1330 0 0 {name=l_Cn5_0_30 lab=vss}
C {capa.sym} 1260 1300 0 0 {name=Cb1
value=2f
m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l_Cb1_0_-30 lab=b1}
C {lab_pin.sym} 1260 1330 0 0 {name=l_Cb1_0_30 lab=vss}
C {capa.sym} 1680 1300 0 0 {name=Cb2
value=2f
m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l_Cb2_0_-30 lab=b2}
C {lab_pin.sym} 1680 1330 0 0 {name=l_Cb2_0_30 lab=vss}
C {capa.sym} 2100 1300 0 0 {name=Cb3
value=2f
m=1}
C {lab_pin.sym} 2100 1270 0 0 {name=l_Cb3_0_-30 lab=b3}
C {lab_pin.sym} 2100 1330 0 0 {name=l_Cb3_0_30 lab=vss}
C {capa.sym} 0 1560 0 0 {name=Cb4
value=2f
m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_Cb4_0_-30 lab=b4}
C {lab_pin.sym} 0 1590 0 0 {name=l_Cb4_0_30 lab=vss}
