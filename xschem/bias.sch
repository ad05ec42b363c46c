v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -680 2880 -680 2880 980 0 980 0 -680 {}
T {bias: V-to-I reference with start-up, I_b = VREF / Rb} 40 -670 0 0 0.4 0.4 {}
T {five-transistor amplifier} 100 -560 0 0 0.3 0.3 {}
T {degenerated pass device onto Rb} 560 -660 0 0 0.3 0.3 {}
T {irefn copy} 860 -660 0 0 0.3 0.3 {}
T {irefp feed copy} 1100 -660 0 0 0.3 0.3 {}
T {ncol and nstarve feeds} 1400 -660 0 0 0.3 0.3 {}
T {pstarve diode} 1660 -660 0 0 0.3 0.3 {}
T {start-up} 1860 -660 0 0 0.3 0.3 {}
T {irefp mirror and sink, degenerated} 1080 940 0 0 0.3 0.3 {}
T {NMOS reference, starving sinks} 1420 940 0 0 0.3 0.3 {}
T {wire-load estimates} 2380 620 0 0 0.3 0.3 {}
T {load 10 nA each, W/L 0.05 so
its Vsg matches the degenerated
pass units and da sits at pg} 60 -260 0 0 0.2 0.2 {}
T {input pair 10 nA each, long and
narrow so the tail sits low enough
for pg at ss_cold and little gate
capacitance loads rb} 60 40 0 0 0.2 0.2 {}
T {tail 20 nA, two NMOS unit
copies: the slew rate sets how
fast pg recovers after start-up} 220 450 0 0 0.2 0.2 {}
T {Ct 0.3 pF holds the tail still,
so a fast vref edge does not
couple through the pair into rb} 20 460 0 0 0.2 0.2 {}
T {Every PMOS on pg is W/L 1 with
0.1 V across its source resistor
(VREF Ru/Rb at every corner), which
divides the device mismatch by
about 4. Pass unit 5 x 5 um at
gm/Id 31: 1.4% device spread,
0.33% after degeneration.
Ru/5 for 50 nA: two parallel
strings of two units, 0.15%} 700 -560 0 0 0.2 0.2 {}
T {Miller compensation with a nulling
resistor. The degenerated pass has gm
near 0.4 uS, so Cc alone puts a right-
half-plane zero near 100 kHz. 6 MOhm
moves it into the left half plane, and
as an rhigh string it follows 1/gm} 560 500 0 0 0.2 0.2 {}
T {two in series, two in parallel:
W/L 1 like a pass unit with four
times its area, on Ru for 10 nA} 860 40 0 0 0.2 0.2 {}
T {the same as irefn} 1100 40 0 0 0.2 0.2 {}
T {30 nA on one 3.33 MOhm strip:
their accuracy is not part of
the full scale, so small W/L 1
devices share it} 1380 -460 0 0 0.2 0.2 {}
T {1.4 x 80 um keeps Vgs at 0.16 V at ff_hot,
where a wider device would leave the knee
of weak inversion; Ru below each} 1060 110 0 0 0.2 0.2 {}
T {wide replica cascode: a low
Vgs keeps nrb, the drain of the
feed copy, at 0.57 V at ss_cold} 960 190 0 0 0.2 0.2 {}
T {irefp sink 10 nA, cascoded:
its drain sits at 0.6 V to 1 V} 1300 120 0 0 0.2 0.2 {}
T {NMOS unit 10 nA at gm/Id 20,
Vgs 0.22 V tt, under a replica of
one cascode, so every NMOS copy
sits at Vds = Vgs} 1420 460 0 0 0.2 0.2 {}
T {pstarve and nstarve
diodes 20 nA, as every
consumer expects} 1740 -60 0 0 0.2 0.2 {}
T {While x is low, Msu (about 0.5 uA at full
Vsg) feeds the NMOS reference, which turns on
the tail and lets the amplifier pull pg down.
x is charged only when the pass conducts and
ncol carries current, through Msense in series
with Msensen, so a fast supply edge that drags
pg down before ncol is up does not end the
start-up early. Mnsense senses ncol at 5 nA,
half an NMOS unit, into the small diode Mnsload.
Cs 54 fF holds x low through the supply ramp.} 2320 -560 0 0 0.2 0.2 {}

N 60 -600 2300 -600 {lab=vdd}
N 60 900 2760 900 {lab=vss}

