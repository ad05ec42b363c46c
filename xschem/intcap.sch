v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -560 2700 -560 2700 900 0 900 0 -560 {}
T {intcap: integrating capacitors, T-switch resets, reset and bypass drivers, middle-node level} 40 -540 0 0 0.4 0.4 {}

T {Shorting sump to sumn and outp to outn clears the differential state and leaves
the summing-node common mode at (col + vref)/2, so the column load through Rin
does not step at the phase start. While the reset is off, the hold gates tie
each middle node to vcm.} 100 -490 0 0 0.2 0.2 {}
T {well on the middle node
removes body effect} 270 -350 0 0 0.2 0.2 {}
T {w for two series gates
below 75 kOhm at ss_cold,
worst near 0.39 V} 770 -290 0 0 0.2 0.2 {}
T {middle-node hold,
only leakage to carry} 860 -60 0 0 0.2 0.2 {}
T {4.0 pF: 51.6 um square
at 1.5 fF/um2} 1090 -470 0 0 0.2 0.2 {}
T {4.0 pF: 51.6 um square
at 1.5 fF/um2} 1090 30 0 0 0.2 0.2 {}
T {well on the middle node
removes body effect} 1320 -270 0 0 0.2 0.2 {}
T {w for two series gates
below 75 kOhm at ss_cold,
worst near 0.39 V} 1820 -210 0 0 0.2 0.2 {}
T {middle-node hold,
only leakage to carry} 1920 40 0 0 0.2 0.2 {}

T {minimum inverter, rst above
vdd keeps the pmos off} 285 440 0 0 0.2 0.2 {}
T {drives 8 switch gates
of 30 um, edges of a few ns} 485 440 0 0 0.2 0.2 {}
T {minimum inverter, byp above
vdd keeps the pmos off} 885 440 0 0 0.2 0.2 {}
T {four small bypass
gates in rarray} 1185 440 0 0 0.2 0.2 {}
T {equal long diodes, each well on its
source, so vcm sits at vdd/2} 1620 440 0 0 0.2 0.2 {}
T {l=40u for 3 nA at tt (0.2 nA
at ss_cold, 12.8 nA at ff_hot)} 1620 500 0 0 0.2 0.2 {}
T {one operating point at any vdd,
so no start-up circuit} 1620 650 0 0 0.2 0.2 {}
T {not used inside the cell,
kept in the port list} 1290 705 0 0 0.2 0.2 {}
T {wire loads, with bypb and bypon
running to rarray across the core} 1900 650 0 0 0.2 0.2 {}

N 60 -400 1250 -400 {lab=sump}
N 60 100 1250 100 {lab=sumn}

N 540 -400 540 -320 {lab=sump}
N 420 -320 660 -320 {lab=sump}
N 420 -320 420 -280 {lab=sump}
N 660 -320 660 -280 {lab=sump}
N 420 -250 420 -220 {lab=mids}
N 420 -220 420 -180 {lab=mids}
N 660 -220 660 -180 {lab=mids}
N 420 -180 660 -180 {lab=mids}
N 540 -180 540 -120 {lab=mids}
N 420 -120 660 -120 {lab=mids}
N 420 -120 420 -80 {lab=mids}
N 420 -50 420 -80 {lab=mids}
N 660 -120 660 -80 {lab=mids}
N 420 -20 420 20 {lab=sumn}
N 660 -20 660 20 {lab=sumn}
N 420 20 660 20 {lab=sumn}
N 540 20 540 100 {lab=sumn}
N 340 -250 380 -250 {lab=rstb}
N 580 -250 620 -250 {lab=rston}
N 340 -50 380 -50 {lab=rstb}
N 580 -50 620 -50 {lab=rston}

N 660 -180 820 -180 {lab=mids}
N 820 -180 1060 -180 {lab=mids}
N 820 -120 820 -100 {lab=vcm}
N 1060 -120 1060 -100 {lab=vcm}
N 820 -100 1060 -100 {lab=vcm}
N 820 -150 828 -150 {lab=vdd}
N 828 -150 828 -110 {lab=vdd}
N 740 -150 780 -150 {lab=rston}
N 980 -150 1020 -150 {lab=rstb}

N 1250 -340 1250 -300 {lab=outp}
N 1250 -300 2300 -300 {lab=outp}
N 1250 160 1250 200 {lab=outn}
N 1250 200 2300 200 {lab=outn}

