v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -1000 2240 -1000 2240 980 0 980 0 -1000 {}
T {dac: one-bit cascoded current-steering DAC, I_D = 12.5 nA a side} 40 -990 0 0 0.4 0.4 {}
T {PMOS reference on vddh,
self-cascoded diode sunk by irefp} 40 -960 0 0 0.3 0.3 {}
T {PMOS unit and steering} 560 -960 0 0 0.3 0.3 {}
T {level shifter to vddh} 820 -960 0 0 0.3 0.3 {}
T {NMOS reference on irefn} 40 940 0 0 0.3 0.3 {}
T {NMOS unit and steering} 560 940 0 0 0.3 0.3 {}
T {NMOS switch drivers on vdd} 820 60 0 0 0.3 0.3 {}
T {wire-load estimates} 1660 300 0 0 0.3 0.3 {}
T {common-mode sinks} 1160 -470 0 0 0.3 0.3 {}
T {A steady 4.1 nA (tt) from each summing node
sets both about 50 mV (I Rin) below (vinp + vinn)/2.
At ss_cold fiota's PMOS inputs run out of tail
headroom above a 0.55 V input CM, so the
reset-level phase is moved down. Kept small: the
shift builds up with Rin Cint after the bypass
opens and moves the column through the window.
Two reference copies on 7 Ru; cascode
at the unit's current density} 1160 -440 0 0 0.2 0.2 {}
T {Ru for the reference and 4 Ru/5 for the unit,
0.1 V of degeneration: vddh leaves room for it
with the summing node at 0.64 V} 240 -880 0 0 0.2 0.2 {}
T {Ru/2 units (1 MOhm), five for the reference and four for
the unit, so both drop Ru I_b/10. Only 0.05 V:
nr must stay near 0.24 V for the cascode at a
0.34 V summing node at ss_cold} 560 830 0 0 0.2 0.2 {}
T {bottom of the composite,
L 24u in all, 2.5 nA a copy:
half the first resizing's area
settles twice as fast} 260 -420 0 0 0.2 0.2 {}
T {top 5x weaker than
the bottom} 260 -320 0 0 0.2 0.2 {}
T {5 copies against the
reference's 4, 12.5 nA} 560 -420 0 0 0.2 0.2 {}
T {small switches, fully
on with the gate at 0} 660 -170 0 0 0.2 0.2 {}
T {upper diode of four cascode
copies: it drops the cascode's
Vgs, so nu sits at nr and the
mirror sees equal Vds} 260 250 0 0 0.2 0.2 {}
T {reference 10 nA, 2.5 nA a copy
at gm/Id 27, 1 um wide against the
width spread; 56 um long keeps it
settled within 0.1% by 125 us} 260 390 0 0 0.2 0.2 {}
T {cascodes at low current
density: they shield the unit
at ff_hot and still pass it at
0.34 V at ss_cold} 560 250 0 0 0.2 0.2 {}
T {5 copies against the
reference's 4, 12.5 nA} 560 390 0 0 0.2 0.2 {}
T {small switches, gate at vdd
leaves 0.17 V of Vgs at a
0.64 V summing node} 660 110 0 0 0.2 0.2 {}
T {weak cross-coupled
pull-ups} 1040 -330 0 0 0.2 0.2 {}
T {pull-downs with vdd on the
gate overpower the long
pull-ups at ss_cold} 1040 -200 0 0 0.2 0.2 {}
T {minimum inverters, the
switch gates are a few fF} 1080 170 0 0 0.2 0.2 {}

N 60 -900 1100 -900 {lab=vddh}
N 60 900 2200 900 {lab=vss}
N 1200 -300 1200 -230 {lab=sump}
N 1200 -200 1230 -200 {lab=vss}
N 1200 -170 1200 -140 {lab=cmp}
N 1200 -110 1230 -110 {lab=vss}
N 1200 -80 1200 -50 {lab=cmp_src}
N 1200 10 1200 30 {lab=cmp_r1}
N 1200 90 1200 110 {lab=cmp_r2}
N 1200 170 1200 190 {lab=cmp_r3}
N 1200 250 1200 270 {lab=cmp_r4}
N 1200 330 1200 350 {lab=cmp_r5}
N 1200 410 1200 430 {lab=cmp_r6}
N 1200 490 1200 900 {lab=vss}
N 1340 -300 1340 -230 {lab=sumn}
N 1340 -200 1370 -200 {lab=vss}
N 1340 -170 1340 -140 {lab=cmn}
N 1340 -110 1370 -110 {lab=vss}
N 1340 -80 1340 -50 {lab=cmn_src}
N 1340 10 1340 30 {lab=cmn_r1}
N 1340 90 1340 110 {lab=cmn_r2}
N 1340 170 1340 190 {lab=cmn_r3}
N 1340 250 1340 270 {lab=cmn_r4}
N 1340 330 1340 350 {lab=cmn_r5}
N 1340 410 1340 430 {lab=cmn_r6}
N 1340 490 1340 900 {lab=vss}
N 760 110 1060 110 {lab=vdd}

N 220 -900 220 -890 {lab=vddh}
N 220 -830 220 -810 {lab=pr_r1}
N 220 -750 220 -730 {lab=pr_r2}
N 220 -670 220 -650 {lab=pr_r3}
N 220 -590 220 -570 {lab=pr_r4}
N 220 -510 220 -410 {lab=pr_src}
N 220 -380 220 -410 {lab=pr_src}
N 220 -350 220 -310 {lab=pr}
N 220 -280 260 -280 {lab=pr_src}
N 220 -250 220 -220 {lab=irefp}
N 60 -220 150 -220 {lab=irefp}
N 150 -220 220 -220 {lab=irefp}
N 150 -380 150 -280 {lab=irefp}
N 150 -280 150 -220 {lab=irefp}
N 150 -380 180 -380 {lab=irefp}
N 150 -280 180 -280 {lab=irefp}

N 220 -220 460 -220 {lab=irefp}
N 460 -220 460 -280 {lab=irefp}
N 460 -280 460 -380 {lab=irefp}
N 460 -280 480 -280 {lab=irefp}
N 460 -380 480 -380 {lab=irefp}
N 520 -900 520 -890 {lab=vddh}
N 520 -830 520 -810 {lab=pu_r1}
N 520 -750 520 -730 {lab=pu_r2}
N 520 -670 520 -650 {lab=pu_r3}
N 520 -590 520 -410 {lab=pu_src}
N 520 -380 520 -410 {lab=pu_src}
N 520 -350 520 -310 {lab=pu}
N 520 -280 560 -280 {lab=pu_src}
N 520 -250 520 -200 {lab=po}
N 420 -200 520 -200 {lab=po}
N 520 -200 620 -200 {lab=po}
N 420 -200 420 -180 {lab=po}
N 620 -200 620 -180 {lab=po}
N 420 -150 440 -150 {lab=vddh}
N 620 -150 640 -150 {lab=vddh}

N 420 -120 420 0 {lab=sumn}
N 420 0 420 120 {lab=sumn}
N 340 0 420 0 {lab=sumn}
N 620 -120 620 0 {lab=sump}
N 620 0 620 120 {lab=sump}
N 620 0 700 0 {lab=sump}

N 420 150 440 150 {lab=vss}
N 620 150 640 150 {lab=vss}
N 420 180 420 200 {lab=no}
N 420 200 520 200 {lab=no}
N 520 200 620 200 {lab=no}
N 620 180 620 200 {lab=no}
N 520 200 520 230 {lab=no}
N 520 260 550 260 {lab=vss}
N 520 290 520 370 {lab=nu}
N 520 400 550 400 {lab=vss}
N 520 430 520 460 {lab=nu_src}
N 520 520 520 540 {lab=nu_r1}
N 520 600 520 620 {lab=nu_r2}
N 520 680 520 700 {lab=nu_r3}
N 520 760 520 900 {lab=vss}

N 60 240 150 240 {lab=irefn}
N 150 240 220 240 {lab=irefn}
N 220 240 220 270 {lab=irefn}
N 150 240 150 300 {lab=irefn}
N 150 300 180 300 {lab=irefn}
N 220 300 250 300 {lab=vss}
N 220 330 220 350 {lab=nr}
N 220 350 220 370 {lab=nr}
N 150 350 220 350 {lab=nr}
N 150 350 150 400 {lab=nr}
N 150 400 180 400 {lab=nr}
N 220 400 250 400 {lab=vss}
N 220 430 220 460 {lab=nr_src}
N 220 520 220 540 {lab=nr_r1}
N 220 600 220 620 {lab=nr_r2}
N 220 680 220 700 {lab=nr_r3}
N 220 760 220 780 {lab=nr_r4}
N 220 840 220 900 {lab=vss}
N 220 240 460 240 {lab=irefn}
N 460 240 460 260 {lab=irefn}
N 460 260 480 260 {lab=irefn}
N 220 350 460 350 {lab=nr}
N 460 350 460 400 {lab=nr}
N 460 400 480 400 {lab=nr}

N 860 -900 860 -330 {lab=vddh}
N 860 -300 860 -330 {lab=vddh}
N 980 -900 980 -330 {lab=vddh}
N 980 -300 980 -330 {lab=vddh}
N 860 -270 860 -250 {lab=ha}
N 860 -250 860 -210 {lab=ha}
N 980 -270 980 -250 {lab=hb}
N 980 -250 980 -210 {lab=hb}
N 900 -300 980 -250 {lab=hb}
N 940 -300 860 -250 {lab=ha}
N 820 -250 860 -250 {lab=ha}
N 980 -250 1040 -250 {lab=hb}
N 860 -180 860 -150 {lab=vss}
N 860 -150 860 -130 {lab=vss}
N 980 -180 980 -150 {lab=vss}
N 980 -150 980 -130 {lab=vss}

N 860 110 860 150 {lab=vdd}
N 860 180 860 150 {lab=vdd}
N 860 210 860 240 {lab=gnp}
N 860 240 860 270 {lab=gnp}
N 860 240 900 240 {lab=gnp}
N 860 300 860 330 {lab=vss}
N 860 330 860 900 {lab=vss}
N 800 180 820 180 {lab=db}
N 800 180 800 240 {lab=db}
N 800 240 800 300 {lab=db}
N 800 300 820 300 {lab=db}
N 780 240 800 240 {lab=db}
N 1020 110 1020 150 {lab=vdd}
N 1020 180 1020 150 {lab=vdd}
N 1020 210 1020 240 {lab=gnn}
N 1020 240 1020 270 {lab=gnn}
N 1020 240 1060 240 {lab=gnn}
N 1020 300 1020 330 {lab=vss}
N 1020 330 1020 900 {lab=vss}
N 960 180 980 180 {lab=d}
N 960 180 960 240 {lab=d}
N 960 240 960 300 {lab=d}
N 960 300 980 300 {lab=d}
N 940 240 960 240 {lab=d}

N 1680 430 1680 900 {lab=vss}
N 1720 430 1720 900 {lab=vss}
N 1760 430 1760 900 {lab=vss}
N 1800 430 1800 900 {lab=vss}
N 1840 430 1840 900 {lab=vss}
N 1880 430 1880 900 {lab=vss}
N 1920 430 1920 900 {lab=vss}
N 1960 430 1960 900 {lab=vss}
N 2000 430 2000 900 {lab=vss}
N 2040 430 2040 900 {lab=vss}
N 2080 430 2080 900 {lab=vss}
N 2120 430 2120 900 {lab=vss}

C {iopin.sym} 700 0 0 0 {name=p1 lab=sump sim_pinnumber=1}
C {iopin.sym} 340 0 0 1 {name=p2 lab=sumn sim_pinnumber=2}
C {ipin.sym} 800 -80 0 0 {name=p3 lab=d sim_pinnumber=3}
C {ipin.sym} 800 -40 0 0 {name=p4 lab=db sim_pinnumber=4}
C {iopin.sym} 60 240 0 1 {name=p5 lab=irefn sim_pinnumber=5}
C {iopin.sym} 60 -220 0 1 {name=p6 lab=irefp sim_pinnumber=6}
C {iopin.sym} 760 110 0 1 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} 60 -900 0 1 {name=p8 lab=vddh sim_pinnumber=8}
C {iopin.sym} 60 900 0 1 {name=p9 lab=vss sim_pinnumber=9}
C {lab_pin.sym} 1200 -300 0 0 {name=l90 lab=sump}
C {lab_pin.sym} 1160 -200 0 0 {name=l91 lab=irefn}
C {lab_pin.sym} 1230 -200 0 1 {name=l92 lab=vss}
C {lab_pin.sym} 1160 -110 0 0 {name=l93 lab=nr}
C {lab_pin.sym} 1230 -110 0 1 {name=l94 lab=vss}
C {lab_wire.sym} 1200 -155 0 1 {name=l95 lab=cmp}
C {lab_wire.sym} 1200 -65 0 1 {name=l96 lab=cmp_src}
C {lab_wire.sym} 1200 20 0 1 {name=l97 lab=cmp_r1}
C {lab_wire.sym} 1200 100 0 1 {name=l98 lab=cmp_r2}
C {lab_wire.sym} 1200 180 0 1 {name=l99 lab=cmp_r3}
C {lab_wire.sym} 1200 260 0 1 {name=l100 lab=cmp_r4}
C {lab_wire.sym} 1200 340 0 1 {name=l101 lab=cmp_r5}
C {lab_wire.sym} 1200 420 0 1 {name=l102 lab=cmp_r6}
C {lab_pin.sym} 1340 -300 0 0 {name=l103 lab=sumn}
C {lab_pin.sym} 1300 -200 0 0 {name=l104 lab=irefn}
C {lab_pin.sym} 1370 -200 0 1 {name=l105 lab=vss}
C {lab_pin.sym} 1300 -110 0 0 {name=l106 lab=nr}
C {lab_pin.sym} 1370 -110 0 1 {name=l107 lab=vss}
C {lab_wire.sym} 1340 -155 0 1 {name=l108 lab=cmn}
C {lab_wire.sym} 1340 -65 0 1 {name=l109 lab=cmn_src}
C {lab_wire.sym} 1340 20 0 1 {name=l110 lab=cmn_r1}
C {lab_wire.sym} 1340 100 0 1 {name=l111 lab=cmn_r2}
C {lab_wire.sym} 1340 180 0 1 {name=l112 lab=cmn_r3}
C {lab_wire.sym} 1340 260 0 1 {name=l113 lab=cmn_r4}
C {lab_wire.sym} 1340 340 0 1 {name=l114 lab=cmn_r5}
C {lab_wire.sym} 1340 420 0 1 {name=l115 lab=cmn_r6}
C {lab_pin.sym} 2080 370 0 0 {name=l120 lab=cmp}
C {lab_pin.sym} 2120 370 0 0 {name=l121 lab=cmn}
C {lab_pin.sym} 260 -280 0 1 {name=l1 lab=pr_src}
C {lab_wire.sym} 220 -330 0 1 {name=l2 lab=pr}
C {lab_pin.sym} 560 -280 0 1 {name=l3 lab=pu_src}
C {lab_wire.sym} 520 -330 0 1 {name=l4 lab=pu}
C {lab_wire.sym} 470 -200 0 0 {name=l5 lab=po}
C {lab_pin.sym} 380 -150 0 0 {name=l6 lab=ha}
C {lab_pin.sym} 440 -150 0 1 {name=l7 lab=vddh}
C {lab_pin.sym} 580 -150 0 0 {name=l8 lab=hb}
C {lab_pin.sym} 640 -150 0 1 {name=l9 lab=vddh}
C {lab_pin.sym} 380 150 0 0 {name=l10 lab=gnn}
C {lab_pin.sym} 440 150 0 1 {name=l11 lab=vss}
C {lab_pin.sym} 580 150 0 0 {name=l12 lab=gnp}
C {lab_pin.sym} 640 150 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 470 200 0 0 {name=l14 lab=no}
C {lab_pin.sym} 550 260 0 1 {name=l15 lab=vss}
C {lab_wire.sym} 520 330 0 1 {name=l16 lab=nu}
C {lab_pin.sym} 250 300 0 1 {name=l17 lab=vss}
C {lab_wire.sym} 340 350 0 0 {name=l18 lab=nr}
C {lab_pin.sym} 820 -180 0 0 {name=l19 lab=d}
C {lab_pin.sym} 1020 -180 0 1 {name=l20 lab=db}
C {lab_pin.sym} 820 -250 0 0 {name=l21 lab=ha}
C {lab_pin.sym} 1040 -250 0 1 {name=l22 lab=hb}
C {lab_pin.sym} 860 -130 0 0 {name=l23 lab=vss}
C {lab_pin.sym} 980 -130 0 1 {name=l24 lab=vss}
C {lab_pin.sym} 780 240 0 0 {name=l25 lab=db}
C {lab_pin.sym} 900 240 0 1 {name=l26 lab=gnp}
C {lab_pin.sym} 940 240 0 0 {name=l27 lab=d}
C {lab_pin.sym} 1060 240 0 1 {name=l28 lab=gnn}
C {lab_pin.sym} 1680 370 0 0 {name=l29 lab=nr}
C {lab_pin.sym} 1720 370 0 0 {name=l30 lab=nu}
C {lab_pin.sym} 1760 370 0 0 {name=l31 lab=no}
C {lab_pin.sym} 1800 370 0 0 {name=l32 lab=pr}
C {lab_pin.sym} 1840 370 0 0 {name=l33 lab=pu}
C {lab_pin.sym} 1880 370 0 0 {name=l34 lab=po}
C {lab_pin.sym} 1920 370 0 0 {name=l35 lab=gnp}
C {lab_pin.sym} 1960 370 0 0 {name=l36 lab=gnn}
C {lab_pin.sym} 2000 370 0 0 {name=l37 lab=ha}
C {lab_pin.sym} 2040 370 0 0 {name=l38 lab=hb}
C {lab_pin.sym} 250 400 0 1 {name=l39 lab=vss}
C {lab_pin.sym} 550 400 0 1 {name=l40 lab=vss}
C {lab_wire.sym} 220 -820 0 1 {name=l41 lab=pr_r1}
C {lab_wire.sym} 220 -740 0 1 {name=l42 lab=pr_r2}
C {lab_wire.sym} 220 -660 0 1 {name=l43 lab=pr_r3}
C {lab_wire.sym} 220 -580 0 1 {name=l44 lab=pr_r4}
C {lab_wire.sym} 220 -460 0 1 {name=l45 lab=pr_src}
C {lab_wire.sym} 520 -820 0 1 {name=l46 lab=pu_r1}
C {lab_wire.sym} 520 -740 0 1 {name=l47 lab=pu_r2}
C {lab_wire.sym} 520 -660 0 1 {name=l48 lab=pu_r3}
C {lab_wire.sym} 520 -500 0 1 {name=l49 lab=pu_src}
C {lab_wire.sym} 220 445 0 1 {name=l50 lab=nr_src}
C {lab_wire.sym} 220 530 0 1 {name=l51 lab=nr_r1}
C {lab_wire.sym} 220 610 0 1 {name=l52 lab=nr_r2}
C {lab_wire.sym} 220 690 0 1 {name=l53 lab=nr_r3}
C {lab_wire.sym} 220 770 0 1 {name=l54 lab=nr_r4}
C {lab_wire.sym} 520 445 0 1 {name=l55 lab=nu_src}
C {lab_wire.sym} 520 530 0 1 {name=l56 lab=nu_r1}
C {lab_wire.sym} 520 610 0 1 {name=l57 lab=nu_r2}
C {lab_wire.sym} 520 690 0 1 {name=l58 lab=nu_r3}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 300 0 0 {name=Mncb[1:4]
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 200 400 0 0 {name=Mnr[1:4]
w=1u
l=56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 490 0 0 {name=Rnr1
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 220 570 0 0 {name=Rnr2
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 220 650 0 0 {name=Rnr3
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 220 730 0 0 {name=Rnr4
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 220 810 0 0 {name=Rnr5
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 400 0 0 {name=Mnu[1:5]
w=1u
l=56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 520 490 0 0 {name=Rnu1
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 520 570 0 0 {name=Rnu2
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 520 650 0 0 {name=Rnu3
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/rhigh.sym} 520 730 0 0 {name=Rnu4
w=0.5u
l=308.7u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=1M}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 260 0 0 {name=Mnc[1:5]
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 150 0 0 {name=Mnsp
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 400 150 0 0 {name=Mnsn
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -110 0 0 {name=Mcmp[1:2]
w=1u
l=56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1200 -20 0 0 {name=Rcmp1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 60 0 0 {name=Rcmp2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 140 0 0 {name=Rcmp3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 220 0 0 {name=Rcmp4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 300 0 0 {name=Rcmp5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 380 0 0 {name=Rcmp6
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1200 460 0 0 {name=Rcmp7
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 -200 0 0 {name=Mcmpc
w=3u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -110 0 0 {name=Mcmn[1:2]
w=1u
l=56u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1340 -20 0 0 {name=Rcmn1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 60 0 0 {name=Rcmn2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 140 0 0 {name=Rcmn3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 220 0 0 {name=Rcmn4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 300 0 0 {name=Rcmn5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 380 0 0 {name=Rcmn6
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1340 460 0 0 {name=Rcmn7
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 -200 0 0 {name=Mcmnc
w=3u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 220 -860 0 0 {name=Rpr1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 220 -780 0 0 {name=Rpr2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 220 -700 0 0 {name=Rpr3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 220 -620 0 0 {name=Rpr4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 220 -540 0 0 {name=Rpr5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -280 0 0 {name=Mprt[1:4]
w=1u
l=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 200 -380 0 0 {name=Mprb[1:4]
w=1u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 520 -860 0 0 {name=Rpu1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 520 -780 0 0 {name=Rpu2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 520 -700 0 0 {name=Rpu3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 520 -620 0 0 {name=Rpu4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -380 0 0 {name=Mpub[1:5]
w=1u
l=4u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -280 0 0 {name=Mput[1:5]
w=1u
l=20u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 400 -150 0 0 {name=Mpsn
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 -150 0 0 {name=Mpsp
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 300 0 0 {name=Mdpn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 180 0 0 {name=Mdpp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 300 0 0 {name=Mdnn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 180 0 0 {name=Mdnp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 -180 0 0 {name=Mla
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 -180 0 1 {name=Mlb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -300 0 1 {name=Mlc
w=0.22u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 960 -300 0 0 {name=Mld
w=0.22u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {capa.sym} 1680 400 0 0 {name=Cnr
value=1f
m=1}
C {capa.sym} 1720 400 0 0 {name=Cnu
value=2f
m=1}
C {capa.sym} 1760 400 0 0 {name=Cno
value=2f
m=1}
C {capa.sym} 2080 400 0 0 {name=Ccmp
value=1f
m=1}
C {capa.sym} 2120 400 0 0 {name=Ccmn
value=1f
m=1}
C {capa.sym} 1800 400 0 0 {name=Cpr
value=1f
m=1}
C {capa.sym} 1840 400 0 0 {name=Cpu
value=2f
m=1}
C {capa.sym} 1880 400 0 0 {name=Cpo
value=2f
m=1}
C {capa.sym} 1920 400 0 0 {name=Cgnp
value=1f
m=1}
C {capa.sym} 1960 400 0 0 {name=Cgnn
value=1f
m=1}
C {capa.sym} 2000 400 0 0 {name=Cha
value=1f
m=1}
C {capa.sym} 2040 400 0 0 {name=Chb
value=1f
m=1}