N 220 -600 220 -110 {lab=vdd}
N 220 -80 220 -110 {lab=vdd}
N 400 -600 400 -110 {lab=vdd}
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
N 120 310 220 310 {lab=tail}
N 220 310 320 310 {lab=tail}
N 320 310 400 310 {lab=tail}
N 400 280 400 310 {lab=tail}
N 320 310 320 350 {lab=tail}
N 120 310 120 350 {lab=tail}
N 120 410 120 900 {lab=vss}
N 320 380 320 410 {lab=vss}
N 320 410 320 900 {lab=vss}
N 440 250 470 250 {lab=vref}

N 600 -600 600 -550 {lab=vdd}
N 600 -490 600 -450 {lab=pass_r1}
N 600 -390 600 -300 {lab=pass_src}
N 680 -600 680 -550 {lab=vdd}
N 680 -490 680 -450 {lab=pass_r2}
N 680 -390 680 -300 {lab=pass_src}
N 600 -300 640 -300 {lab=pass_src}
N 640 -300 680 -300 {lab=pass_src}
N 640 -230 640 -300 {lab=pass_src}
N 640 -200 640 -230 {lab=pass_src}
N 400 0 520 0 {lab=pg}
N 520 0 560 0 {lab=pg}
N 560 0 560 -200 {lab=pg}
N 560 -200 600 -200 {lab=pg}
N 520 0 520 70 {lab=pg}
N 520 130 520 170 {lab=comp_mid}
N 520 230 520 270 {lab=comp_r1}
N 520 330 520 370 {lab=comp_r2}
N 520 430 520 460 {lab=rb}
N 520 460 640 460 {lab=rb}
N 640 -170 640 100 {lab=rb}
N 640 100 640 460 {lab=rb}
N 640 100 760 100 {lab=rb}

N 940 -600 940 -590 {lab=vdd}
N 940 -530 940 -510 {lab=irefn_r1}
N 940 -450 940 -430 {lab=irefn_r2}
N 940 -370 940 -350 {lab=irefn_r3}
N 940 -290 940 -270 {lab=irefn_r4}
N 940 -210 940 -190 {lab=irefn_src}
N 900 -190 940 -190 {lab=irefn_src}
N 940 -190 980 -190 {lab=irefn_src}
N 900 -190 900 -180 {lab=irefn_src}
N 980 -190 980 -180 {lab=irefn_src}
N 900 -150 900 -180 {lab=irefn_src}
N 980 -150 980 -180 {lab=irefn_src}
N 900 -120 900 -90 {lab=irefn_m1}
N 980 -120 980 -90 {lab=irefn_m2}
N 900 -60 940 -60 {lab=irefn_src}
N 980 -60 940 -60 {lab=irefn_src}
N 940 -60 940 -190 {lab=irefn_src}
N 900 -30 900 0 {lab=irefn}
N 900 0 940 0 {lab=irefn}
N 940 0 980 0 {lab=irefn}
N 980 -30 980 0 {lab=irefn}
N 940 0 940 20 {lab=irefn}

N 1180 -600 1180 -590 {lab=vdd}
N 1180 -530 1180 -510 {lab=feed_r1}
N 1180 -450 1180 -430 {lab=feed_r2}
N 1180 -370 1180 -350 {lab=feed_r3}
N 1180 -290 1180 -270 {lab=feed_r4}
N 1180 -210 1180 -190 {lab=feed_src}
N 1140 -190 1180 -190 {lab=feed_src}
N 1180 -190 1220 -190 {lab=feed_src}
N 1140 -190 1140 -180 {lab=feed_src}
N 1220 -190 1220 -180 {lab=feed_src}
N 1140 -150 1140 -180 {lab=feed_src}
N 1220 -150 1220 -180 {lab=feed_src}
N 1140 -120 1140 -90 {lab=feed_m1}
N 1220 -120 1220 -90 {lab=feed_m2}
N 1140 -60 1180 -60 {lab=feed_src}
N 1220 -60 1180 -60 {lab=feed_src}
N 1180 -60 1180 -190 {lab=feed_src}
N 1140 -30 1140 0 {lab=nrb}
N 1140 0 1180 0 {lab=nrb}
N 1180 0 1220 0 {lab=nrb}
N 1220 -30 1220 0 {lab=nrb}
N 1180 0 1180 180 {lab=nrb}
N 1180 180 1180 220 {lab=nrb}

