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
C {iopin.sym} -200 200 0 0 {name=p6 lab=vss sim_pinnumber=6}
C {sg13g2_pr/rhigh.sym} 0 0 0 0 {name=RD0
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_RD0_0_-30 lab=vss}
C {lab_pin.sym} 0 30 0 0 {name=l_RD0_0_30 lab=vss}
T {row order D B B B N P B B P D N B B N P B B B D, so P, N and B share their centroid Ru 1 MOhm at tt: l fitted from the rhigh model, 3238 Ohm/um plus 300 Ohm heads} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/rhigh.sym} 420 0 0 0 {name=RB1
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_RB1_0_-30 lab=rb}
C {lab_pin.sym} 420 30 0 0 {name=l_RB1_0_30 lab=b1}
C {sg13g2_pr/rhigh.sym} 840 0 0 0 {name=RB2
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 -30 0 0 {name=l_RB2_0_-30 lab=b1}
C {lab_pin.sym} 840 30 0 0 {name=l_RB2_0_30 lab=b2}
C {sg13g2_pr/rhigh.sym} 1260 0 0 0 {name=RB3
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 -30 0 0 {name=l_RB3_0_-30 lab=b2}
C {lab_pin.sym} 1260 30 0 0 {name=l_RB3_0_30 lab=b3}
C {sg13g2_pr/rhigh.sym} 1680 0 0 0 {name=RN1
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 -30 0 0 {name=l_RN1_0_-30 lab=vinn}
C {lab_pin.sym} 1680 30 0 0 {name=l_RN1_0_30 lab=n1}
C {sg13g2_pr/rhigh.sym} 2100 0 0 0 {name=RP1
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 -30 0 0 {name=l_RP1_0_-30 lab=vinp}
C {lab_pin.sym} 2100 30 0 0 {name=l_RP1_0_30 lab=p1}
C {sg13g2_pr/rhigh.sym} 0 260 0 0 {name=RB4
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 230 0 0 {name=l_RB4_0_-30 lab=b3}
C {lab_pin.sym} 0 290 0 0 {name=l_RB4_0_30 lab=b4}
C {sg13g2_pr/rhigh.sym} 420 260 0 0 {name=RB5
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 230 0 0 {name=l_RB5_0_-30 lab=b4}
C {lab_pin.sym} 420 290 0 0 {name=l_RB5_0_30 lab=b5}
C {sg13g2_pr/rhigh.sym} 840 260 0 0 {name=RP2
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 230 0 0 {name=l_RP2_0_-30 lab=p1}
C {lab_pin.sym} 840 290 0 0 {name=l_RP2_0_30 lab=p2}
C {sg13g2_pr/rhigh.sym} 1260 260 0 0 {name=RD9
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 230 0 0 {name=l_RD9_0_-30 lab=vss}
C {lab_pin.sym} 1260 290 0 0 {name=l_RD9_0_30 lab=vss}
C {sg13g2_pr/rhigh.sym} 1680 260 0 0 {name=RN2
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 230 0 0 {name=l_RN2_0_-30 lab=n1}
C {lab_pin.sym} 1680 290 0 0 {name=l_RN2_0_30 lab=n2}
C {sg13g2_pr/rhigh.sym} 2100 260 0 0 {name=RB6
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 230 0 0 {name=l_RB6_0_-30 lab=b5}
C {lab_pin.sym} 2100 290 0 0 {name=l_RB6_0_30 lab=b6}
C {sg13g2_pr/rhigh.sym} 0 520 0 0 {name=RB7
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 490 0 0 {name=l_RB7_0_-30 lab=b6}
C {lab_pin.sym} 0 550 0 0 {name=l_RB7_0_30 lab=b7}
C {sg13g2_pr/rhigh.sym} 420 520 0 0 {name=RN3
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 420 490 0 0 {name=l_RN3_0_-30 lab=n2}
C {lab_pin.sym} 420 550 0 0 {name=l_RN3_0_30 lab=sumn}
C {sg13g2_pr/rhigh.sym} 840 520 0 0 {name=RP3
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 840 490 0 0 {name=l_RP3_0_-30 lab=p2}
C {lab_pin.sym} 840 550 0 0 {name=l_RP3_0_30 lab=sump}
C {sg13g2_pr/rhigh.sym} 1260 520 0 0 {name=RB8
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_RB8_0_-30 lab=b7}
C {lab_pin.sym} 1260 550 0 0 {name=l_RB8_0_30 lab=b8}
C {sg13g2_pr/rhigh.sym} 1680 520 0 0 {name=RB9
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 1680 490 0 0 {name=l_RB9_0_-30 lab=b8}
C {lab_pin.sym} 1680 550 0 0 {name=l_RB9_0_30 lab=b9}
C {sg13g2_pr/rhigh.sym} 2100 520 0 0 {name=RB10
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 2100 490 0 0 {name=l_RB10_0_-30 lab=b9}
C {lab_pin.sym} 2100 550 0 0 {name=l_RB10_0_30 lab=vss}
C {sg13g2_pr/rhigh.sym} 0 780 0 0 {name=RD18
w=0.5u
l=308.7u
m=1
b=0
body=vss
model=rhigh
spiceprefix=X}
C {lab_pin.sym} 0 750 0 0 {name=l_RD18_0_-30 lab=vss}
C {lab_pin.sym} 0 810 0 0 {name=l_RD18_0_30 lab=vss}
C {capa.sym} 420 780 0 0 {name=Cp1
value=2f
m=1}
C {lab_pin.sym} 420 750 0 0 {name=l_Cp1_0_-30 lab=p1}
C {lab_pin.sym} 420 810 0 0 {name=l_Cp1_0_30 lab=vss}
T {wire-load estimates} 460 705 0 0 0.18 0.18 {}
C {capa.sym} 840 780 0 0 {name=Cp2
value=2f
m=1}
C {lab_pin.sym} 840 750 0 0 {name=l_Cp2_0_-30 lab=p2}
C {lab_pin.sym} 840 810 0 0 {name=l_Cp2_0_30 lab=vss}
C {capa.sym} 1260 780 0 0 {name=Cn1
value=2f
m=1}
C {lab_pin.sym} 1260 750 0 0 {name=l_Cn1_0_-30 lab=n1}
C {lab_pin.sym} 1260 810 0 0 {name=l_Cn1_0_30 lab=vss}
C {capa.sym} 1680 780 0 0 {name=Cn2
value=2f
m=1}
C {lab_pin.sym} 1680 750 0 0 {name=l_Cn2_0_-30 lab=n2}
C {lab_pin.sym} 1680 810 0 0 {name=l_Cn2_0_30 lab=vss}
C {capa.sym} 2100 780 0 0 {name=Cb1
value=2f
m=1}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cb1_0_-30 lab=b1}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cb1_0_30 lab=vss}
C {capa.sym} 0 1040 0 0 {name=Cb2
value=2f
m=1}
C {lab_pin.sym} 0 1010 0 0 {name=l_Cb2_0_-30 lab=b2}
C {lab_pin.sym} 0 1070 0 0 {name=l_Cb2_0_30 lab=vss}
C {capa.sym} 420 1040 0 0 {name=Cb3
value=2f
m=1}
C {lab_pin.sym} 420 1010 0 0 {name=l_Cb3_0_-30 lab=b3}
C {lab_pin.sym} 420 1070 0 0 {name=l_Cb3_0_30 lab=vss}
C {capa.sym} 840 1040 0 0 {name=Cb4
value=2f
m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l_Cb4_0_-30 lab=b4}
C {lab_pin.sym} 840 1070 0 0 {name=l_Cb4_0_30 lab=vss}
C {capa.sym} 1260 1040 0 0 {name=Cb5
value=2f
m=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l_Cb5_0_-30 lab=b5}
C {lab_pin.sym} 1260 1070 0 0 {name=l_Cb5_0_30 lab=vss}
C {capa.sym} 1680 1040 0 0 {name=Cb6
value=2f
m=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l_Cb6_0_-30 lab=b6}
C {lab_pin.sym} 1680 1070 0 0 {name=l_Cb6_0_30 lab=vss}
C {capa.sym} 2100 1040 0 0 {name=Cb7
value=2f
m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l_Cb7_0_-30 lab=b7}
C {lab_pin.sym} 2100 1070 0 0 {name=l_Cb7_0_30 lab=vss}
C {capa.sym} 0 1300 0 0 {name=Cb8
value=2f
m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l_Cb8_0_-30 lab=b8}
C {lab_pin.sym} 0 1330 0 0 {name=l_Cb8_0_30 lab=vss}
C {capa.sym} 420 1300 0 0 {name=Cb9
value=2f
m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_Cb9_0_-30 lab=b9}
C {lab_pin.sym} 420 1330 0 0 {name=l_Cb9_0_30 lab=vss}
