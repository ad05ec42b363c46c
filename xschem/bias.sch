v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -580 2480 -580 2480 580 0 580 0 -580 {}
T {bias: V-to-I reference with start-up, I_b = VREF / Rb} 40 -570 0 0 0.4 0.4 {}
T {five-transistor amplifier} 100 -470 0 0 0.3 0.3 {}
T {pass device onto Rb} 560 -470 0 0 0.3 0.3 {}
T {PMOS unit copies on pg} 860 -470 0 0 0.3 0.3 {}
T {NMOS references and sinks} 940 520 0 0 0.3 0.3 {}
T {starving references} 1440 -470 0 0 0.3 0.3 {}
T {start-up} 1780 -470 0 0 0.3 0.3 {}
T {wire-load estimates} 2060 300 0 0 0.3 0.3 {}
T {load 5 nA each, half the width of
a pass unit, so da sits at pg and
the loop keeps no systematic offset} 60 -200 0 0 0.2 0.2 {}
T {input pair 5 nA each, long so the
sources sit low enough for the
output at ss_cold} 60 60 0 0 0.2 0.2 {}
T {tail, NMOS unit copy of 10 nA} 60 440 0 0 0.2 0.2 {}
T {5 PMOS units of 10 nA, 1.4 x 28 um at
gm/Id 20, Vsg 0.37 V tt: 0.76% a unit,
and no larger, because the eight units
on pg set the loop's second pole and
with it the start-up time} 480 -400 0 0 0.2 0.2 {}
T {Miller compensation 0.3 pF
against about 1.7 pF of unit
gates on pg} 560 200 0 0 0.2 0.2 {}
T {irefn, 10 nA} 880 -290 0 0 0.2 0.2 {}
T {ncol feed 10 nA, a full unit
so the column load keeps I_b/5} 960 -120 0 0 0.2 0.2 {}
T {irefp mirror feed 10 nA} 1160 -290 0 0 0.2 0.2 {}
T {NMOS unit 10 nA at gm/Id 20,
Vgs 0.22 V tt, under a replica
of one cascode, so every NMOS
copy sits at Vds = Vgs} 800 420 0 0 0.2 0.2 {}
T {irefp mirror apart from ncol, so the
column load keeps its fitted reference:
1.4 x 112 um at gm/Id 20, 0.68% a
device, under a cascode replica} 1100 -40 0 0 0.2 0.2 {}
T {irefp sink 10 nA, cascoded,
its drain sits at 0.6 V to 1 V} 1260 100 0 0 0.2 0.2 {}
T {pstarve diode 20 nA,
as every consumer expects} 1540 -340 0 0 0.2 0.2 {}
T {pstarve sink 20 nA, cascoded} 1440 440 0 0 0.2 0.2 {}
T {nstarve feed 20 nA, small devices
that carry a unit current at pg} 1700 -110 0 0 0.2 0.2 {}
T {nstarve diode 20 nA} 1700 360 0 0 0.2 0.2 {}
T {While x is low, Msu feeds the NMOS
reference, which turns on the tail and
lets the amplifier pull pg down. Msense
then charges x to vdd and Msu turns off,
so no static current is left.
Msu injects about 0.6 uA at full Vsg.} 1780 -400 0 0 0.2 0.2 {}
T {54 fF holds x low
through the supply ramp} 2010 -60 0 0 0.2 0.2 {}

N 60 -500 1980 -500 {lab=vdd}
N 60 500 2440 500 {lab=vss}