N 1520 -600 1520 -590 {lab=vdd}
N 1520 -530 1520 -200 {lab=starve_src}
N 1480 -200 1520 -200 {lab=starve_src}
N 1520 -200 1560 -200 {lab=starve_src}
N 1480 -200 1480 -180 {lab=starve_src}
N 1560 -200 1560 -180 {lab=starve_src}
N 1480 -150 1480 -180 {lab=starve_src}
N 1560 -150 1560 -180 {lab=starve_src}
N 1480 -120 1480 180 {lab=ncb}
N 1480 180 1480 220 {lab=ncb}
N 1560 -120 1560 320 {lab=nstarve}
N 1560 320 1560 350 {lab=nstarve}

N 1180 250 1210 250 {lab=vss}
N 1140 250 1120 250 {lab=nrb}
N 1120 250 1120 180 {lab=nrb}
N 1120 180 1180 180 {lab=nrb}
N 1180 280 1180 320 {lab=nref}
N 1180 320 1180 350 {lab=nref}
N 1140 380 1120 380 {lab=nref}
N 1120 380 1120 320 {lab=nref}
N 1120 320 1180 320 {lab=nref}
N 1180 380 1210 380 {lab=vss}
N 1180 410 1180 440 {lab=nref_src}
N 1180 500 1180 520 {lab=nref_r1}
N 1180 580 1180 600 {lab=nref_r2}
N 1180 660 1180 680 {lab=nref_r3}
N 1180 740 1180 760 {lab=nref_r4}
N 1180 820 1180 900 {lab=vss}

N 1180 180 1250 180 {lab=nrb}
N 1250 180 1250 250 {lab=nrb}
N 1250 250 1280 250 {lab=nrb}
N 1180 320 1250 320 {lab=nref}
N 1250 320 1250 380 {lab=nref}
N 1250 380 1280 380 {lab=nref}
N 1320 220 1320 150 {lab=irefp}
N 1320 250 1350 250 {lab=vss}
N 1320 280 1320 350 {lab=ci}
N 1320 380 1350 380 {lab=vss}
N 1320 410 1320 440 {lab=irefp_src}
N 1320 500 1320 520 {lab=irefp_r1}
N 1320 580 1320 600 {lab=irefp_r2}
N 1320 660 1320 680 {lab=irefp_r3}
N 1320 740 1320 760 {lab=irefp_r4}
N 1320 820 1320 900 {lab=vss}

N 1480 250 1500 250 {lab=vss}
N 1440 250 1420 250 {lab=ncb}
N 1420 250 1420 180 {lab=ncb}
N 1420 180 1480 180 {lab=ncb}
N 1480 280 1480 320 {lab=ncol}
N 1480 320 1480 350 {lab=ncol}
N 1440 380 1420 380 {lab=ncol}
N 1420 380 1420 320 {lab=ncol}
N 1420 320 1480 320 {lab=ncol}
N 1480 380 1480 410 {lab=vss}
N 1480 410 1480 900 {lab=vss}

N 1600 380 1620 380 {lab=nstarve}
N 1620 380 1620 320 {lab=nstarve}
N 1620 320 1560 320 {lab=nstarve}
N 1560 380 1560 410 {lab=vss}
N 1560 410 1560 900 {lab=vss}

N 1720 -600 1720 -180 {lab=vdd}
N 1720 -150 1720 -180 {lab=vdd}
N 1720 -120 1720 -90 {lab=pstarve}
N 1720 -90 1720 220 {lab=pstarve}
N 1680 -150 1660 -150 {lab=pstarve}
N 1660 -150 1660 -90 {lab=pstarve}
N 1660 -90 1720 -90 {lab=pstarve}
N 1720 250 1740 250 {lab=vss}
N 1720 280 1720 350 {lab=cs}
N 1720 380 1720 410 {lab=vss}
N 1720 410 1720 900 {lab=vss}

N 1900 -600 1900 -180 {lab=vdd}
N 1900 -150 1900 -180 {lab=vdd}
N 1900 -120 1900 -100 {lab=ncol}
N 2040 -600 2040 -280 {lab=vdd}
N 2040 -250 2040 -280 {lab=vdd}
N 2040 -220 2040 -180 {lab=sense}
N 2040 -150 2020 -150 {lab=vdd}
N 2040 -120 2040 -80 {lab=x}
N 2040 -80 2040 -40 {lab=x}
N 2040 -80 1840 -80 {lab=x}
N 1840 -80 1840 -150 {lab=x}
N 1840 -150 1860 -150 {lab=x}
N 2040 20 2040 50 {lab=vss}
N 2080 -150 2260 -150 {lab=ncol_sense}
N 2260 -600 2260 -280 {lab=vdd}
N 2260 -250 2260 -280 {lab=vdd}
N 2260 -220 2260 -190 {lab=ncol_sense}
N 2260 -190 2260 -150 {lab=ncol_sense}
N 2260 -150 2260 350 {lab=ncol_sense}
N 2220 -250 2200 -250 {lab=ncol_sense}
N 2200 -250 2200 -190 {lab=ncol_sense}
N 2200 -190 2260 -190 {lab=ncol_sense}
N 2260 380 2260 410 {lab=vss}
N 2260 410 2260 900 {lab=vss}

