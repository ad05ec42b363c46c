v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {dac: typed out by tools/spice2sch.py from design/dac.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sump sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=sumn sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=d sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=db sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=irefn sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=irefp sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vdd sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vddh sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 0 0 0 {name=Mncb1
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mncb1_20_-30 lab=irefn}
C {lab_pin.sym} -20 0 0 0 {name=l_Mncb1_-20_0 lab=irefn}
C {lab_pin.sym} 20 30 0 0 {name=l_Mncb1_20_30 lab=nr}
C {lab_pin.sym} 20 0 0 0 {name=l_Mncb1_20_0 lab=vss}
T {NMOS reference: a diode of four unit-device copies under a diode of four unit-cascode copies, both fed by irefn. At the unit's current density the upper diode drops the unit cascode's Vgs, so the unit drain nu sits at nr, the reference's own drain: the mirror sees equal Vds. (A stacked cascode in triode left nd 67 mV below nu and the units 2.3% high.)} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mncb2
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mncb2_20_-30 lab=irefn}
C {lab_pin.sym} 400 0 0 0 {name=l_Mncb2_-20_0 lab=irefn}
C {lab_pin.sym} 440 30 0 0 {name=l_Mncb2_20_30 lab=nr}
C {lab_pin.sym} 440 0 0 0 {name=l_Mncb2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mncb3
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mncb3_20_-30 lab=irefn}
C {lab_pin.sym} 820 0 0 0 {name=l_Mncb3_-20_0 lab=irefn}
C {lab_pin.sym} 860 30 0 0 {name=l_Mncb3_20_30 lab=nr}
C {lab_pin.sym} 860 0 0 0 {name=l_Mncb3_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mncb4
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mncb4_20_-30 lab=irefn}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mncb4_-20_0 lab=irefn}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mncb4_20_30 lab=nr}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mncb4_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mnr1
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mnr1_20_-30 lab=nr}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mnr1_-20_0 lab=nr}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mnr1_20_30 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mnr1_20_0 lab=vss}
T {reference 10 nA, 2.5 nA a copy at gm/Id 27: 1 um wide against the 4 nm width spread, 80 um2 against Vt} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mnr2
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mnr2_20_-30 lab=nr}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mnr2_-20_0 lab=nr}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mnr2_20_30 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mnr2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mnr3
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Mnr3_20_-30 lab=nr}
C {lab_pin.sym} -20 260 0 0 {name=l_Mnr3_-20_0 lab=nr}
C {lab_pin.sym} 20 290 0 0 {name=l_Mnr3_20_30 lab=vss}
C {lab_pin.sym} 20 260 0 0 {name=l_Mnr3_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mnr4
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Mnr4_20_-30 lab=nr}
C {lab_pin.sym} 400 260 0 0 {name=l_Mnr4_-20_0 lab=nr}
C {lab_pin.sym} 440 290 0 0 {name=l_Mnr4_20_30 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l_Mnr4_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 260 0 0 {name=Mnu1
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 230 0 0 {name=l_Mnu1_20_-30 lab=nu}
C {lab_pin.sym} 820 260 0 0 {name=l_Mnu1_-20_0 lab=nr}
C {lab_pin.sym} 860 290 0 0 {name=l_Mnu1_20_30 lab=vss}
C {lab_pin.sym} 860 260 0 0 {name=l_Mnu1_20_0 lab=vss}
T {NMOS unit, 5 copies against the reference's 4 for I_D = 12.5 nA, 0.8% ratio spread} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=Mnu2
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mnu2_20_-30 lab=nu}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mnu2_-20_0 lab=nr}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mnu2_20_30 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mnu2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Mnu3
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Mnu3_20_-30 lab=nu}
C {lab_pin.sym} 1660 260 0 0 {name=l_Mnu3_-20_0 lab=nr}
C {lab_pin.sym} 1700 290 0 0 {name=l_Mnu3_20_30 lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l_Mnu3_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Mnu4
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mnu4_20_-30 lab=nu}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mnu4_-20_0 lab=nr}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mnu4_20_30 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mnu4_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mnu5
w=1u
l=80u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_Mnu5_20_-30 lab=nu}
C {lab_pin.sym} -20 520 0 0 {name=l_Mnu5_-20_0 lab=nr}
C {lab_pin.sym} 20 550 0 0 {name=l_Mnu5_20_30 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l_Mnu5_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=Mnc1
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l_Mnc1_20_-30 lab=no}
C {lab_pin.sym} 400 520 0 0 {name=l_Mnc1_-20_0 lab=irefn}
C {lab_pin.sym} 440 550 0 0 {name=l_Mnc1_20_30 lab=nu}
C {lab_pin.sym} 440 520 0 0 {name=l_Mnc1_20_0 lab=vss}
T {cascodes at low current density, so they shield the unit at ff_hot and still pass it at 0.34 V at ss_cold} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mnc2
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l_Mnc2_20_-30 lab=no}
C {lab_pin.sym} 820 520 0 0 {name=l_Mnc2_-20_0 lab=irefn}
C {lab_pin.sym} 860 550 0 0 {name=l_Mnc2_20_30 lab=nu}
C {lab_pin.sym} 860 520 0 0 {name=l_Mnc2_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=Mnc3
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l_Mnc3_20_-30 lab=no}
C {lab_pin.sym} 1240 520 0 0 {name=l_Mnc3_-20_0 lab=irefn}
C {lab_pin.sym} 1280 550 0 0 {name=l_Mnc3_20_30 lab=nu}
C {lab_pin.sym} 1280 520 0 0 {name=l_Mnc3_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=Mnc4
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l_Mnc4_20_-30 lab=no}
C {lab_pin.sym} 1660 520 0 0 {name=l_Mnc4_-20_0 lab=irefn}
C {lab_pin.sym} 1700 550 0 0 {name=l_Mnc4_20_30 lab=nu}
C {lab_pin.sym} 1700 520 0 0 {name=l_Mnc4_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=Mnc5
w=1u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l_Mnc5_20_-30 lab=no}
C {lab_pin.sym} 2080 520 0 0 {name=l_Mnc5_-20_0 lab=irefn}
C {lab_pin.sym} 2120 550 0 0 {name=l_Mnc5_20_30 lab=nu}
C {lab_pin.sym} 2120 520 0 0 {name=l_Mnc5_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mnsp
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_Mnsp_20_-30 lab=sump}
C {lab_pin.sym} -20 780 0 0 {name=l_Mnsp_-20_0 lab=gnp}
C {lab_pin.sym} 20 810 0 0 {name=l_Mnsp_20_30 lab=no}
C {lab_pin.sym} 20 780 0 0 {name=l_Mnsp_20_0 lab=vss}
T {NMOS steering small switches, gate at vdd leaves 0.17 V of Vgs at a 0.64 V summing node} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Mnsn
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l_Mnsn_20_-30 lab=sumn}
C {lab_pin.sym} 400 780 0 0 {name=l_Mnsn_-20_0 lab=gnn}
C {lab_pin.sym} 440 810 0 0 {name=l_Mnsn_20_30 lab=no}
C {lab_pin.sym} 440 780 0 0 {name=l_Mnsn_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=Mprt1
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l_Mprt1_20_30 lab=irefp}
C {lab_pin.sym} 820 780 0 0 {name=l_Mprt1_-20_0 lab=irefp}
C {lab_pin.sym} 860 750 0 0 {name=l_Mprt1_20_-30 lab=pr}
C {lab_pin.sym} 860 780 0 0 {name=l_Mprt1_20_0 lab=vddh}
T {PMOS reference on vddh, self-cascoded diode sunk by irefp four copies of the unit's composite device, so a unit of five copies carries 12.5 nA top 5x weaker than bottom} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Mprt2
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mprt2_20_30 lab=irefp}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mprt2_-20_0 lab=irefp}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mprt2_20_-30 lab=pr}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mprt2_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=Mprt3
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mprt3_20_30 lab=irefp}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mprt3_-20_0 lab=irefp}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mprt3_20_-30 lab=pr}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mprt3_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=Mprt4
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l_Mprt4_20_30 lab=irefp}
C {lab_pin.sym} 2080 780 0 0 {name=l_Mprt4_-20_0 lab=irefp}
C {lab_pin.sym} 2120 750 0 0 {name=l_Mprt4_20_-30 lab=pr}
C {lab_pin.sym} 2120 780 0 0 {name=l_Mprt4_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mprb1
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_Mprb1_20_30 lab=pr}
C {lab_pin.sym} -20 1040 0 0 {name=l_Mprb1_-20_0 lab=irefp}
C {lab_pin.sym} 20 1010 0 0 {name=l_Mprb1_20_-30 lab=vddh}
C {lab_pin.sym} 20 1040 0 0 {name=l_Mprb1_20_0 lab=vddh}
T {bottom, composite L 48u, 2.5 nA a copy, 1 um wide for a 0.5% ratio spread} 40 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Mprb2
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mprb2_20_30 lab=pr}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mprb2_-20_0 lab=irefp}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mprb2_20_-30 lab=vddh}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mprb2_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=Mprb3
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l_Mprb3_20_30 lab=pr}
C {lab_pin.sym} 820 1040 0 0 {name=l_Mprb3_-20_0 lab=irefp}
C {lab_pin.sym} 860 1010 0 0 {name=l_Mprb3_20_-30 lab=vddh}
C {lab_pin.sym} 860 1040 0 0 {name=l_Mprb3_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=Mprb4
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_Mprb4_20_30 lab=pr}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Mprb4_-20_0 lab=irefp}
C {lab_pin.sym} 1280 1010 0 0 {name=l_Mprb4_20_-30 lab=vddh}
C {lab_pin.sym} 1280 1040 0 0 {name=l_Mprb4_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=Mpub1
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l_Mpub1_20_30 lab=pu}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Mpub1_-20_0 lab=irefp}
C {lab_pin.sym} 1700 1010 0 0 {name=l_Mpub1_20_-30 lab=vddh}
C {lab_pin.sym} 1700 1040 0 0 {name=l_Mpub1_20_0 lab=vddh}
T {PMOS unit, 5 copies against the reference's 4 for I_D = 12.5 nA} 1720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1040 0 0 {name=Mpub2
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1070 0 0 {name=l_Mpub2_20_30 lab=pu}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Mpub2_-20_0 lab=irefp}
C {lab_pin.sym} 2120 1010 0 0 {name=l_Mpub2_20_-30 lab=vddh}
C {lab_pin.sym} 2120 1040 0 0 {name=l_Mpub2_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mpub3
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_Mpub3_20_30 lab=pu}
C {lab_pin.sym} -20 1300 0 0 {name=l_Mpub3_-20_0 lab=irefp}
C {lab_pin.sym} 20 1270 0 0 {name=l_Mpub3_20_-30 lab=vddh}
C {lab_pin.sym} 20 1300 0 0 {name=l_Mpub3_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=Mpub4
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l_Mpub4_20_30 lab=pu}
C {lab_pin.sym} 400 1300 0 0 {name=l_Mpub4_-20_0 lab=irefp}
C {lab_pin.sym} 440 1270 0 0 {name=l_Mpub4_20_-30 lab=vddh}
C {lab_pin.sym} 440 1300 0 0 {name=l_Mpub4_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=Mpub5
w=1u
l=8u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l_Mpub5_20_30 lab=pu}
C {lab_pin.sym} 820 1300 0 0 {name=l_Mpub5_-20_0 lab=irefp}
C {lab_pin.sym} 860 1270 0 0 {name=l_Mpub5_20_-30 lab=vddh}
C {lab_pin.sym} 860 1300 0 0 {name=l_Mpub5_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=Mput1
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l_Mput1_20_30 lab=po}
C {lab_pin.sym} 1240 1300 0 0 {name=l_Mput1_-20_0 lab=irefp}
C {lab_pin.sym} 1280 1270 0 0 {name=l_Mput1_20_-30 lab=pu}
C {lab_pin.sym} 1280 1300 0 0 {name=l_Mput1_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1300 0 0 {name=Mput2
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1330 0 0 {name=l_Mput2_20_30 lab=po}
C {lab_pin.sym} 1660 1300 0 0 {name=l_Mput2_-20_0 lab=irefp}
C {lab_pin.sym} 1700 1270 0 0 {name=l_Mput2_20_-30 lab=pu}
C {lab_pin.sym} 1700 1300 0 0 {name=l_Mput2_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mput3
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l_Mput3_20_30 lab=po}
C {lab_pin.sym} 2080 1300 0 0 {name=l_Mput3_-20_0 lab=irefp}
C {lab_pin.sym} 2120 1270 0 0 {name=l_Mput3_20_-30 lab=pu}
C {lab_pin.sym} 2120 1300 0 0 {name=l_Mput3_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mput4
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_Mput4_20_30 lab=po}
C {lab_pin.sym} -20 1560 0 0 {name=l_Mput4_-20_0 lab=irefp}
C {lab_pin.sym} 20 1530 0 0 {name=l_Mput4_20_-30 lab=pu}
C {lab_pin.sym} 20 1560 0 0 {name=l_Mput4_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1560 0 0 {name=Mput5
w=1u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1590 0 0 {name=l_Mput5_20_30 lab=po}
C {lab_pin.sym} 400 1560 0 0 {name=l_Mput5_-20_0 lab=irefp}
C {lab_pin.sym} 440 1530 0 0 {name=l_Mput5_20_-30 lab=pu}
C {lab_pin.sym} 440 1560 0 0 {name=l_Mput5_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=Mpsn
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l_Mpsn_20_30 lab=sumn}
C {lab_pin.sym} 820 1560 0 0 {name=l_Mpsn_-20_0 lab=ha}
C {lab_pin.sym} 860 1530 0 0 {name=l_Mpsn_20_-30 lab=po}
C {lab_pin.sym} 860 1560 0 0 {name=l_Mpsn_20_0 lab=vddh}
T {PMOS steering, gates at vddh level small switches, fully on with the gate at 0} 880 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1560 0 0 {name=Mpsp
w=0.5u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1590 0 0 {name=l_Mpsp_20_30 lab=sump}
C {lab_pin.sym} 1240 1560 0 0 {name=l_Mpsp_-20_0 lab=hb}
C {lab_pin.sym} 1280 1530 0 0 {name=l_Mpsp_20_-30 lab=po}
C {lab_pin.sym} 1280 1560 0 0 {name=l_Mpsp_20_0 lab=vddh}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=Mdpn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l_Mdpn_20_-30 lab=gnp}
C {lab_pin.sym} 1660 1560 0 0 {name=l_Mdpn_-20_0 lab=db}
C {lab_pin.sym} 1700 1590 0 0 {name=l_Mdpn_20_30 lab=vss}
C {lab_pin.sym} 1700 1560 0 0 {name=l_Mdpn_20_0 lab=vss}
T {NMOS switch drivers on vdd minimum inverters, the switch gates are a few fF} 1720 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=Mdpp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l_Mdpp_20_30 lab=gnp}
C {lab_pin.sym} 2080 1560 0 0 {name=l_Mdpp_-20_0 lab=db}
C {lab_pin.sym} 2120 1530 0 0 {name=l_Mdpp_20_-30 lab=vdd}
C {lab_pin.sym} 2120 1560 0 0 {name=l_Mdpp_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=Mdnn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_Mdnn_20_-30 lab=gnn}
C {lab_pin.sym} -20 1820 0 0 {name=l_Mdnn_-20_0 lab=d}
C {lab_pin.sym} 20 1850 0 0 {name=l_Mdnn_20_30 lab=vss}
C {lab_pin.sym} 20 1820 0 0 {name=l_Mdnn_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=Mdnp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1850 0 0 {name=l_Mdnp_20_30 lab=gnn}
C {lab_pin.sym} 400 1820 0 0 {name=l_Mdnp_-20_0 lab=d}
C {lab_pin.sym} 440 1790 0 0 {name=l_Mdnp_20_-30 lab=vdd}
C {lab_pin.sym} 440 1820 0 0 {name=l_Mdnp_20_0 lab=vdd}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 1820 0 0 {name=Mla
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 1790 0 0 {name=l_Mla_20_-30 lab=ha}
C {lab_pin.sym} 820 1820 0 0 {name=l_Mla_-20_0 lab=d}
C {lab_pin.sym} 860 1850 0 0 {name=l_Mla_20_30 lab=vss}
C {lab_pin.sym} 860 1820 0 0 {name=l_Mla_20_0 lab=vss}
T {level shifter to vddh pull-downs with vdd on the gate overpower the long pull-ups at ss_cold} 880 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=Mlb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l_Mlb_20_-30 lab=hb}
C {lab_pin.sym} 1240 1820 0 0 {name=l_Mlb_-20_0 lab=db}
C {lab_pin.sym} 1280 1850 0 0 {name=l_Mlb_20_30 lab=vss}
C {lab_pin.sym} 1280 1820 0 0 {name=l_Mlb_20_0 lab=vss}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=Mlc
w=0.22u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 0 {name=l_Mlc_20_30 lab=ha}
C {lab_pin.sym} 1660 1820 0 0 {name=l_Mlc_-20_0 lab=hb}
C {lab_pin.sym} 1700 1790 0 0 {name=l_Mlc_20_-30 lab=vddh}
C {lab_pin.sym} 1700 1820 0 0 {name=l_Mlc_20_0 lab=vddh}
T {weak cross-coupled pull-ups} 1720 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1820 0 0 {name=Mld
w=0.22u
l=0.5u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1850 0 0 {name=l_Mld_20_30 lab=hb}
C {lab_pin.sym} 2080 1820 0 0 {name=l_Mld_-20_0 lab=ha}
C {lab_pin.sym} 2120 1790 0 0 {name=l_Mld_20_-30 lab=vddh}
C {lab_pin.sym} 2120 1820 0 0 {name=l_Mld_20_0 lab=vddh}
C {capa.sym} 0 2080 0 0 {name=Cnr
value=1f
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l_Cnr_0_-30 lab=nr}
C {lab_pin.sym} 0 2110 0 0 {name=l_Cnr_0_30 lab=vss}
T {wire-load estimates} 40 2005 0 0 0.18 0.18 {}
C {capa.sym} 420 2080 0 0 {name=Cnu
value=2f
m=1}
C {lab_pin.sym} 420 2050 0 0 {name=l_Cnu_0_-30 lab=nu}
C {lab_pin.sym} 420 2110 0 0 {name=l_Cnu_0_30 lab=vss}
C {capa.sym} 840 2080 0 0 {name=Cno
value=2f
m=1}
C {lab_pin.sym} 840 2050 0 0 {name=l_Cno_0_-30 lab=no}
C {lab_pin.sym} 840 2110 0 0 {name=l_Cno_0_30 lab=vss}
C {capa.sym} 1260 2080 0 0 {name=Cpr
value=1f
m=1}
C {lab_pin.sym} 1260 2050 0 0 {name=l_Cpr_0_-30 lab=pr}
C {lab_pin.sym} 1260 2110 0 0 {name=l_Cpr_0_30 lab=vss}
C {capa.sym} 1680 2080 0 0 {name=Cpu
value=2f
m=1}
C {lab_pin.sym} 1680 2050 0 0 {name=l_Cpu_0_-30 lab=pu}
C {lab_pin.sym} 1680 2110 0 0 {name=l_Cpu_0_30 lab=vss}
C {capa.sym} 2100 2080 0 0 {name=Cpo
value=2f
m=1}
C {lab_pin.sym} 2100 2050 0 0 {name=l_Cpo_0_-30 lab=po}
C {lab_pin.sym} 2100 2110 0 0 {name=l_Cpo_0_30 lab=vss}
C {capa.sym} 0 2340 0 0 {name=Cgnp
value=1f
m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l_Cgnp_0_-30 lab=gnp}
C {lab_pin.sym} 0 2370 0 0 {name=l_Cgnp_0_30 lab=vss}
C {capa.sym} 420 2340 0 0 {name=Cgnn
value=1f
m=1}
C {lab_pin.sym} 420 2310 0 0 {name=l_Cgnn_0_-30 lab=gnn}
C {lab_pin.sym} 420 2370 0 0 {name=l_Cgnn_0_30 lab=vss}
C {capa.sym} 840 2340 0 0 {name=Cha
value=1f
m=1}
C {lab_pin.sym} 840 2310 0 0 {name=l_Cha_0_-30 lab=ha}
C {lab_pin.sym} 840 2370 0 0 {name=l_Cha_0_30 lab=vss}
C {capa.sym} 1260 2340 0 0 {name=Chb
value=1f
m=1}
C {lab_pin.sym} 1260 2310 0 0 {name=l_Chb_0_-30 lab=hb}
C {lab_pin.sym} 1260 2370 0 0 {name=l_Chb_0_30 lab=vss}
