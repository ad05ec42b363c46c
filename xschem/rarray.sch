v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -560 2480 -560 2480 480 0 480 0 -560 {}
T {rarray: Rin pair and Rb from one rhigh unit, with the Rin reset bypass} 40 -540 0 0 0.4 0.4 {}
T {Ru: w = 0.5 um, l = 617.6 um, 2 MOhm at tt
(3238 Ohm/um plus 300 Ohm of heads, fitted to the rhigh model)
Rin = 6 Ru = 12 MOhm a side, so I_D Rin = 12.5 nA x 12 MOhm = 150 mV
Rb = 5 Ru = 10 MOhm, so I_b = VREF/Rb
bodies on vss} 1400 -500 0 0 0.2 0.2 {}
T {instances are listed in the placement row order
D B P N P B N P N B N P N B P N P B D (positions 0 to 18):
P at 2 4 7 11 14 16, N at 3 6 8 10 12 15, B at 1 5 9 13 17,
so all three groups have their centroid at 9} 1860 130 0 0 0.2 0.2 {}
T {bypass of five Rin units while byp is high, so the summing-node
common mode follows a column step with Ru Cint = 8 us, not 48 us} 120 -250 0 0 0.2 0.2 {}
T {PMOS half, same size,
conducts with the column
near its reset level} 90 30 0 0 0.2 0.2 {}
T {l = 2 um keeps the off
leakage in the fA range
against 8 nA at ff_hot} 470 60 0 0 0.2 0.2 {}
T {matched to Mbpp} 740 30 0 0 0.2 0.2 {}
T {matched to Mbpn} 1100 60 0 0 0.2 0.2 {}
T {wire loads} 100 300 0 0 0.2 0.2 {}

N 40 -300 620 -300 {lab=vinp}
N 620 -300 620 -270 {lab=vinp}
N 620 -210 620 -190 {lab=p1}
N 620 -130 620 -110 {lab=p2}
N 620 -50 620 -30 {lab=p3}
N 620 30 620 50 {lab=p4}
N 620 110 620 130 {lab=p5}
N 620 190 620 260 {lab=sump}
N 620 260 1760 260 {lab=sump}
N 320 -300 320 -120 {lab=vinp}
N 220 -120 460 -120 {lab=vinp}
N 220 -120 220 -70 {lab=vinp}
N 460 -120 460 -70 {lab=vinp}
N 220 -10 220 40 {lab=p5}
N 460 -10 460 40 {lab=p5}
N 220 40 460 40 {lab=p5}
N 320 40 320 120 {lab=p5}
N 320 120 620 120 {lab=p5}
N 40 -40 180 -40 {lab=bypb}
N 380 -40 420 -40 {lab=bypon}

N 40 -380 1240 -380 {lab=vinn}
N 1240 -380 1240 -270 {lab=vinn}
N 1240 -210 1240 -190 {lab=n1}
N 1240 -130 1240 -110 {lab=n2}
N 1240 -50 1240 -30 {lab=n3}
N 1240 30 1240 50 {lab=n4}
N 1240 110 1240 130 {lab=n5}
N 1240 190 1240 220 {lab=sumn}
N 1240 220 1760 220 {lab=sumn}
N 940 -380 940 -120 {lab=vinn}
N 840 -120 1080 -120 {lab=vinn}
N 840 -120 840 -70 {lab=vinn}
N 1080 -120 1080 -70 {lab=vinn}
N 840 -10 840 40 {lab=n5}
N 1080 -10 1080 40 {lab=n5}
N 840 40 1080 40 {lab=n5}
N 940 40 940 120 {lab=n5}
N 940 120 1240 120 {lab=n5}
N 760 -40 800 -40 {lab=bypb}
N 1000 -40 1040 -40 {lab=bypon}