N 2400 790 2400 900 {lab=vss}
N 2440 790 2440 900 {lab=vss}
N 2480 790 2480 900 {lab=vss}
N 2520 790 2520 900 {lab=vss}
N 2560 790 2560 900 {lab=vss}
N 2600 790 2600 900 {lab=vss}
N 2640 790 2640 900 {lab=vss}
N 2680 790 2680 900 {lab=vss}
N 2720 790 2720 900 {lab=vss}

C {ipin.sym} 60 150 0 0 {name=p1 lab=vref sim_pinnumber=1}
C {iopin.sym} 760 100 0 0 {name=p2 lab=rb sim_pinnumber=2}
C {opin.sym} 2760 -400 0 0 {name=p3 lab=irefn sim_pinnumber=3}
C {opin.sym} 2760 -360 0 0 {name=p4 lab=irefp sim_pinnumber=4}
C {opin.sym} 2760 -320 0 0 {name=p5 lab=ncol sim_pinnumber=5}
C {opin.sym} 2760 -280 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {opin.sym} 2760 -240 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {iopin.sym} 60 -600 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 60 900 0 1 {name=p9 lab=vss sim_pinnumber=9}

C {lab_pin.sym} 250 250 0 1 {name=l1 lab=vss}
C {lab_pin.sym} 370 250 0 0 {name=l2 lab=vss}
C {lab_pin.sym} 180 250 0 0 {name=l3 lab=rb}
C {lab_pin.sym} 470 250 0 1 {name=l4 lab=vref}
C {lab_pin.sym} 280 380 0 0 {name=l5 lab=ncol}
C {lab_wire.sym} 260 -20 0 0 {name=l6 lab=da}
C {lab_wire.sym} 480 0 0 0 {name=l7 lab=pg}
C {lab_wire.sym} 270 310 0 0 {name=l8 lab=tail}
C {lab_wire.sym} 600 -470 0 1 {name=l9 lab=pass_r1}
C {lab_wire.sym} 680 -470 0 1 {name=l10 lab=pass_r2}
C {lab_wire.sym} 620 -300 0 0 {name=l11 lab=pass_src}
C {lab_wire.sym} 520 150 0 1 {name=l12 lab=comp_mid}
C {lab_wire.sym} 520 250 0 1 {name=l13 lab=comp_r1}
C {lab_wire.sym} 520 350 0 1 {name=l14 lab=comp_r2}

C {lab_wire.sym} 940 -520 0 1 {name=l15 lab=irefn_r1}
C {lab_wire.sym} 940 -440 0 1 {name=l16 lab=irefn_r2}
C {lab_wire.sym} 940 -360 0 1 {name=l17 lab=irefn_r3}
C {lab_wire.sym} 940 -280 0 1 {name=l18 lab=irefn_r4}
C {lab_wire.sym} 940 -200 0 1 {name=l19 lab=irefn_src}
C {lab_wire.sym} 900 -105 0 0 {name=l20 lab=irefn_m1}
C {lab_wire.sym} 980 -105 0 1 {name=l21 lab=irefn_m2}
C {lab_pin.sym} 860 -150 0 0 {name=l22 lab=pg}
C {lab_pin.sym} 860 -60 0 0 {name=l23 lab=pg}
C {lab_pin.sym} 1020 -150 0 1 {name=l24 lab=pg}
C {lab_pin.sym} 1020 -60 0 1 {name=l25 lab=pg}
C {lab_pin.sym} 940 20 0 1 {name=l26 lab=irefn}