N 220 -500 220 -110 {lab=vdd}
N 220 -80 220 -110 {lab=vdd}
N 400 -500 400 -110 {lab=vdd}
N 400 -80 400 -110 {lab=vdd}
N 260 -80 300 -80 {lab=da}
N 300 -80 360 -80 {lab=da}
N 300 -80 300 -20 {lab=da}
N 220 -20 300 -20 {lab=da}
N 220 -50 220 -20 {lab=da}
N 220 -20 220 220 {lab=da}
N 400 -50 400 0 {lab=pg}
N 400 0 400 220 {lab=pg}
N 220 250 250 250 {lab=vss}
N 370 250 400 250 {lab=vss}
N 220 280 220 310 {lab=tail}
N 220 310 320 310 {lab=tail}
N 320 310 400 310 {lab=tail}
N 400 280 400 310 {lab=tail}
N 320 310 320 350 {lab=tail}
N 320 380 320 410 {lab=vss}
N 320 410 320 500 {lab=vss}
N 440 250 470 250 {lab=vref}

N 640 -500 640 -230 {lab=vdd}
N 640 -200 640 -230 {lab=vdd}
N 400 0 520 0 {lab=pg}
N 520 0 560 0 {lab=pg}
N 560 0 560 -200 {lab=pg}
N 560 -200 600 -200 {lab=pg}
N 520 0 520 70 {lab=pg}
N 520 130 520 160 {lab=rb}
N 520 160 640 160 {lab=rb}
N 640 -170 640 100 {lab=rb}
N 640 100 640 160 {lab=rb}
N 640 100 760 100 {lab=rb}

N 900 -500 900 -230 {lab=vdd}
N 900 -200 900 -230 {lab=vdd}
N 900 -170 900 -120 {lab=irefn}
N 1020 -500 1020 -230 {lab=vdd}
N 1020 -200 1020 -230 {lab=vdd}
N 1020 -170 1020 180 {lab=ncb}
N 1020 180 1020 220 {lab=ncb}
N 1180 -500 1180 -230 {lab=vdd}
N 1180 -200 1180 -230 {lab=vdd}
N 1180 -170 1180 180 {lab=nrb}
N 1180 180 1180 220 {lab=nrb}

N 1020 250 1050 250 {lab=vss}
N 980 250 960 250 {lab=ncb}
N 960 250 960 180 {lab=ncb}
N 960 180 1020 180 {lab=ncb}
N 1020 280 1020 320 {lab=ncol}
N 1020 320 1020 350 {lab=ncol}
N 980 380 960 380 {lab=ncol}
N 960 380 960 320 {lab=ncol}
N 960 320 1020 320 {lab=ncol}
N 1020 380 1020 410 {lab=vss}
N 1020 410 1020 500 {lab=vss}

N 1180 250 1210 250 {lab=vss}
N 1140 250 1120 250 {lab=nrb}
N 1120 250 1120 180 {lab=nrb}
N 1120 180 1180 180 {lab=nrb}
N 1180 280 1180 320 {lab=nref}
N 1180 320 1180 350 {lab=nref}
N 1140 380 1120 380 {lab=nref}
N 1120 380 1120 320 {lab=nref}
N 1120 320 1180 320 {lab=nref}
N 1180 380 1180 410 {lab=vss}
N 1180 410 1180 500 {lab=vss}

N 1180 180 1280 180 {lab=nrb}
N 1280 180 1280 250 {lab=nrb}
N 1280 250 1300 250 {lab=nrb}
N 1180 320 1280 320 {lab=nref}
N 1280 320 1280 380 {lab=nref}
N 1280 380 1300 380 {lab=nref}
N 1340 220 1340 150 {lab=irefp}
N 1340 250 1370 250 {lab=vss}
N 1340 280 1340 350 {lab=ci}
N 1340 380 1340 410 {lab=vss}
N 1340 410 1340 500 {lab=vss}

N 1520 -500 1520 -230 {lab=vdd}
N 1520 -200 1520 -230 {lab=vdd}
N 1520 -170 1520 -140 {lab=pstarve}
N 1520 -140 1520 220 {lab=pstarve}
N 1480 -200 1460 -200 {lab=pstarve}
N 1460 -200 1460 -140 {lab=pstarve}
N 1460 -140 1520 -140 {lab=pstarve}
N 1520 250 1550 250 {lab=vss}
N 1520 280 1520 350 {lab=cs}
N 1520 380 1520 410 {lab=vss}
N 1520 410 1520 500 {lab=vss}