N 1880 -300 1960 -300 {lab=rb}
N 1960 -300 1960 -270 {lab=rb}
N 1960 -210 1960 -190 {lab=b1}
N 1960 -130 1960 -110 {lab=b2}
N 1960 -50 1960 -30 {lab=b3}
N 1960 30 1960 50 {lab=b4}
N 1960 110 1960 400 {lab=vss}
N 40 400 2420 400 {lab=vss}
N 2220 330 2220 400 {lab=vss}
N 2220 270 2220 250 {lab=vss}
N 2220 250 2160 250 {lab=vss}
N 2160 250 2160 400 {lab=vss}
N 2420 330 2420 400 {lab=vss}
N 2420 270 2420 250 {lab=vss}
N 2420 250 2360 250 {lab=vss}
N 2360 250 2360 400 {lab=vss}

C {ipin.sym} 40 -300 0 0 {name=p1 lab=vinp sim_pinnumber=1}
C {opin.sym} 1760 260 0 0 {name=p2 lab=sump sim_pinnumber=2}
C {ipin.sym} 40 -380 0 0 {name=p3 lab=vinn sim_pinnumber=3}
C {opin.sym} 1760 220 0 0 {name=p4 lab=sumn sim_pinnumber=4}
C {iopin.sym} 1880 -300 0 1 {name=p5 lab=rb sim_pinnumber=5}
C {ipin.sym} 40 -120 0 0 {name=p6 lab=bypon sim_pinnumber=6}
C {ipin.sym} 40 -40 0 0 {name=p7 lab=bypb sim_pinnumber=7}
C {iopin.sym} 40 -460 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 40 400 0 1 {name=p9 lab=vss sim_pinnumber=9}