N 1590 -300 1590 -220 {lab=outp}
N 1470 -220 1710 -220 {lab=outp}
N 1470 -220 1470 -180 {lab=outp}
N 1710 -220 1710 -180 {lab=outp}
N 1470 -150 1470 -120 {lab=mido}
N 1470 -120 1470 -80 {lab=mido}
N 1710 -120 1710 -80 {lab=mido}
N 1470 -80 1710 -80 {lab=mido}
N 1590 -80 1590 -20 {lab=mido}
N 1470 -20 1710 -20 {lab=mido}
N 1470 -20 1470 20 {lab=mido}
N 1470 50 1470 20 {lab=mido}
N 1710 -20 1710 20 {lab=mido}
N 1470 80 1470 120 {lab=outn}
N 1710 80 1710 120 {lab=outn}
N 1470 120 1710 120 {lab=outn}
N 1590 120 1590 200 {lab=outn}
N 1390 -150 1430 -150 {lab=rstb}
N 1630 -150 1670 -150 {lab=rston}
N 1390 50 1430 50 {lab=rstb}
N 1630 50 1670 50 {lab=rston}

N 1710 -80 1870 -80 {lab=mido}
N 1870 -80 2110 -80 {lab=mido}
N 1870 -20 1870 0 {lab=vcm}
N 2110 -20 2110 0 {lab=vcm}
N 1870 0 2110 0 {lab=vcm}
N 1870 -50 1878 -50 {lab=vdd}
N 1878 -50 1878 -10 {lab=vdd}
N 1790 -50 1830 -50 {lab=rston}
N 2030 -50 2070 -50 {lab=rstb}

N 60 400 1520 400 {lab=vdd}
N 60 840 2380 840 {lab=vss}

N 60 620 230 620 {lab=rst}
N 230 560 230 680 {lab=rst}
N 270 400 270 530 {lab=vdd}
N 270 560 270 530 {lab=vdd}
N 270 590 270 650 {lab=rstb}
N 270 620 430 620 {lab=rstb}
N 270 680 270 710 {lab=vss}
N 270 710 270 840 {lab=vss}
N 430 560 430 680 {lab=rstb}
N 470 400 470 530 {lab=vdd}
N 470 560 470 530 {lab=vdd}
N 470 590 470 650 {lab=rston}
N 470 620 560 620 {lab=rston}
N 470 680 470 710 {lab=vss}
N 470 710 470 840 {lab=vss}

N 700 620 830 620 {lab=byp}
N 830 560 830 680 {lab=byp}
N 870 400 870 530 {lab=vdd}
N 870 560 870 530 {lab=vdd}
N 870 590 870 650 {lab=bypb}
N 870 620 1130 620 {lab=bypb}
N 870 680 870 710 {lab=vss}
N 870 710 870 840 {lab=vss}
N 950 620 950 760 {lab=bypb}
N 950 760 1000 760 {lab=bypb}
N 1130 560 1130 680 {lab=bypb}
N 1170 400 1170 530 {lab=vdd}
N 1170 560 1170 530 {lab=vdd}
N 1170 590 1170 650 {lab=bypon}
N 1170 620 1260 620 {lab=bypon}
N 1170 680 1170 710 {lab=vss}
N 1170 710 1170 840 {lab=vss}

N 1520 400 1520 430 {lab=vdd}
N 1520 460 1520 430 {lab=vdd}
N 1520 490 1520 520 {lab=vcm}
N 1480 460 1480 520 {lab=vcm}
N 1480 520 1520 520 {lab=vcm}
N 1520 520 1520 610 {lab=vcm}
N 1520 610 1520 730 {lab=vcm}
N 1520 610 1560 610 {lab=vcm}
N 1520 760 1520 730 {lab=vcm}
N 1520 790 1520 800 {lab=vss}
N 1520 800 1520 840 {lab=vss}
N 1480 760 1480 800 {lab=vss}
N 1480 800 1520 800 {lab=vss}

C {iopin.sym} 60 -400 0 1 {name=p1 lab=sump sim_pinnumber=1}
C {iopin.sym} 60 100 0 1 {name=p2 lab=sumn sim_pinnumber=2}
C {iopin.sym} 2300 -300 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} 2300 200 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {ipin.sym} 60 620 0 0 {name=p5 lab=rst sim_pinnumber=5}
C {ipin.sym} 700 620 0 0 {name=p6 lab=byp sim_pinnumber=6}
C {opin.sym} 1260 620 0 0 {name=p7 lab=bypon sim_pinnumber=7}
C {opin.sym} 1000 760 0 0 {name=p8 lab=bypb sim_pinnumber=8}
C {ipin.sym} 1420 690 0 0 {name=p9 lab=nstarve sim_pinnumber=9}
C {ipin.sym} 1420 660 0 0 {name=p10 lab=pstarve sim_pinnumber=10}
C {iopin.sym} 60 400 0 1 {name=p11 lab=vdd sim_pinnumber=11}
C {iopin.sym} 60 840 0 1 {name=p12 lab=vss sim_pinnumber=12}