C {lab_wire.sym} 1180 -520 0 1 {name=l27 lab=feed_r1}
C {lab_wire.sym} 1180 -440 0 1 {name=l28 lab=feed_r2}
C {lab_wire.sym} 1180 -360 0 1 {name=l29 lab=feed_r3}
C {lab_wire.sym} 1180 -280 0 1 {name=l30 lab=feed_r4}
C {lab_wire.sym} 1180 -200 0 1 {name=l31 lab=feed_src}
C {lab_wire.sym} 1140 -105 0 0 {name=l32 lab=feed_m1}
C {lab_wire.sym} 1220 -105 0 1 {name=l33 lab=feed_m2}
C {lab_pin.sym} 1100 -150 0 0 {name=l34 lab=pg}
C {lab_pin.sym} 1100 -60 0 0 {name=l35 lab=pg}
C {lab_pin.sym} 1260 -150 0 1 {name=l36 lab=pg}
C {lab_pin.sym} 1260 -60 0 1 {name=l37 lab=pg}
C {lab_wire.sym} 1180 100 0 1 {name=l38 lab=nrb}

C {lab_wire.sym} 1520 -300 0 1 {name=l39 lab=starve_src}
C {lab_pin.sym} 1440 -150 0 0 {name=l40 lab=pg}
C {lab_pin.sym} 1600 -150 0 1 {name=l41 lab=pg}
C {lab_wire.sym} 1480 0 0 1 {name=l42 lab=ncb}
C {lab_wire.sym} 1560 100 0 1 {name=l43 lab=nstarve}

C {lab_pin.sym} 1210 250 0 1 {name=l44 lab=vss}
C {lab_pin.sym} 1210 380 0 1 {name=l45 lab=vss}
C {lab_wire.sym} 1180 425 0 1 {name=l46 lab=nref_src}
C {lab_wire.sym} 1180 510 0 1 {name=l47 lab=nref_r1}
C {lab_wire.sym} 1180 590 0 1 {name=l48 lab=nref_r2}
C {lab_wire.sym} 1180 670 0 1 {name=l49 lab=nref_r3}
C {lab_wire.sym} 1180 750 0 1 {name=l50 lab=nref_r4}
C {lab_pin.sym} 1320 150 0 1 {name=l51 lab=irefp}
C {lab_pin.sym} 1350 250 0 1 {name=l52 lab=vss}
C {lab_wire.sym} 1320 320 0 1 {name=l53 lab=ci}
C {lab_pin.sym} 1350 380 0 1 {name=l54 lab=vss}
C {lab_wire.sym} 1215 320 0 0 {name=l84 lab=nref}
C {lab_wire.sym} 1320 425 0 1 {name=l55 lab=irefp_src}
C {lab_wire.sym} 1320 510 0 1 {name=l56 lab=irefp_r1}
C {lab_wire.sym} 1320 590 0 1 {name=l57 lab=irefp_r2}
C {lab_wire.sym} 1320 670 0 1 {name=l58 lab=irefp_r3}
C {lab_wire.sym} 1320 750 0 1 {name=l59 lab=irefp_r4}

C {lab_pin.sym} 1500 250 0 1 {name=l60 lab=vss}
C {lab_wire.sym} 1450 320 0 0 {name=l61 lab=ncol}
C {lab_pin.sym} 1740 250 0 1 {name=l62 lab=vss}
C {lab_pin.sym} 1680 250 0 0 {name=l63 lab=ncb}
C {lab_pin.sym} 1680 380 0 0 {name=l64 lab=ncol}
C {lab_wire.sym} 1720 320 0 1 {name=l65 lab=cs}
C {lab_wire.sym} 1720 100 0 1 {name=l66 lab=pstarve}

C {lab_pin.sym} 1900 -100 0 1 {name=l67 lab=ncol}
C {lab_pin.sym} 2080 -250 0 1 {name=l68 lab=pg}
C {lab_wire.sym} 2040 -200 0 1 {name=l69 lab=sense}
C {lab_pin.sym} 2020 -150 0 0 {name=l70 lab=vdd}
C {lab_wire.sym} 1940 -80 0 0 {name=l71 lab=x}
C {lab_pin.sym} 2040 50 0 0 {name=l72 lab=vss}
C {lab_wire.sym} 2260 100 0 1 {name=l73 lab=ncol_sense}
C {lab_pin.sym} 2220 380 0 0 {name=l74 lab=ncol}

