v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -240 3460 -240 3460 2860 0 2860 0 -240 {}
T {fiota: floating-inverter digital OTA with isolation resistor} 40 -220 0 0 0.4 0.4 {}

T {floating-inverter input stage, oscillates under the C-element output q} 160 -110 0 0 0.3 0.3 {}
T {starved inverter chain, y = not x, z = x} 1600 -110 0 0 0.3 0.3 {}

T {input PMOS, wide for subthreshold at 20 nA
down to vdd - vin = 0.2 V, bulk on tp
against body effect} 120 190 0 0 0.2 0.2 {}
T {charge tail 40 nA (2x pstarve reference),
sets the x slope 40n/2/5f = 4 mV/ns} 850 85 0 0 0.2 0.2 {}
T {switch Mp, on while q is low, R_on
far below the tail impedance} 850 205 0 0 0.2 0.2 {}
T {keep-alive, takes up to 10 nA of the
charge tail only when tp nears vdd, for
a high input CM at ss_cold} 640 330 0 0 0.18 0.18 {}
T {keep-alive, takes up to 10 nA of the
discharge tail only when tn nears vss,
for a low input CM at ss_cold} 640 520 0 0 0.18 0.18 {}
T {input NMOS, 20 nA at vin = 0.34 V
at ss_cold} 120 700 0 0 0.2 0.2 {}
T {switch Mn, on while q is high} 850 700 0 0 0.2 0.2 {}
T {matched to Minp1} 1285 320 0 0 0.2 0.2 {}
T {matched to Minn1} 1285 590 0 0 0.2 0.2 {}
T {discharge tail 40 nA
(2x nstarve reference)} 850 815 0 0 0.2 0.2 {}

N 80 0 3080 0 {lab=vdd}
N 80 960 3080 960 {lab=vss}
C {iopin.sym} 80 0 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 80 960 0 1 {name=p9 lab=vss sim_pinnumber=9}