N 1680 -500 1680 -230 {lab=vdd}
N 1680 -200 1680 -230 {lab=vdd}
N 1680 -170 1680 320 {lab=nstarve}
N 1680 320 1680 350 {lab=nstarve}
N 1640 380 1620 380 {lab=nstarve}
N 1620 380 1620 320 {lab=nstarve}
N 1620 320 1680 320 {lab=nstarve}
N 1680 380 1680 410 {lab=vss}
N 1680 410 1680 500 {lab=vss}

N 1840 -500 1840 -230 {lab=vdd}
N 1840 -200 1840 -230 {lab=vdd}
N 1840 -170 1840 -150 {lab=ncol}
N 1960 -500 1960 -230 {lab=vdd}
N 1960 -200 1960 -230 {lab=vdd}
N 1960 -170 1960 -120 {lab=x}
N 1960 -120 1960 -70 {lab=x}
N 1960 -120 1780 -120 {lab=x}
N 1780 -120 1780 -200 {lab=x}
N 1780 -200 1800 -200 {lab=x}
N 1960 -10 1960 20 {lab=vss}

N 2080 430 2080 500 {lab=vss}
N 2120 430 2120 500 {lab=vss}
N 2160 430 2160 500 {lab=vss}
N 2200 430 2200 500 {lab=vss}
N 2240 430 2240 500 {lab=vss}
N 2280 430 2280 500 {lab=vss}
N 2320 430 2320 500 {lab=vss}
N 2360 430 2360 500 {lab=vss}
N 2400 430 2400 500 {lab=vss}

C {ipin.sym} 60 150 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {iopin.sym} 760 100 0 0 {name=p2 lab=rb sim_pinnumber=2}
C {opin.sym} 2300 -400 0 0 {name=p3 lab=irefn sim_pinnumber=3}
C {opin.sym} 2300 -360 0 0 {name=p4 lab=irefp sim_pinnumber=4}
C {opin.sym} 2300 -320 0 0 {name=p5 lab=ncol sim_pinnumber=5}
C {opin.sym} 2300 -280 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {opin.sym} 2300 -240 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {iopin.sym} 60 -500 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 60 500 0 1 {name=p9 lab=vss sim_pinnumber=9}

