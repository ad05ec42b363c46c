v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -240 3440 -240 3440 2140 0 2140 0 -240 {}
T {cmfb: replica-biased inverter CM sensing and push-pull correction} 40 -220 0 0 0.4 0.4 {}

T {vdd/2 reference} 100 -110 0 0 0.3 0.3 {}
T {nrail servo} 560 -110 0 0 0.3 0.3 {}
T {NMOS halves of the replica and sense inverters} 1360 -110 0 0 0.3 0.3 {}
T {sink path} 2240 -110 0 0 0.3 0.3 {}
T {correction on the outputs} 2600 -110 0 0 0.3 0.3 {}
T {The replica current is mirrored twice and compared with the target at nserv, which drives
the rail device. A flipped follower would hold the replica drain at the rail device's Vgs,
which at ff_hot is only 10 mV above nrail.} 560 -70 0 0 0.2 0.2 {}

N 80 0 3000 0 {lab=vdd}
N 80 900 3000 900 {lab=vss}
C {iopin.sym} 80 0 0 1 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} 80 900 0 1 {name=p7 lab=vss sim_pinnumber=7}

T {Each diode sits in its own well with bulk
on source, so equal currents give ref = vdd/2
at every corner. Long and narrow for 3 nA
at tt (0.2 nA ss_cold, 12 nA ff_hot)} 200 225 0 0 0.2 0.2 {}
T {matched to Mrefu} 250 555 0 0 0.2 0.2 {}