C {lab_pin.sym} 2400 730 0 0 {name=l75 lab=da}
C {lab_pin.sym} 2440 730 0 0 {name=l76 lab=pg}
C {lab_pin.sym} 2480 730 0 0 {name=l77 lab=tail}
C {lab_pin.sym} 2520 730 0 0 {name=l78 lab=x}
C {lab_pin.sym} 2560 730 0 0 {name=l79 lab=ncb}
C {lab_pin.sym} 2600 730 0 0 {name=l80 lab=nref}
C {lab_pin.sym} 2640 730 0 0 {name=l81 lab=nrb}
C {lab_pin.sym} 2680 730 0 0 {name=l82 lab=ci}
C {lab_pin.sym} 2720 730 0 0 {name=l83 lab=cs}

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
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 380 -80 0 0 {name=Mld2
w=1.4u
l=28u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 380 0 0 {name=Mtail[1:2]
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 120 380 0 0 {name=Ct
model=cap_cmim
w=14.1u
l=14.1u
m=1
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 620 -200 0 0 {name=Mpass[1:5]
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 600 -520 0 0 {name=Rpass1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 600 -420 0 0 {name=Rpass2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 680 -520 0 0 {name=Rpass3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 680 -420 0 0 {name=Rpass4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/cap_cmim.sym} 520 100 0 0 {name=Cc
model=cap_cmim
w=16u
l=16u
m=1
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 520 200 0 0 {name=Rcomp1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 520 300 0 0 {name=Rcomp2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 520 400 0 0 {name=Rcomp3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -60 0 0 {name=Mirn1
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 880 -150 0 0 {name=Mirn2
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -60 0 1 {name=Mirn3
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 -150 0 1 {name=Mirn4
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 940 -560 0 0 {name=Rirn1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 940 -480 0 0 {name=Rirn2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 940 -400 0 0 {name=Rirn3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 940 -320 0 0 {name=Rirn4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 940 -240 0 0 {name=Rirn5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -60 0 0 {name=Mfp1
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1120 -150 0 0 {name=Mfp2
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -60 0 1 {name=Mfp3
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1240 -150 0 1 {name=Mfp4
w=5u
l=5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1180 -560 0 0 {name=Rfp1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 -480 0 0 {name=Rfp2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 -400 0 0 {name=Rfp3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 -320 0 0 {name=Rfp4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 -240 0 0 {name=Rfp5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_pmos.sym} 1460 -150 0 0 {name=Mfc
w=2u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -150 0 1 {name=Mfs[1:2]
w=2u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1520 -560 0 0 {name=Rstarve
w=0.5u
l=1029.3u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=3.33M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 380 0 0 {name=Mncol
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1460 250 0 0 {name=Mncb
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 380 0 0 {name=Mnref
w=1.4u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1180 470 0 0 {name=Rnref1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 550 0 0 {name=Rnref2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 630 0 0 {name=Rnref3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 710 0 0 {name=Rnref4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1180 790 0 0 {name=Rnref5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1160 250 0 0 {name=Mnrb
w=2u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 380 0 0 {name=Mirp
w=1.4u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/rhigh.sym} 1320 470 0 0 {name=Rirp1
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1320 550 0 0 {name=Rirp2
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1320 630 0 0 {name=Rirp3
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1320 710 0 0 {name=Rirp4
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/rhigh.sym} 1320 790 0 0 {name=Rirp5
w=0.5u
l=617.6u
model=rhigh
body=vss
spiceprefix=X
b=0
m=1
value=2M}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 250 0 0 {name=Mirpc
w=2u
l=4u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 380 0 0 {name=Mps[1:2]
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1700 250 0 0 {name=Mpsc[1:2]
w=0.5u
l=40u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1580 380 0 1 {name=Mnsd
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1700 -150 0 0 {name=Mpsd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1880 -150 0 0 {name=Msu
w=0.5u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -250 0 1 {name=Msense
w=0.5u
l=6u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2060 -150 0 1 {name=Msensen
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2240 380 0 0 {name=Mnsense
w=0.5u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2240 -250 0 0 {name=Mnsload
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/cap_cmim.sym} 2040 -10 0 0 {name=Cs
model=cap_cmim
w=6u
l=6u
m=1
spiceprefix=X}

C {capa.sym} 2400 760 0 0 {name=Cda
value=1f
m=1}
C {capa.sym} 2440 760 0 0 {name=Cpg
value=2f
m=1}
C {capa.sym} 2480 760 0 0 {name=Ctail
value=1f
m=1}
C {capa.sym} 2520 760 0 0 {name=Cx
value=1f
m=1}
C {capa.sym} 2560 760 0 0 {name=Cncb
value=1f
m=1}
C {capa.sym} 2600 760 0 0 {name=Cnref
value=1f
m=1}
C {capa.sym} 2640 760 0 0 {name=Cnrb
value=1f
m=1}
C {capa.sym} 2680 760 0 0 {name=Cci
value=1f
m=1}
C {capa.sym} 2720 760 0 0 {name=Ccs
value=1f
m=1}