C {sg13g2_pr/rhigh.sym} 2220 300 0 0 {name=RD0
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1960 -240 0 0 {name=RB1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 -240 0 0 {name=RP1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 -240 0 0 {name=RN1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 -160 0 0 {name=RP2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1960 -160 0 0 {name=RB2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 -160 0 0 {name=RN2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 -80 0 0 {name=RP3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 -80 0 0 {name=RN3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1960 -80 0 0 {name=RB3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 0 0 0 {name=RN4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 0 0 0 {name=RP4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 80 0 0 {name=RN5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1960 0 0 0 {name=RB4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 80 0 0 {name=RP5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1240 160 0 0 {name=RN6
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 620 160 0 0 {name=RP6
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1960 80 0 0 {name=RB5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 2420 300 0 0 {name=RD18
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}

C {lab_pin.sym} 620 -200 0 0 {name=l1 lab=p1}
C {lab_pin.sym} 620 -120 0 0 {name=l2 lab=p2}
C {lab_pin.sym} 620 -40 0 0 {name=l3 lab=p3}
C {lab_pin.sym} 620 40 0 0 {name=l4 lab=p4}
C {lab_wire.sym} 560 120 0 0 {name=l5 lab=p5}
C {lab_pin.sym} 1240 -200 0 0 {name=l6 lab=n1}
C {lab_pin.sym} 1240 -120 0 0 {name=l7 lab=n2}
C {lab_pin.sym} 1240 -40 0 0 {name=l8 lab=n3}
C {lab_pin.sym} 1240 40 0 0 {name=l9 lab=n4}
C {lab_wire.sym} 1180 120 0 0 {name=l10 lab=n5}
C {lab_pin.sym} 1960 -200 0 0 {name=l11 lab=b1}
C {lab_pin.sym} 1960 -120 0 0 {name=l12 lab=b2}
C {lab_pin.sym} 1960 -40 0 0 {name=l13 lab=b3}
C {lab_pin.sym} 1960 40 0 0 {name=l14 lab=b4}

C {sg13g2_pr/sg13_lv_nmos.sym} 440 -40 0 0 {name=Mbpn
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 460 -40 0 1 {name=l15 lab=vss text_size_0=0.15}
C {lab_pin.sym} 380 -40 0 0 {name=l16 lab=bypon}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -40 2 1 {name=Mbpp
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 220 -40 228 -40 {lab=vdd}
N 228 -40 228 0 {lab=vdd}
C {lab_pin.sym} 228 0 0 1 {name=l17 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1060 -40 0 0 {name=Mbnn
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1080 -40 0 1 {name=l18 lab=vss text_size_0=0.15}
C {lab_pin.sym} 1000 -40 0 0 {name=l19 lab=bypon}
C {sg13g2_pr/sg13_lv_pmos.sym} 820 -40 2 1 {name=Mbnp
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 840 -40 848 -40 {lab=vdd}
N 848 -40 848 0 {lab=vdd}
C {lab_pin.sym} 848 0 0 1 {name=l20 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 760 -40 0 0 {name=l21 lab=bypb}

C {capa.sym} 300 330 0 0 {name=Cp1
value=2f
m=1}
C {capa.sym} 390 330 0 0 {name=Cp2
value=2f
m=1}
C {capa.sym} 480 330 0 0 {name=Cp3
value=2f
m=1}
C {capa.sym} 570 330 0 0 {name=Cp4
value=2f
m=1}
C {capa.sym} 660 330 0 0 {name=Cp5
value=2f
m=1}
C {capa.sym} 750 330 0 0 {name=Cn1
value=2f
m=1}
C {capa.sym} 840 330 0 0 {name=Cn2
value=2f
m=1}
C {capa.sym} 930 330 0 0 {name=Cn3
value=2f
m=1}
C {capa.sym} 1020 330 0 0 {name=Cn4
value=2f
m=1}
C {capa.sym} 1110 330 0 0 {name=Cn5
value=2f
m=1}
C {capa.sym} 1200 330 0 0 {name=Cb1
value=2f
m=1}
C {capa.sym} 1290 330 0 0 {name=Cb2
value=2f
m=1}
C {capa.sym} 1380 330 0 0 {name=Cb3
value=2f
m=1}
C {capa.sym} 1470 330 0 0 {name=Cb4
value=2f
m=1}
C {lab_pin.sym} 300 300 0 0 {name=l22 lab=p1}
C {lab_pin.sym} 390 300 0 0 {name=l23 lab=p2}
C {lab_pin.sym} 480 300 0 0 {name=l24 lab=p3}
C {lab_pin.sym} 570 300 0 0 {name=l25 lab=p4}
C {lab_pin.sym} 660 300 0 0 {name=l26 lab=p5}
C {lab_pin.sym} 750 300 0 0 {name=l27 lab=n1}
C {lab_pin.sym} 840 300 0 0 {name=l28 lab=n2}
C {lab_pin.sym} 930 300 0 0 {name=l29 lab=n3}
C {lab_pin.sym} 1020 300 0 0 {name=l30 lab=n4}
C {lab_pin.sym} 1110 300 0 0 {name=l31 lab=n5}
C {lab_pin.sym} 1200 300 0 0 {name=l32 lab=b1}
C {lab_pin.sym} 1290 300 0 0 {name=l33 lab=b2}
C {lab_pin.sym} 1380 300 0 0 {name=l34 lab=b3}
C {lab_pin.sym} 1470 300 0 0 {name=l35 lab=b4}
N 300 360 300 400 {lab=vss}
N 390 360 390 400 {lab=vss}
N 480 360 480 400 {lab=vss}
N 570 360 570 400 {lab=vss}
N 660 360 660 400 {lab=vss}
N 750 360 750 400 {lab=vss}
N 840 360 840 400 {lab=vss}
N 930 360 930 400 {lab=vss}
N 1020 360 1020 400 {lab=vss}
N 1110 360 1110 400 {lab=vss}
N 1200 360 1200 400 {lab=vss}
N 1290 360 1290 400 {lab=vss}
N 1380 360 1380 400 {lab=vss}
N 1470 360 1470 400 {lab=vss}