N 160 0 160 300 {lab=vdd}
N 160 330 160 300 {lab=vdd}
N 160 360 160 530 {lab=ref}
N 160 560 160 530 {lab=ref}
N 160 590 160 900 {lab=vss}
N 120 330 120 400 {lab=ref}
N 120 400 160 400 {lab=ref}
N 120 560 120 640 {lab=vss}
N 120 640 160 640 {lab=vss}
N 160 450 240 450 {lab=ref}
C {lab_pin.sym} 240 450 0 1 {name=l1 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 330 0 0 {name=Mrefu
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 140 560 0 0 {name=Mrefl
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}

T {two units, 1:1} 640 200 0 0 0.2 0.2 {}
T {unit NMOS diode} 700 770 0 0 0.2 0.2 {}
T {target, 4.5 nA at tt (3.4 nA ss_cold,
6.5 nA ff_hot) from pstarve} 940 140 0 0 0.2 0.2 {}
T {1:1} 935 760 0 0 0.2 0.2 {}
T {73 fF puts the servo's dominant
pole below its mirror poles} 990 825 0 0 0.2 0.2 {}

N 620 0 620 120 {lab=vdd}
N 620 150 620 120 {lab=vdd}
N 620 180 620 750 {lab=nmid}
N 620 810 620 900 {lab=vss}
N 620 780 620 810 {lab=vss}
N 580 780 580 700 {lab=nmid}
N 580 700 620 700 {lab=nmid}
N 620 700 820 700 {lab=nmid}
N 820 700 820 780 {lab=nmid}
N 580 150 580 230 {lab=nrep}
N 580 230 1400 230 {lab=nrep}
C {lab_wire.sym} 720 700 0 0 {name=l2 lab=nmid}
C {lab_wire.sym} 1100 230 0 0 {name=l3 lab=nrep}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 150 0 0 {name=Mnrepc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 780 0 0 {name=Mnmidd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 860 0 860 120 {lab=vdd}
N 860 150 860 120 {lab=vdd}
N 860 180 860 750 {lab=nserv}
N 860 810 860 900 {lab=vss}
N 860 780 860 810 {lab=vss}
N 800 150 820 150 {lab=pstarve}
C {ipin.sym} 800 150 0 0 {name=p5 lab=pstarve sim_pinnumber=5}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 150 0 0 {name=Mntgt
w=0.5u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=Mnmidc
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 860 640 1160 640 {lab=nserv}
N 980 640 980 670 {lab=nserv}
N 980 730 980 900 {lab=vss}
C {lab_wire.sym} 1080 640 0 0 {name=l4 lab=nserv}
C {sg13g2_pr/cap_cmim.sym} 980 700 0 0 {name=Cnserv text_size_5=0
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}

T {13 nA at balance (9.8 nA ss_cold,
17 nA ff_hot), nrail 0.20 V at ss_cold} 1280 625 0 0 0.2 0.2 {}
T {five nstarve units cap the rail at 100 nA,
so a large differential output cannot
draw microamps} 1280 765 0 0 0.2 0.2 {}

N 1200 540 1200 610 {lab=nrail}
N 1200 670 1200 750 {lab=ncap}
N 1200 810 1200 900 {lab=vss}
N 1200 780 1200 810 {lab=vss}
N 1140 780 1160 780 {lab=nstarve}
C {lab_pin.sym} 1200 710 0 1 {name=l5 lab=ncap}
C {ipin.sym} 1140 780 0 0 {name=p4 lab=nstarve sim_pinnumber=4}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 640 0 0 {name=Mnrail
w=0.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 640 0 1 {name=l6 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1180 780 0 0 {name=Mncap
w=2.5u
l=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 1200 540 2000 540 {lab=nrail}
C {lab_wire.sym} 1320 540 0 0 {name=l7 lab=nrail}

T {two PMOS units, as
the pstarve reference} 1520 135 0 0 0.18 0.18 {}
T {matched to Msenpn, drain
on a diode like the sense halves} 1460 495 0 0 0.18 0.18 {}

N 1440 0 1440 120 {lab=vdd}
N 1440 150 1440 120 {lab=vdd}
N 1440 180 1440 420 {lab=nrep}
N 1440 480 1440 540 {lab=nrail}
N 1400 150 1400 230 {lab=nrep}
N 1400 230 1440 230 {lab=nrep}
N 1360 450 1400 450 {lab=ref}
C {lab_pin.sym} 1360 450 0 0 {name=l8 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 150 0 0 {name=Mnrepd
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 450 0 0 {name=Mrepn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1440 450 0 1 {name=l9 lab=vss text_size_0=0.15}

T {takes 1.5 replica currents
off the 2 of both NMOS
halves, so a quarter of the
sense current is mirrored
at balance and every
change passes in full} 1810 115 0 0 0.18 0.18 {}
T {4.3 nA at its trip point, Vgs 0.20 V
at ss_cold and 0.08 V at ff_hot,
2 um2 against offset} 1720 580 0 0 0.2 0.2 {}

N 1440 230 1660 230 {lab=nrep}
N 1660 230 1660 150 {lab=nrep}
N 1700 0 1700 120 {lab=vdd}
N 1700 150 1700 120 {lab=vdd}
N 1700 180 1700 420 {lab=ndrain}
N 1700 480 1700 540 {lab=nrail}
N 1620 450 1660 450 {lab=outp}
C {lab_pin.sym} 1620 450 0 0 {name=l10 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 150 0 0 {name=Mnsub
w=1.5u
l=2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 450 0 0 {name=Msenpn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 450 0 1 {name=l11 lab=vss text_size_0=0.15}

T {unit diode, 2.2 nA
at balance} 2080 140 0 0 0.2 0.2 {}
T {matched to Msenpn} 2020 580 0 0 0.2 0.2 {}

N 2000 0 2000 120 {lab=vdd}
N 2000 150 2000 120 {lab=vdd}
N 2000 180 2000 420 {lab=ndrain}
N 2000 480 2000 540 {lab=nrail}
N 1700 300 2000 300 {lab=ndrain}
N 1960 150 1960 260 {lab=ndrain}
N 1960 260 2000 260 {lab=ndrain}
N 1920 450 1960 450 {lab=outn}
C {lab_wire.sym} 1850 300 0 0 {name=l12 lab=ndrain}
C {lab_pin.sym} 1920 450 0 0 {name=l13 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 150 0 0 {name=Mndrd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 450 0 0 {name=Msennn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2000 450 0 1 {name=l14 lab=vss text_size_0=0.15}

T {1:2 into the cmn diode} 2380 140 0 0 0.2 0.2 {}
T {unit diode of the sinks} 2380 770 0 0 0.2 0.2 {}

N 2000 260 2260 260 {lab=ndrain}
N 2260 260 2260 150 {lab=ndrain}
N 2300 0 2300 120 {lab=vdd}
N 2300 150 2300 120 {lab=vdd}
N 2300 180 2300 750 {lab=cmn}
N 2300 810 2300 900 {lab=vss}
N 2300 780 2300 810 {lab=vss}
N 2260 780 2260 700 {lab=cmn}
N 2260 700 2300 700 {lab=cmn}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 150 0 0 {name=Mndrc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 780 0 0 {name=Mcmnd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2300 700 2640 700 {lab=cmn}
N 2640 700 2640 780 {lab=cmn}
C {lab_wire.sym} 2450 700 0 0 {name=l15 lab=cmn}

T {1:2 from the cmc diode,
12 nA a side at balance,
matched pair} 3110 135 0 0 0.2 0.2 {}
T {1:2 from the cmn diode,
11 nA a side at balance,
matched pair} 3110 765 0 0 0.2 0.2 {}

N 2680 0 2680 120 {lab=vdd}
N 2680 150 2680 120 {lab=vdd}
N 2680 180 2680 750 {lab=outp}
N 2680 810 2680 900 {lab=vss}
N 2680 780 2680 810 {lab=vss}
N 2580 80 2640 80 {lab=cmc}
N 2640 80 2640 150 {lab=cmc}
N 2640 80 2900 80 {lab=cmc}
N 2900 80 2900 150 {lab=cmc}
N 2640 780 2640 850 {lab=cmn}
N 2640 850 2900 850 {lab=cmn}
N 2900 850 2900 780 {lab=cmn}
N 2680 465 2760 465 {lab=outp}
C {lab_pin.sym} 2580 80 0 0 {name=l16 lab=cmc}
C {iopin.sym} 2760 465 0 0 {name=p1 lab=outp sim_pinnumber=1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2660 150 0 0 {name=Msrcp
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2660 780 0 0 {name=Msnkp
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 2940 0 2940 120 {lab=vdd}
N 2940 150 2940 120 {lab=vdd}
N 2940 180 2940 750 {lab=outn}
N 2940 810 2940 900 {lab=vss}
N 2940 780 2940 810 {lab=vss}
N 2940 465 3020 465 {lab=outn}
C {iopin.sym} 3020 465 0 0 {name=p2 lab=outn sim_pinnumber=2}
C {sg13g2_pr/sg13_lv_pmos.sym} 2920 150 0 0 {name=Msrcn
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2920 780 0 0 {name=Msnkn
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}

T {prail servo} 560 1040 0 0 0.3 0.3 {}
T {PMOS halves of the replica and sense inverters} 1360 1040 0 0 0.3 0.3 {}
T {source path} 2240 1040 0 0 0.3 0.3 {}

N 80 1150 2400 1150 {lab=vdd}
N 80 2050 3380 2050 {lab=vss}
C {lab_pin.sym} 80 1150 0 0 {name=l17 lab=vdd}
C {lab_pin.sym} 80 2050 0 0 {name=l18 lab=vss}

T {unit PMOS diode} 700 1290 0 0 0.2 0.2 {}
T {1:1} 940 1290 0 0 0.2 0.2 {}
T {two units, 1:1} 640 1960 0 0 0.2 0.2 {}
T {copy of the nrail replica current, so both
replica halves carry the same current and
the trip point does not move with a
mismatch of two separate targets} 1080 1880 0 0 0.2 0.2 {}
T {same as Cnserv} 1075 1545 0 0 0.2 0.2 {}

N 620 1150 620 1270 {lab=vdd}
N 620 1300 620 1270 {lab=vdd}
N 620 1330 620 1870 {lab=pmid}
N 620 1930 620 2050 {lab=vss}
N 620 1900 620 1930 {lab=vss}
N 580 1300 580 1380 {lab=pmid}
N 580 1380 620 1380 {lab=pmid}
N 620 1380 820 1380 {lab=pmid}
N 820 1380 820 1300 {lab=pmid}
N 580 1900 580 1820 {lab=prep}
N 580 1820 1400 1820 {lab=prep}
C {lab_wire.sym} 720 1380 0 0 {name=l19 lab=pmid}
C {lab_wire.sym} 1250 1820 0 0 {name=l20 lab=prep}
C {sg13g2_pr/sg13_lv_pmos.sym} 600 1300 0 0 {name=Mpmidd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 600 1900 0 0 {name=Mprepc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 860 1150 860 1270 {lab=vdd}
N 860 1300 860 1270 {lab=vdd}
N 860 1330 860 1870 {lab=pserv}
N 860 1930 860 2050 {lab=vss}
N 860 1900 860 1930 {lab=vss}
N 780 1900 820 1900 {lab=nmid}
C {lab_pin.sym} 780 1900 0 0 {name=l21 lab=nmid}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=Mpmidc
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1900 0 0 {name=Mptgt
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

N 860 1440 1160 1440 {lab=pserv}
N 1060 1440 1060 1470 {lab=pserv}
N 1060 1530 1060 2050 {lab=vss}
C {lab_wire.sym} 960 1440 0 0 {name=l22 lab=pserv}
C {sg13g2_pr/cap_cmim.sym} 1060 1500 0 0 {name=Cpserv text_size_5=0
model=cap_cmim
w=7u
l=7u
m=1
spiceprefix=X}

T {five pstarve units cap the rail at 100 nA} 1280 1290 0 0 0.2 0.2 {}
T {13 nA at balance, with 0.115 V across
it and Mpcap at ss_cold} 1280 1425 0 0 0.2 0.2 {}

N 1200 1150 1200 1270 {lab=vdd}
N 1200 1300 1200 1270 {lab=vdd}
N 1200 1330 1200 1410 {lab=pcap}
N 1200 1470 1200 1510 {lab=prail}
N 1120 1300 1160 1300 {lab=pstarve}
C {lab_pin.sym} 1120 1300 0 0 {name=l23 lab=pstarve}
C {lab_pin.sym} 1200 1370 0 1 {name=l24 lab=pcap}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1300 0 0 {name=Mpcap
w=2.5u
l=2u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1180 1440 0 0 {name=Mprail
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1200 1440 0 1 {name=l25 lab=vdd text_size_0=0.15}

N 1200 1510 2000 1510 {lab=prail}
C {lab_wire.sym} 1320 1510 0 0 {name=l26 lab=prail}

T {matched to Msenpp, drain
on a diode like the sense halves} 1460 1660 0 0 0.18 0.18 {}
T {two NMOS units} 1520 1890 0 0 0.2 0.2 {}

N 1440 1510 1440 1570 {lab=prail}
N 1440 1600 1440 1570 {lab=prail}
N 1440 1630 1440 1870 {lab=prep}
N 1440 1930 1440 2050 {lab=vss}
N 1440 1900 1440 1930 {lab=vss}
N 1400 1900 1400 1820 {lab=prep}
N 1400 1820 1440 1820 {lab=prep}
N 1360 1600 1400 1600 {lab=ref}
C {lab_pin.sym} 1360 1600 0 0 {name=l27 lab=ref}
C {sg13g2_pr/sg13_lv_pmos.sym} 1420 1600 0 0 {name=Mrepp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1420 1900 0 0 {name=Mprepd
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}

T {Vsg 0.29 V at ss_cold, which leaves
0.115 V for the prail devices,
2 um2 against offset} 1720 1650 0 0 0.2 0.2 {}
T {mirror image of Mnsub} 1780 1890 0 0 0.2 0.2 {}

N 1440 1820 1660 1820 {lab=prep}
N 1660 1820 1660 1900 {lab=prep}
N 1700 1510 1700 1570 {lab=prail}
N 1700 1600 1700 1570 {lab=prail}
N 1700 1630 1700 1870 {lab=pdrain}
N 1700 1930 1700 2050 {lab=vss}
N 1700 1900 1700 1930 {lab=vss}
N 1620 1600 1660 1600 {lab=outp}
C {lab_pin.sym} 1620 1600 0 0 {name=l28 lab=outp}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1600 0 0 {name=Msenpp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1900 0 0 {name=Mpsub
w=1.5u
l=2u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}

T {matched to Msenpp} 2020 1660 0 0 0.2 0.2 {}
T {unit diode, 2.2 nA
at balance} 2080 1890 0 0 0.2 0.2 {}

N 2000 1510 2000 1570 {lab=prail}
N 2000 1600 2000 1570 {lab=prail}
N 2000 1630 2000 1870 {lab=pdrain}
N 2000 1930 2000 2050 {lab=vss}
N 2000 1900 2000 1930 {lab=vss}
N 1700 1750 2000 1750 {lab=pdrain}
N 1960 1900 1960 1790 {lab=pdrain}
N 1960 1790 2000 1790 {lab=pdrain}
N 1920 1600 1960 1600 {lab=outn}
C {lab_wire.sym} 1850 1750 0 0 {name=l29 lab=pdrain}
C {lab_pin.sym} 1920 1600 0 0 {name=l30 lab=outn}
C {sg13g2_pr/sg13_lv_pmos.sym} 1980 1600 0 0 {name=Msennp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1980 1900 0 0 {name=Mpdrd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}

T {unit diode of the sources} 2380 1290 0 0 0.2 0.2 {}
T {1:2 into the cmc diode} 2380 1890 0 0 0.2 0.2 {}

N 2000 1790 2260 1790 {lab=pdrain}
N 2260 1790 2260 1900 {lab=pdrain}
N 2300 1150 2300 1270 {lab=vdd}
N 2300 1300 2300 1270 {lab=vdd}
N 2300 1330 2300 1870 {lab=cmc}
N 2300 1930 2300 2050 {lab=vss}
N 2300 1900 2300 1930 {lab=vss}
N 2260 1300 2260 1380 {lab=cmc}
N 2260 1380 2300 1380 {lab=cmc}
N 2300 1600 2400 1600 {lab=cmc}
C {opin.sym} 2400 1600 0 0 {name=p3 lab=cmc sim_pinnumber=3}
C {sg13g2_pr/sg13_lv_pmos.sym} 2280 1300 0 0 {name=Mcmcd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2280 1900 0 0 {name=Mpdrc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}

T {wire loads} 2620 1520 0 0 0.3 0.3 {}

N 2660 1760 3380 1760 {lab=vss}
N 3380 1760 3380 2050 {lab=vss}

C {capa.sym} 2660 1650 0 0 {name=Cref
value=1f
m=1}
C {lab_pin.sym} 2660 1620 0 0 {name=l31 lab=ref}
N 2660 1680 2660 1760 {lab=vss}
C {capa.sym} 2770 1650 0 0 {name=Cnrail
value=2f
m=1}
C {lab_pin.sym} 2770 1620 0 0 {name=l32 lab=nrail}
N 2770 1680 2770 1760 {lab=vss}
C {capa.sym} 2880 1650 0 0 {name=Cprail
value=2f
m=1}
C {lab_pin.sym} 2880 1620 0 0 {name=l33 lab=prail}
N 2880 1680 2880 1760 {lab=vss}
C {capa.sym} 2990 1650 0 0 {name=Cncap
value=0.5f
m=1}
C {lab_pin.sym} 2990 1620 0 0 {name=l34 lab=ncap}
N 2990 1680 2990 1760 {lab=vss}
C {capa.sym} 3100 1650 0 0 {name=Cpcap
value=0.5f
m=1}
C {lab_pin.sym} 3100 1620 0 0 {name=l35 lab=pcap}
N 3100 1680 3100 1760 {lab=vss}
C {capa.sym} 3210 1650 0 0 {name=Cndrain
value=1f
m=1}
C {lab_pin.sym} 3210 1620 0 0 {name=l36 lab=ndrain}
N 3210 1680 3210 1760 {lab=vss}
C {capa.sym} 3320 1650 0 0 {name=Cpdrain
value=1f
m=1}
C {lab_pin.sym} 3320 1620 0 0 {name=l37 lab=pdrain}
N 3320 1680 3320 1760 {lab=vss}

C {capa.sym} 2660 1900 0 0 {name=Cnrep
value=0.5f
m=1}
C {lab_pin.sym} 2660 1870 0 0 {name=l38 lab=nrep}
N 2660 1930 2660 2050 {lab=vss}
C {capa.sym} 2770 1900 0 0 {name=Cprep
value=0.5f
m=1}
C {lab_pin.sym} 2770 1870 0 0 {name=l39 lab=prep}
N 2770 1930 2770 2050 {lab=vss}
C {capa.sym} 2880 1900 0 0 {name=Cnmid
value=0.5f
m=1}
C {lab_pin.sym} 2880 1870 0 0 {name=l40 lab=nmid}
N 2880 1930 2880 2050 {lab=vss}
C {capa.sym} 2990 1900 0 0 {name=Cpmid
value=0.5f
m=1}
C {lab_pin.sym} 2990 1870 0 0 {name=l41 lab=pmid}
N 2990 1930 2990 2050 {lab=vss}
C {capa.sym} 3100 1900 0 0 {name=Ccmn
value=1f
m=1}
C {lab_pin.sym} 3100 1870 0 0 {name=l42 lab=cmn}
N 3100 1930 3100 2050 {lab=vss}
C {capa.sym} 3210 1900 0 0 {name=Ccmc
value=1f
m=1}
C {lab_pin.sym} 3210 1870 0 0 {name=l43 lab=cmc}
N 3210 1930 3210 2050 {lab=vss}