C {sg13g2_pr/cap_cmim.sym} 1250 -370 0 0 {name=Cintp text_size_5=0
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1250 130 0 0 {name=Cintn text_size_5=0
model=cap_cmim
w=51.6u
l=51.6u
m=1
spiceprefix=X}

C {sg13g2_pr/sg13_lv_pmos.sym} 250 560 0 0 {name=Mdrv1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 250 680 0 0 {name=Mdrv1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 450 560 0 0 {name=Mdrv2p
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 450 680 0 0 {name=Mdrv2n
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 370 620 0 0 {name=l1 lab=rstb}
C {lab_pin.sym} 560 620 0 1 {name=l2 lab=rston}

C {sg13g2_pr/sg13_lv_pmos.sym} 850 560 0 0 {name=Mbyp1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 850 680 0 0 {name=Mbyp1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1150 560 0 0 {name=Mbyp2p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1150 680 0 0 {name=Mbyp2n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

C {sg13g2_pr/sg13_lv_nmos.sym} 640 -250 0 0 {name=Msws1n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 -250 0 1 {name=l3 lab=vss text_size_0=0.15}
C {lab_pin.sym} 580 -250 0 0 {name=l4 lab=rston}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -250 2 1 {name=Msws1p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 -250 0 0 {name=l5 lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 640 -50 0 0 {name=Msws2n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 660 -50 0 1 {name=l6 lab=vss text_size_0=0.15}
C {lab_pin.sym} 580 -50 0 0 {name=l7 lab=rston}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -50 2 1 {name=Msws2p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 340 -50 0 0 {name=l8 lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1040 -150 0 0 {name=Mholdsn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1060 -150 0 1 {name=l9 lab=vss text_size_0=0.15}
C {lab_pin.sym} 980 -150 0 0 {name=l10 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 800 -150 2 1 {name=Mholdsp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 828 -110 0 1 {name=l11 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 740 -150 0 0 {name=l12 lab=rston}
C {lab_wire.sym} 960 -100 0 0 {name=l13 lab=vcm}
C {lab_wire.sym} 760 -180 0 0 {name=l39 lab=mids}

C {sg13g2_pr/sg13_lv_nmos.sym} 1690 -150 0 0 {name=Mswo1n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1710 -150 0 1 {name=l14 lab=vss text_size_0=0.15}
C {lab_pin.sym} 1630 -150 0 0 {name=l15 lab=rston}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 -150 2 1 {name=Mswo1p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1390 -150 0 0 {name=l16 lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 1690 50 0 0 {name=Mswo2n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1710 50 0 1 {name=l17 lab=vss text_size_0=0.15}
C {lab_pin.sym} 1630 50 0 0 {name=l18 lab=rston}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 50 2 1 {name=Mswo2p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1390 50 0 0 {name=l19 lab=rstb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2090 -50 0 0 {name=Mholdon
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2110 -50 0 1 {name=l20 lab=vss text_size_0=0.15}
C {lab_pin.sym} 2030 -50 0 0 {name=l21 lab=rstb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1850 -50 2 1 {name=Mholdop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1878 -10 0 1 {name=l22 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 1790 -50 0 0 {name=l23 lab=rston}
C {lab_wire.sym} 2010 0 0 0 {name=l24 lab=vcm}
C {lab_wire.sym} 1810 -80 0 0 {name=l40 lab=mido}

C {sg13g2_pr/sg13_lv_pmos.sym} 1500 460 0 0 {name=Mvcmupper
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 760 0 0 {name=Mvcmlower
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1560 610 0 1 {name=l27 lab=vcm}

C {capa.sym} 1720 760 0 0 {name=Crstb
value=2f
m=1}
C {capa.sym} 1830 760 0 0 {name=Crston
value=2f
m=1}
C {capa.sym} 1940 760 0 0 {name=Cbypb
value=10f
m=1}
C {capa.sym} 2050 760 0 0 {name=Cbypon
value=10f
m=1}
C {capa.sym} 2160 760 0 0 {name=Cmids
value=2f
m=1}
C {capa.sym} 2270 760 0 0 {name=Cmido
value=2f
m=1}
C {capa.sym} 2380 760 0 0 {name=Cvcm
value=2f
m=1}
C {lab_pin.sym} 1720 730 0 0 {name=l30 lab=rstb}
C {lab_pin.sym} 1830 730 0 0 {name=l31 lab=rston}
C {lab_pin.sym} 1940 730 0 0 {name=l32 lab=bypb}
C {lab_pin.sym} 2050 730 0 0 {name=l33 lab=bypon}
C {lab_pin.sym} 2160 730 0 0 {name=l34 lab=mids}
C {lab_pin.sym} 2270 730 0 0 {name=l35 lab=mido}
C {lab_pin.sym} 2380 730 0 0 {name=l36 lab=vcm}
N 1720 790 1720 840 {lab=vss}
N 1830 790 1830 840 {lab=vss}
N 1940 790 1940 840 {lab=vss}
N 2050 790 2050 840 {lab=vss}
N 2160 790 2160 840 {lab=vss}
N 2270 790 2270 840 {lab=vss}
N 2380 790 2380 840 {lab=vss}