N 760 0 760 70 {lab=vdd}
N 760 100 760 70 {lab=vdd}
N 760 130 760 190 {lab=tailp}
C {lab_pin.sym} 760 160 0 1 {name=l116 lab=tailp}
N 760 250 760 300 {lab=tp}
N 620 100 720 100 {lab=pstarve}
N 680 220 720 220 {lab=q}
C {ipin.sym} 620 100 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 100 0 0 {name=Mtailp
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 740 220 0 0 {name=Mswp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 760 220 0 1 {name=l1 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 680 220 0 0 {name=l2 lab=q}

N 300 300 1220 300 {lab=tp}
N 300 300 300 340 {lab=tp}
N 300 370 300 340 {lab=tp}
N 540 300 540 340 {lab=tp}
N 540 370 540 340 {lab=tp}
N 980 300 980 340 {lab=tp}
N 980 370 980 340 {lab=tp}
N 1220 300 1220 340 {lab=tp}
N 1220 370 1220 340 {lab=tp}
C {lab_wire.sym} 420 300 0 0 {name=l3 lab=tp}

N 300 400 300 530 {lab=x1}
N 540 400 540 530 {lab=x1}
N 300 465 540 465 {lab=x1}
N 980 400 980 530 {lab=x2}
N 1220 400 1220 530 {lab=x2}
N 980 465 1220 465 {lab=x2}
C {lab_wire.sym} 440 465 0 0 {name=l4 lab=x1}
C {lab_wire.sym} 1100 465 0 0 {name=l5 lab=x2}

N 260 370 260 560 {lab=inp}
N 120 465 260 465 {lab=inp}
C {ipin.sym} 120 465 0 0 {name=p1 lab=inp sim_pinnumber=1}
N 1260 370 1260 560 {lab=inn}
N 1260 465 1360 465 {lab=inn}
C {ipin.sym} 1360 465 0 1 {name=p2 lab=inn sim_pinnumber=2}

C {sg13g2_pr/sg13_lv_pmos.sym} 280 370 0 0 {name=Minp1
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 520 370 0 0 {name=Malive1
w=0.25u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 460 370 500 370 {lab=pstarve}
C {lab_pin.sym} 460 370 0 0 {name=l6 lab=pstarve}
C {sg13g2_pr/sg13_lv_nmos.sym} 280 560 0 0 {name=Minn1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 300 560 0 1 {name=l7 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 520 560 0 0 {name=Malive3
w=0.25u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 540 560 0 1 {name=l8 lab=vss text_size_0=0.15}
N 460 560 500 560 {lab=nstarve}
C {lab_pin.sym} 460 560 0 0 {name=l9 lab=nstarve}

C {sg13g2_pr/sg13_lv_pmos.sym} 1000 370 0 1 {name=Malive2
w=0.25u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
N 1020 370 1060 370 {lab=pstarve}
C {lab_pin.sym} 1060 370 0 1 {name=l10 lab=pstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 370 0 1 {name=Minp2
w=4u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 560 0 1 {name=Malive4
w=0.25u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 980 560 0 0 {name=l11 lab=vss text_size_0=0.15}
N 1020 560 1060 560 {lab=nstarve}
C {lab_pin.sym} 1060 560 0 1 {name=l12 lab=nstarve}
C {sg13g2_pr/sg13_lv_nmos.sym} 1240 560 0 1 {name=Minn2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1220 560 0 0 {name=l13 lab=vss text_size_0=0.15}

N 300 630 1220 630 {lab=tn}
N 300 590 300 630 {lab=tn}
N 540 590 540 630 {lab=tn}
N 980 590 980 630 {lab=tn}
N 1220 590 1220 630 {lab=tn}
C {lab_wire.sym} 420 630 0 0 {name=l14 lab=tn}

N 760 630 760 680 {lab=tn}
N 760 740 760 800 {lab=tailn}
C {lab_pin.sym} 760 770 0 1 {name=l117 lab=tailn}
N 760 860 760 960 {lab=vss}
N 760 830 760 860 {lab=vss}
N 680 710 720 710 {lab=q}
N 620 830 720 830 {lab=nstarve}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 710 0 0 {name=Mswn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 760 710 0 1 {name=l15 lab=vss text_size_0=0.15}
C {lab_pin.sym} 680 710 0 0 {name=l16 lab=q}
C {sg13g2_pr/sg13_lv_nmos.sym} 740 830 0 0 {name=Mtailn
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {ipin.sym} 620 830 0 0 {name=p6 lab=nstarve sim_pinnumber=6}

T {starved to 40 nA} 1800 240 0 0 0.2 0.2 {}
T {long and weak, so y1 falls
with x1 near 0.61 V at ff_hot
(0.43 V tt) while the input
PMOS still have Vds. A minimum
device tripped at 0.78 V there} 1800 305 0 0 0.18 0.18 {}
T {minimum size,
small load on x1} 1800 540 0 0 0.2 0.2 {}
T {starved to 40 nA} 1800 670 0 0 0.2 0.2 {}
T {starved to 40 nA} 2140 240 0 0 0.2 0.2 {}
T {minimum size} 2140 370 0 0 0.2 0.2 {}
T {minimum size} 2140 540 0 0 0.2 0.2 {}
T {starved to 40 nA} 2140 670 0 0 0.2 0.2 {}
T {starved to 40 nA} 2500 240 0 0 0.2 0.2 {}
T {long and weak,
as Mi1p1} 2500 370 0 0 0.2 0.2 {}
T {minimum size,
small load on x2} 2500 540 0 0 0.2 0.2 {}
T {starved to 40 nA} 2500 670 0 0 0.2 0.2 {}
T {starved to 40 nA} 2840 240 0 0 0.2 0.2 {}
T {minimum size} 2840 370 0 0 0.2 0.2 {}
T {minimum size} 2840 540 0 0 0.2 0.2 {}
T {starved to 40 nA} 2840 670 0 0 0.2 0.2 {}

N 1720 0 1720 220 {lab=vdd}
N 1720 250 1720 220 {lab=vdd}
N 1720 280 1720 350 {lab=s1p1}
C {lab_pin.sym} 1720 315 0 1 {name=l118 lab=s1p1}
N 1720 410 1720 520 {lab=y1}
N 1720 580 1720 650 {lab=s1n1}
C {lab_pin.sym} 1720 615 0 1 {name=l119 lab=s1n1}
N 1720 710 1720 960 {lab=vss}
N 1720 680 1720 710 {lab=vss}
N 1620 250 1680 250 {lab=pstarve}
N 1620 680 1680 680 {lab=nstarve}
N 1680 380 1680 550 {lab=x1}
N 1600 465 1680 465 {lab=x1}
C {lab_pin.sym} 1600 465 0 0 {name=l17 lab=x1}
C {lab_pin.sym} 1620 250 0 0 {name=l18 lab=pstarve}
C {lab_pin.sym} 1620 680 0 0 {name=l19 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 250 0 0 {name=Ms1p1
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 380 0 0 {name=Mi1p1
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1720 380 0 1 {name=l20 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 550 0 0 {name=Mi1n1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1720 550 0 1 {name=l21 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 680 0 0 {name=Ms1n1
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 1720 465 2020 465 {lab=y1}
C {lab_wire.sym} 1940 465 0 0 {name=l22 lab=y1}

N 2060 0 2060 220 {lab=vdd}
N 2060 250 2060 220 {lab=vdd}
N 2060 280 2060 350 {lab=s2p1}
C {lab_pin.sym} 2060 315 0 1 {name=l120 lab=s2p1}
N 2060 410 2060 520 {lab=z1}
N 2060 580 2060 650 {lab=s2n1}
C {lab_pin.sym} 2060 615 0 1 {name=l121 lab=s2n1}
N 2060 710 2060 960 {lab=vss}
N 2060 680 2060 710 {lab=vss}
N 1960 250 2020 250 {lab=pstarve}
N 1960 680 2020 680 {lab=nstarve}
N 2020 380 2020 550 {lab=y1}
C {lab_pin.sym} 1960 250 0 0 {name=l23 lab=pstarve}
C {lab_pin.sym} 1960 680 0 0 {name=l24 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 250 0 0 {name=Ms2p1
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2040 380 0 0 {name=Mi2p1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2060 380 0 1 {name=l25 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 550 0 0 {name=Mi2n1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2060 550 0 1 {name=l26 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2040 680 0 0 {name=Ms2n1
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2060 465 2200 465 {lab=z1}
C {lab_pin.sym} 2200 465 0 1 {name=l27 lab=z1}

N 2420 0 2420 220 {lab=vdd}
N 2420 250 2420 220 {lab=vdd}
N 2420 280 2420 350 {lab=s1p2}
C {lab_pin.sym} 2420 315 0 1 {name=l122 lab=s1p2}
N 2420 410 2420 520 {lab=y2}
N 2420 580 2420 650 {lab=s1n2}
C {lab_pin.sym} 2420 615 0 1 {name=l123 lab=s1n2}
N 2420 710 2420 960 {lab=vss}
N 2420 680 2420 710 {lab=vss}
N 2320 250 2380 250 {lab=pstarve}
N 2320 680 2380 680 {lab=nstarve}
N 2380 380 2380 550 {lab=x2}
N 2300 465 2380 465 {lab=x2}
C {lab_pin.sym} 2300 465 0 0 {name=l28 lab=x2}
C {lab_pin.sym} 2320 250 0 0 {name=l29 lab=pstarve}
C {lab_pin.sym} 2320 680 0 0 {name=l30 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 250 0 0 {name=Ms1p2
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2400 380 0 0 {name=Mi1p2
w=0.15u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2420 380 0 1 {name=l31 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 550 0 0 {name=Mi1n2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2420 550 0 1 {name=l32 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2400 680 0 0 {name=Ms1n2
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2420 465 2720 465 {lab=y2}
C {lab_wire.sym} 2640 465 0 0 {name=l33 lab=y2}

N 2760 0 2760 220 {lab=vdd}
N 2760 250 2760 220 {lab=vdd}
N 2760 280 2760 350 {lab=s2p2}
C {lab_pin.sym} 2760 315 0 1 {name=l124 lab=s2p2}
N 2760 410 2760 520 {lab=z2}
N 2760 580 2760 650 {lab=s2n2}
C {lab_pin.sym} 2760 615 0 1 {name=l125 lab=s2n2}
N 2760 710 2760 960 {lab=vss}
N 2760 680 2760 710 {lab=vss}
N 2660 250 2720 250 {lab=pstarve}
N 2660 680 2720 680 {lab=nstarve}
N 2720 380 2720 550 {lab=y2}
C {lab_pin.sym} 2660 250 0 0 {name=l34 lab=pstarve}
C {lab_pin.sym} 2660 680 0 0 {name=l35 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 250 0 0 {name=Ms2p2
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 380 0 0 {name=Mi2p2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2760 380 0 1 {name=l36 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 550 0 0 {name=Mi2n2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2760 550 0 1 {name=l37 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 680 0 0 {name=Ms2n2
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2760 465 2880 465 {lab=z2}
C {lab_pin.sym} 2880 465 0 1 {name=l38 lab=z2}

C {ipin.sym} 200 1040 0 0 {name=p5 lab=cmc sim_pinnumber=5}
T {not connected, kept so that integ_core
and channel wire fiota unchanged} 230 1025 0 0 0.2 0.2 {}

T {C-element q = C(x1, x2) from y1 and y2, with a weak keeper} 160 1110 0 0 0.3 0.3 {}
T {pulsed output stage on outp, I_on x (x2 after one stage - x1 after two)} 1480 1110 0 0 0.3 0.3 {}

N 80 1200 3080 1200 {lab=vdd}
N 80 2160 3080 2160 {lab=vss}
C {lab_pin.sym} 80 1200 0 0 {name=l39 lab=vdd}
C {lab_pin.sym} 80 2160 0 0 {name=l40 lab=vss}

T {starved to 40 nA} 460 1285 0 0 0.2 0.2 {}
T {minimum size} 460 1430 0 0 0.2 0.2 {}
T {minimum size} 460 1570 0 0 0.2 0.2 {}
T {minimum size} 460 1770 0 0 0.2 0.2 {}
T {minimum size} 460 1910 0 0 0.2 0.2 {}
T {starved to 40 nA} 460 2045 0 0 0.2 0.2 {}
T {starved to 20 nA} 860 1440 0 0 0.2 0.2 {}
T {minimum size} 860 1570 0 0 0.2 0.2 {}
T {minimum size} 860 1740 0 0 0.2 0.2 {}
T {starved to 20 nA} 860 1870 0 0 0.2 0.2 {}
T {weak feedback, 2 nA
against the 40 nA stacks} 1220 1435 0 0 0.2 0.2 {}
T {minimum size} 1220 1570 0 0 0.2 0.2 {}
T {minimum size} 1220 1740 0 0 0.2 0.2 {}
T {weak feedback, 2 nA} 1220 1870 0 0 0.2 0.2 {}

N 380 1200 380 1270 {lab=vdd}
N 380 1300 380 1270 {lab=vdd}
N 380 1330 380 1410 {lab=cps}
C {lab_pin.sym} 380 1370 0 1 {name=l126 lab=cps}
N 380 1470 380 1550 {lab=cpm}
C {lab_pin.sym} 380 1510 0 1 {name=l127 lab=cpm}
N 380 1610 380 1750 {lab=q}
N 380 1810 380 1890 {lab=cnm}
C {lab_pin.sym} 380 1850 0 1 {name=l128 lab=cnm}
N 380 1950 380 2030 {lab=cns}
C {lab_pin.sym} 380 1990 0 1 {name=l129 lab=cns}
N 380 2090 380 2160 {lab=vss}
N 380 2060 380 2090 {lab=vss}
N 300 1300 340 1300 {lab=pstarve}
N 300 2060 340 2060 {lab=nstarve}
N 280 1440 340 1440 {lab=y1}
N 280 1920 340 1920 {lab=y1}
N 280 1440 280 1920 {lab=y1}
N 340 1580 340 1780 {lab=y2}
N 200 1500 280 1500 {lab=y1}
N 200 1665 340 1665 {lab=y2}
C {lab_pin.sym} 200 1500 0 0 {name=l41 lab=y1}
C {lab_pin.sym} 200 1665 0 0 {name=l42 lab=y2}
C {lab_pin.sym} 300 1300 0 0 {name=l43 lab=pstarve}
C {lab_pin.sym} 300 2060 0 0 {name=l44 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1300 0 0 {name=Mcps
w=1u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1440 0 0 {name=Mcp1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 1440 0 1 {name=l45 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_pmos.sym} 360 1580 0 0 {name=Mcp2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 380 1580 0 1 {name=l46 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1780 0 0 {name=Mcn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 1780 0 1 {name=l47 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 1920 0 0 {name=Mcn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 380 1920 0 1 {name=l48 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 360 2060 0 0 {name=Mcns
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 380 1665 740 1665 {lab=q}
C {lab_wire.sym} 690 1665 0 0 {name=l49 lab=q}

N 780 1200 780 1420 {lab=vdd}
N 780 1450 780 1420 {lab=vdd}
N 780 1480 780 1550 {lab=kps}
C {lab_pin.sym} 780 1515 0 1 {name=l130 lab=kps}
N 780 1610 780 1720 {lab=qb}
N 780 1780 780 1850 {lab=kns}
C {lab_pin.sym} 780 1815 0 1 {name=l131 lab=kns}
N 780 1910 780 2160 {lab=vss}
N 780 1880 780 1910 {lab=vss}
N 700 1450 740 1450 {lab=pstarve}
N 700 1880 740 1880 {lab=nstarve}
N 740 1580 740 1750 {lab=q}
C {lab_pin.sym} 700 1450 0 0 {name=l50 lab=pstarve}
C {lab_pin.sym} 700 1880 0 0 {name=l51 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1450 0 0 {name=Mkps
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 760 1580 0 0 {name=Mkip
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 780 1580 0 1 {name=l52 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1750 0 0 {name=Mkin
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 780 1750 0 1 {name=l53 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 760 1880 0 0 {name=Mkns
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 780 1665 1060 1665 {lab=qb}
C {lab_wire.sym} 960 1665 0 0 {name=l54 lab=qb}

N 1100 1200 1100 1420 {lab=vdd}
N 1100 1450 1100 1420 {lab=vdd}
N 1100 1480 1100 1550 {lab=fps}
C {lab_pin.sym} 1100 1515 0 1 {name=l132 lab=fps}
N 1100 1610 1100 1720 {lab=q}
N 1100 1780 1100 1850 {lab=fns}
C {lab_pin.sym} 1100 1815 0 1 {name=l133 lab=fns}
N 1100 1910 1100 2160 {lab=vss}
N 1100 1880 1100 1910 {lab=vss}
N 1020 1450 1060 1450 {lab=pstarve}
N 1020 1880 1060 1880 {lab=nstarve}
N 1060 1580 1060 1750 {lab=qb}
C {lab_pin.sym} 1020 1450 0 0 {name=l55 lab=pstarve}
C {lab_pin.sym} 1020 1880 0 0 {name=l56 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1450 0 0 {name=Mfps
w=0.15u
l=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1080 1580 0 0 {name=Mfp
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1100 1580 0 1 {name=l57 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1750 0 0 {name=Mfn
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1100 1750 0 1 {name=l58 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1080 1880 0 0 {name=Mfns
w=0.15u
l=15u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 1100 1680 1200 1680 {lab=q}
N 1200 1680 1200 1350 {lab=q}
N 1200 1350 620 1350 {lab=q}
N 620 1350 620 1665 {lab=q}

T {I_on source, 13 x 20 nA = 260 nA, 29% above
I_in,max x (1 + CL/Cint) = 100n x 2.01 = 201 nA} 1840 1285 0 0 0.2 0.2 {}
T {switch, R_on below
100 kOhm at ss_cold} 1840 1425 0 0 0.2 0.2 {}
T {switch, R_on below
100 kOhm at ss_cold} 1840 1565 0 0 0.2 0.2 {}
T {minimum switch} 1840 1770 0 0 0.2 0.2 {}
T {minimum switch} 1840 1910 0 0 0.2 0.2 {}
T {I_on sink, 13 x nstarve
reference} 1840 2045 0 0 0.2 0.2 {}
T {CL 4.06 pF at 1.5 fF/um2, slew
I_on/CL = 64 mV/us, I_on x 100 ns / CL
= 6.4 mV} 2030 1860 0 0 0.2 0.2 {}
T {Riso 200 kOhm, zero 1/(2 pi Riso CL)
= 196 kHz near the follower crossover} 2090 1695 0 0 0.2 0.2 {}

N 1760 1200 1760 1270 {lab=vdd}
N 1760 1300 1760 1270 {lab=vdd}
N 1760 1330 1760 1410 {lab=onp1}
C {lab_pin.sym} 1760 1370 0 1 {name=l134 lab=onp1}
N 1760 1470 1760 1550 {lab=srcp1}
C {lab_pin.sym} 1760 1510 0 1 {name=l135 lab=srcp1}
N 1760 1610 1760 1750 {lab=clp}
N 1760 1810 1760 1890 {lab=snkp1}
C {lab_pin.sym} 1760 1850 0 1 {name=l136 lab=snkp1}
N 1760 1950 1760 2030 {lab=onn1}
C {lab_pin.sym} 1760 1990 0 1 {name=l137 lab=onn1}
N 1760 2090 1760 2160 {lab=vss}
N 1760 2060 1760 2090 {lab=vss}
N 1680 1300 1720 1300 {lab=pstarve}
N 1680 2060 1720 2060 {lab=nstarve}
N 1660 1440 1720 1440 {lab=z1}
N 1660 1920 1720 1920 {lab=z1}
N 1660 1440 1660 1920 {lab=z1}
N 1720 1580 1720 1780 {lab=y2}
N 1580 1500 1660 1500 {lab=z1}
N 1580 1665 1720 1665 {lab=y2}
C {lab_pin.sym} 1580 1500 0 0 {name=l59 lab=z1}
C {lab_pin.sym} 1580 1665 0 0 {name=l60 lab=y2}
C {lab_pin.sym} 1680 1300 0 0 {name=l61 lab=pstarve}
C {lab_pin.sym} 1680 2060 0 0 {name=l62 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1300 0 0 {name=Monp1
w=6.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1440 0 0 {name=Msrcp1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1760 1440 0 1 {name=l63 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_pmos.sym} 1740 1580 0 0 {name=Msrcp2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1760 1580 0 1 {name=l64 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1780 0 0 {name=Msnkp2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1760 1780 0 1 {name=l65 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 1920 0 0 {name=Msnkp1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1760 1920 0 1 {name=l66 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1740 2060 0 0 {name=Monn1
w=6.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 1760 1665 2130 1665 {lab=clp}
N 2000 1665 2000 1770 {lab=clp}
N 2000 1830 2000 2160 {lab=vss}
N 2190 1665 2280 1665 {lab=outp}
C {lab_wire.sym} 1900 1665 0 0 {name=l67 lab=clp}
C {sg13g2_pr/cap_cmim.sym} 2000 1800 0 0 {name=CLp text_size_5=0
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 2160 1665 3 0 {name=Risop
w=0.5u
l=62u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=201k}
C {opin.sym} 2280 1665 0 0 {name=p3 lab=outp sim_pinnumber=3}

T {pulsed output stage on outn, I_on x (x1 after one stage - x2 after two)} 2480 1110 0 0 0.3 0.3 {}
T {I_on source, 13 x pstarve
reference} 2840 1285 0 0 0.2 0.2 {}
T {switch, as Msrcp1} 2840 1425 0 0 0.2 0.2 {}
T {switch, as Msrcp2} 2840 1565 0 0 0.2 0.2 {}
T {minimum switch} 2840 1770 0 0 0.2 0.2 {}
T {minimum switch} 2840 1910 0 0 0.2 0.2 {}
T {I_on sink, 13 x nstarve
reference} 2840 2045 0 0 0.2 0.2 {}
T {matched to CLp} 3030 1860 0 0 0.2 0.2 {}
T {matched to Risop} 3090 1695 0 0 0.2 0.2 {}

N 2760 1200 2760 1270 {lab=vdd}
N 2760 1300 2760 1270 {lab=vdd}
N 2760 1330 2760 1410 {lab=onp2}
C {lab_pin.sym} 2760 1370 0 1 {name=l138 lab=onp2}
N 2760 1470 2760 1550 {lab=srcn1}
C {lab_pin.sym} 2760 1510 0 1 {name=l139 lab=srcn1}
N 2760 1610 2760 1750 {lab=cln}
N 2760 1810 2760 1890 {lab=snkn1}
C {lab_pin.sym} 2760 1850 0 1 {name=l140 lab=snkn1}
N 2760 1950 2760 2030 {lab=onn2}
C {lab_pin.sym} 2760 1990 0 1 {name=l141 lab=onn2}
N 2760 2090 2760 2160 {lab=vss}
N 2760 2060 2760 2090 {lab=vss}
N 2680 1300 2720 1300 {lab=pstarve}
N 2680 2060 2720 2060 {lab=nstarve}
N 2660 1440 2720 1440 {lab=z2}
N 2660 1920 2720 1920 {lab=z2}
N 2660 1440 2660 1920 {lab=z2}
N 2720 1580 2720 1780 {lab=y1}
N 2580 1500 2660 1500 {lab=z2}
N 2580 1665 2720 1665 {lab=y1}
C {lab_pin.sym} 2580 1500 0 0 {name=l68 lab=z2}
C {lab_pin.sym} 2580 1665 0 0 {name=l69 lab=y1}
C {lab_pin.sym} 2680 1300 0 0 {name=l70 lab=pstarve}
C {lab_pin.sym} 2680 2060 0 0 {name=l71 lab=nstarve}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1300 0 0 {name=Monp2
w=6.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1440 0 0 {name=Msrcn1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2760 1440 0 1 {name=l72 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_pmos.sym} 2740 1580 0 0 {name=Msrcn2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2760 1580 0 1 {name=l73 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1780 0 0 {name=Msnkn2
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2760 1780 0 1 {name=l74 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 1920 0 0 {name=Msnkn1
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2760 1920 0 1 {name=l75 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 2740 2060 0 0 {name=Monn2
w=6.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2760 1665 3130 1665 {lab=cln}
N 3000 1665 3000 1770 {lab=cln}
N 3000 1830 3000 2160 {lab=vss}
N 3190 1665 3280 1665 {lab=outn}
C {lab_wire.sym} 2900 1665 0 0 {name=l76 lab=cln}
C {sg13g2_pr/cap_cmim.sym} 3000 1800 0 0 {name=CLn text_size_5=0
model=cap_cmim
w=52u
l=52u
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 3160 1665 3 0 {name=Rison
w=0.5u
l=62u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=201k}
C {opin.sym} 3280 1665 0 0 {name=p4 lab=outn sim_pinnumber=4}

T {wire loads} 160 2330 0 0 0.3 0.3 {}

N 200 2560 3080 2560 {lab=vss}
N 80 2740 3080 2740 {lab=vss}
N 3080 2560 3080 2740 {lab=vss}
C {lab_pin.sym} 80 2740 0 0 {name=l77 lab=vss}

C {capa.sym} 200 2470 0 0 {name=Ctailp
value=1f
m=1}
C {lab_pin.sym} 200 2440 0 0 {name=l78 lab=tailp}
N 200 2500 200 2560 {lab=vss}
C {capa.sym} 350 2470 0 0 {name=Ctp
value=1f
m=1}
C {lab_pin.sym} 350 2440 0 0 {name=l79 lab=tp}
N 350 2500 350 2560 {lab=vss}
C {capa.sym} 500 2470 0 0 {name=Ctailn
value=1f
m=1}
C {lab_pin.sym} 500 2440 0 0 {name=l80 lab=tailn}
N 500 2500 500 2560 {lab=vss}
C {capa.sym} 650 2470 0 0 {name=Ctn
value=1f
m=1}
C {lab_pin.sym} 650 2440 0 0 {name=l81 lab=tn}
N 650 2500 650 2560 {lab=vss}
C {capa.sym} 800 2470 0 0 {name=Cx1
value=1f
m=1}
C {lab_pin.sym} 800 2440 0 0 {name=l82 lab=x1}
N 800 2500 800 2560 {lab=vss}
C {capa.sym} 950 2470 0 0 {name=Cx2
value=1f
m=1}
C {lab_pin.sym} 950 2440 0 0 {name=l83 lab=x2}
N 950 2500 950 2560 {lab=vss}
C {capa.sym} 1100 2470 0 0 {name=Cs1p1
value=0.5f
m=1}
C {lab_pin.sym} 1100 2440 0 0 {name=l84 lab=s1p1}
N 1100 2500 1100 2560 {lab=vss}
C {capa.sym} 1250 2470 0 0 {name=Cs1n1
value=0.5f
m=1}
C {lab_pin.sym} 1250 2440 0 0 {name=l85 lab=s1n1}
N 1250 2500 1250 2560 {lab=vss}
C {capa.sym} 1400 2470 0 0 {name=Cs1p2
value=0.5f
m=1}
C {lab_pin.sym} 1400 2440 0 0 {name=l86 lab=s1p2}
N 1400 2500 1400 2560 {lab=vss}
C {capa.sym} 1550 2470 0 0 {name=Cs1n2
value=0.5f
m=1}
C {lab_pin.sym} 1550 2440 0 0 {name=l87 lab=s1n2}
N 1550 2500 1550 2560 {lab=vss}
C {capa.sym} 1700 2470 0 0 {name=Cy1
value=2f
m=1}
C {lab_pin.sym} 1700 2440 0 0 {name=l88 lab=y1}
N 1700 2500 1700 2560 {lab=vss}
C {capa.sym} 1850 2470 0 0 {name=Cy2
value=2f
m=1}
C {lab_pin.sym} 1850 2440 0 0 {name=l89 lab=y2}
N 1850 2500 1850 2560 {lab=vss}
C {capa.sym} 2000 2470 0 0 {name=Cs2p1
value=0.5f
m=1}
C {lab_pin.sym} 2000 2440 0 0 {name=l90 lab=s2p1}
N 2000 2500 2000 2560 {lab=vss}
C {capa.sym} 2150 2470 0 0 {name=Cs2n1
value=0.5f
m=1}
C {lab_pin.sym} 2150 2440 0 0 {name=l91 lab=s2n1}
N 2150 2500 2150 2560 {lab=vss}
C {capa.sym} 2300 2470 0 0 {name=Cs2p2
value=0.5f
m=1}
C {lab_pin.sym} 2300 2440 0 0 {name=l92 lab=s2p2}
N 2300 2500 2300 2560 {lab=vss}
C {capa.sym} 2450 2470 0 0 {name=Cs2n2
value=0.5f
m=1}
C {lab_pin.sym} 2450 2440 0 0 {name=l93 lab=s2n2}
N 2450 2500 2450 2560 {lab=vss}
C {capa.sym} 2600 2470 0 0 {name=Cz1
value=2f
m=1}
C {lab_pin.sym} 2600 2440 0 0 {name=l94 lab=z1}
N 2600 2500 2600 2560 {lab=vss}
C {capa.sym} 2750 2470 0 0 {name=Cz2
value=2f
m=1}
C {lab_pin.sym} 2750 2440 0 0 {name=l95 lab=z2}
N 2750 2500 2750 2560 {lab=vss}
C {capa.sym} 2900 2470 0 0 {name=Ccps
value=0.5f
m=1}
C {lab_pin.sym} 2900 2440 0 0 {name=l96 lab=cps}
N 2900 2500 2900 2560 {lab=vss}

C {capa.sym} 200 2650 0 0 {name=Ccpm
value=0.5f
m=1}
C {lab_pin.sym} 200 2620 0 0 {name=l97 lab=cpm}
N 200 2680 200 2740 {lab=vss}
C {capa.sym} 350 2650 0 0 {name=Ccnm
value=0.5f
m=1}
C {lab_pin.sym} 350 2620 0 0 {name=l98 lab=cnm}
N 350 2680 350 2740 {lab=vss}
C {capa.sym} 500 2650 0 0 {name=Ccns
value=0.5f
m=1}
C {lab_pin.sym} 500 2620 0 0 {name=l99 lab=cns}
N 500 2680 500 2740 {lab=vss}
C {capa.sym} 650 2650 0 0 {name=Cq
value=2f
m=1}
C {lab_pin.sym} 650 2620 0 0 {name=l100 lab=q}
N 650 2680 650 2740 {lab=vss}
C {capa.sym} 800 2650 0 0 {name=Ckps
value=0.5f
m=1}
C {lab_pin.sym} 800 2620 0 0 {name=l101 lab=kps}
N 800 2680 800 2740 {lab=vss}
C {capa.sym} 950 2650 0 0 {name=Ckns
value=0.5f
m=1}
C {lab_pin.sym} 950 2620 0 0 {name=l102 lab=kns}
N 950 2680 950 2740 {lab=vss}
C {capa.sym} 1100 2650 0 0 {name=Cqb
value=1f
m=1}
C {lab_pin.sym} 1100 2620 0 0 {name=l103 lab=qb}
N 1100 2680 1100 2740 {lab=vss}
C {capa.sym} 1250 2650 0 0 {name=Cfps
value=0.5f
m=1}
C {lab_pin.sym} 1250 2620 0 0 {name=l104 lab=fps}
N 1250 2680 1250 2740 {lab=vss}
C {capa.sym} 1400 2650 0 0 {name=Cfns
value=0.5f
m=1}
C {lab_pin.sym} 1400 2620 0 0 {name=l105 lab=fns}
N 1400 2680 1400 2740 {lab=vss}
C {capa.sym} 1550 2650 0 0 {name=Conp1
value=1f
m=1}
C {lab_pin.sym} 1550 2620 0 0 {name=l106 lab=onp1}
N 1550 2680 1550 2740 {lab=vss}
C {capa.sym} 1700 2650 0 0 {name=Csrcp1
value=0.5f
m=1}
C {lab_pin.sym} 1700 2620 0 0 {name=l107 lab=srcp1}
N 1700 2680 1700 2740 {lab=vss}
C {capa.sym} 1850 2650 0 0 {name=Csnkp1
value=0.5f
m=1}
C {lab_pin.sym} 1850 2620 0 0 {name=l108 lab=snkp1}
N 1850 2680 1850 2740 {lab=vss}
C {capa.sym} 2000 2650 0 0 {name=Connx1
value=1f
m=1}
C {lab_pin.sym} 2000 2620 0 0 {name=l109 lab=onn1}
N 2000 2680 2000 2740 {lab=vss}
C {capa.sym} 2150 2650 0 0 {name=Conp2
value=1f
m=1}
C {lab_pin.sym} 2150 2620 0 0 {name=l110 lab=onp2}
N 2150 2680 2150 2740 {lab=vss}
C {capa.sym} 2300 2650 0 0 {name=Csrcn1
value=0.5f
m=1}
C {lab_pin.sym} 2300 2620 0 0 {name=l111 lab=srcn1}
N 2300 2680 2300 2740 {lab=vss}
C {capa.sym} 2450 2650 0 0 {name=Csnkn1
value=0.5f
m=1}
C {lab_pin.sym} 2450 2620 0 0 {name=l112 lab=snkn1}
N 2450 2680 2450 2740 {lab=vss}
C {capa.sym} 2600 2650 0 0 {name=Connx2
value=1f
m=1}
C {lab_pin.sym} 2600 2620 0 0 {name=l113 lab=onn2}
N 2600 2680 2600 2740 {lab=vss}
C {capa.sym} 2750 2650 0 0 {name=Cclp
value=5f
m=1}
C {lab_pin.sym} 2750 2620 0 0 {name=l114 lab=clp}
N 2750 2680 2750 2740 {lab=vss}
C {capa.sym} 2900 2650 0 0 {name=Ccln
value=5f
m=1}
C {lab_pin.sym} 2900 2620 0 0 {name=l115 lab=cln}
N 2900 2680 2900 2740 {lab=vss}