C {lab_pin.sym} 250 250 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 370 250 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=l3 lab=rb}
C {lab_pin.sym} 470 250 0 1 {name=l4 lab=vref}
C {lab_pin.sym} 280 380 0 0 {name=l5 lab=ncol}
C {lab_wire.sym} 260 -20 0 0 {name=l6 lab=da}
C {lab_wire.sym} 480 0 0 0 {name=l7 lab=pg}
C {lab_wire.sym} 270 310 0 0 {name=l8 lab=tail}
C {lab_pin.sym} 900 -120 0 1 {name=l9 lab=irefn}
C {lab_pin.sym} 860 -200 0 0 {name=l10 lab=pg}
C {lab_pin.sym} 980 -200 0 0 {name=l11 lab=pg}
C {lab_pin.sym} 1140 -200 0 0 {name=l12 lab=pg}
C {lab_pin.sym} 1050 250 0 1 {name=l13 lab=vss}
C {lab_wire.sym} 1020 0 0 1 {name=l14 lab=ncb}
C {lab_wire.sym} 990 320 0 0 {name=l15 lab=ncol}
C {lab_pin.sym} 1210 250 0 1 {name=l16 lab=vss}
C {lab_wire.sym} 1180 0 0 1 {name=l17 lab=nrb}
C {lab_wire.sym} 1230 320 0 0 {name=l18 lab=nref}
C {lab_pin.sym} 1340 150 0 1 {name=l19 lab=irefp}
C {lab_pin.sym} 1370 250 0 1 {name=l20 lab=vss}
C {lab_wire.sym} 1340 320 0 1 {name=l21 lab=ci}
C {lab_wire.sym} 1520 0 0 1 {name=l22 lab=pstarve}
C {lab_pin.sym} 1550 250 0 1 {name=l23 lab=vss}
C {lab_pin.sym} 1480 250 0 0 {name=l24 lab=ncb}
C {lab_pin.sym} 1480 380 0 0 {name=l25 lab=ncol}
C {lab_wire.sym} 1520 320 0 1 {name=l26 lab=cs}
C {lab_pin.sym} 1640 -200 0 0 {name=l27 lab=pg}
C {lab_wire.sym} 1680 0 0 1 {name=l28 lab=nstarve}
C {lab_pin.sym} 1840 -150 0 1 {name=l29 lab=ncol}
C {lab_pin.sym} 1920 -200 0 0 {name=l30 lab=pg}
C {lab_wire.sym} 1870 -120 0 0 {name=l31 lab=x}
C {lab_pin.sym} 1960 20 0 0 {name=l32 lab=vss}
C {lab_pin.sym} 2080 370 0 0 {name=l33 lab=da}
C {lab_pin.sym} 2120 370 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 2160 370 0 0 {name=l35 lab=tail}
C {lab_pin.sym} 2200 370 0 0 {name=l36 lab=x}
C {lab_pin.sym} 2240 370 0 0 {name=l37 lab=ncb}
C {lab_pin.sym} 2280 370 0 0 {name=l38 lab=nref}
C {lab_pin.sym} 2320 370 0 0 {name=l39 lab=nrb}
C {lab_pin.sym} 2360 370 0 0 {name=l40 lab=ci}
C {lab_pin.sym} 2400 370 0 0 {name=l41 lab=cs}

C {sg13g2_pr/sg13_lv_nmos.sym} 200 250 0 0 {name=Min1
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 250 0 1 {name=Min2
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 240 -80 0 1 {name=Mld1
w=0.7u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=Mld2
w=0.7u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=Mtail
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=Mpass[1:5]
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=Cc
model=cap_cmim
w=14.1u
l=14.1u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -200 0 0 {name=Mirn
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -200 0 0 {name=Mfc
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1160 -200 0 0 {name=Mfp
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1660 -200 0 0 {name=Mfs[1:2]
w=0.5u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 380 0 0 {name=Mncol
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 250 0 0 {name=Mncb
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 0 {name=Mnref
w=1.4u
l=112u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 250 0 0 {name=Mnrb
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 380 0 0 {name=Mirp
w=1.4u
l=112u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1320 250 0 0 {name=Mirpc
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 380 0 0 {name=Mps[1:2]
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1500 250 0 0 {name=Mpsc[1:2]
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1660 380 0 0 {name=Mnsd
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1500 -200 0 0 {name=Mpsd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1820 -200 0 0 {name=Msu
w=0.5u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1940 -200 0 0 {name=Msense
w=0.5u
l=12u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 1960 -40 0 0 {name=Cs
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}

C {capa.sym} 2080 400 0 0 {name=Cda
value=1f
m=1}
C {capa.sym} 2120 400 0 0 {name=Cpg
value=2f
m=1}
C {capa.sym} 2160 400 0 0 {name=Ctail
value=1f
m=1}
C {capa.sym} 2200 400 0 0 {name=Cx
value=1f
m=1}
C {capa.sym} 2240 400 0 0 {name=Cncb
value=1f
m=1}
C {capa.sym} 2280 400 0 0 {name=Cnref
value=1f
m=1}
C {capa.sym} 2320 400 0 0 {name=Cnrb
value=1f
m=1}
C {capa.sym} 2360 400 0 0 {name=Cci
value=1f
m=1}
C {capa.sym} 2400 400 0 0 {name=Ccs
value=1f
m=1}
