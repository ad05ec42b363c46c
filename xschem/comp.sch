v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
P 4 5 0 -880 3260 -880 3260 1280 0 1280 0 -880 {}
T {comp: double-tail comparator, NOR latch, delayed-edge sampler and clock buffer} 40 -860 0 0 0.4 0.4 {}

T {clock buffer} 200 -790 0 0 0.3 0.3 {}
T {first stage, integrates on clk high} 620 -790 0 0 0.3 0.3 {}
T {second stage latch} 1380 -790 0 0 0.3 0.3 {}
T {NOR latch, holds the decision through the reset phase} 2100 -790 0 0 0.3 0.3 {}

T {minimum inverter, clk above
vdd keeps the pmos off} 340 -650 0 0 0.2 0.2 {}
T {drives tail, precharge and delay
line, edges near 1 ns} 340 -310 0 0 0.2 0.2 {}
T {precharge, small to
keep fp and fn light} 830 -690 0 0 0.2 0.2 {}
T {l for matching, about
1 uA at 0.45 V CM} 630 -530 0 0 0.2 0.2 {}
T {1% wider than Min1, so a
zero input resolves to d = 0
(0.3 mV offset)} 1050 -365 0 0 0.2 0.2 {}
T {tail switch, pulls the
common source near vss} 930 -270 0 0 0.2 0.2 {}
T {latch tail, on while
clk is high} 1640 -690 0 0 0.2 0.2 {}
T {cross-coupled pairs, minimum
for low switched charge} 1510 -330 0 0 0.2 0.2 {}
T {reset and input of the
latch, released by the
falling fp} 1170 -330 0 0 0.2 0.2 {}
T {released by the
falling fn} 1900 -330 0 0 0.2 0.2 {}
T {minimum devices} 2460 -690 0 0 0.2 0.2 {}

N 80 -700 2920 -700 {lab=vdd}
N 80 -200 2920 -200 {lab=vss}

N 80 -450 280 -450 {lab=clk}
N 280 -510 280 -390 {lab=clk}
N 320 -700 320 -540 {lab=vdd}
N 320 -510 320 -540 {lab=vdd}
N 320 -480 320 -420 {lab=clkb}
N 320 -450 480 -450 {lab=clkb}
N 320 -390 320 -360 {lab=vss}
N 320 -360 320 -200 {lab=vss}
N 480 -510 480 -390 {lab=clkb}
N 520 -700 520 -540 {lab=vdd}
N 520 -510 520 -540 {lab=vdd}
N 520 -480 520 -420 {lab=clkv}
N 520 -450 580 -450 {lab=clkv}
N 520 -390 520 -360 {lab=vss}
N 520 -360 520 -200 {lab=vss}

N 800 -700 800 -630 {lab=vdd}
N 800 -600 800 -630 {lab=vdd}
N 800 -570 800 -480 {lab=fp}
N 800 -420 800 -380 {lab=tail}
N 1000 -700 1000 -630 {lab=vdd}
N 1000 -600 1000 -630 {lab=vdd}
N 1000 -570 1000 -480 {lab=fn}
N 1000 -420 1000 -380 {lab=tail}
N 800 -380 1000 -380 {lab=tail}
N 900 -380 900 -340 {lab=tail}
N 900 -310 900 -280 {lab=vss}
N 900 -280 900 -200 {lab=vss}
N 700 -450 760 -450 {lab=inp}
N 1040 -450 1100 -450 {lab=inn}
N 720 -600 760 -600 {lab=clkv}
N 1040 -600 1080 -600 {lab=clkv}
N 820 -310 860 -310 {lab=clkv}

N 1600 -700 1600 -660 {lab=vdd}
N 1600 -630 1600 -660 {lab=vdd}
N 1600 -600 1600 -570 {lab=ltop}
N 1500 -570 1700 -570 {lab=ltop}
N 1500 -570 1500 -540 {lab=ltop}
N 1700 -570 1700 -540 {lab=ltop}
N 1520 -630 1560 -630 {lab=clkb}
N 1500 -480 1500 -430 {lab=op}
N 1500 -400 1500 -370 {lab=vss}
N 1500 -370 1500 -200 {lab=vss}
N 1700 -480 1700 -430 {lab=on}
N 1700 -400 1700 -370 {lab=vss}
N 1700 -370 1700 -200 {lab=vss}
N 1540 -510 1540 -400 {lab=on}
N 1660 -510 1660 -400 {lab=op}
N 1540 -470 1700 -470 {lab=on}
N 1500 -440 1660 -440 {lab=op}
N 1280 -430 1280 -440 {lab=op}
N 1280 -440 1500 -440 {lab=op}
N 1280 -400 1280 -370 {lab=vss}
N 1280 -370 1280 -200 {lab=vss}
N 1200 -400 1240 -400 {lab=fp}
N 1700 -470 1900 -470 {lab=on}
N 1900 -470 1900 -430 {lab=on}
N 1900 -400 1900 -370 {lab=vss}
N 1900 -370 1900 -200 {lab=vss}
N 1940 -400 1980 -400 {lab=fn}

N 2200 -700 2200 -660 {lab=vdd}
N 2200 -630 2200 -660 {lab=vdd}
N 2200 -600 2200 -570 {lab=sra}
N 2200 -510 2200 -420 {lab=q}
N 2200 -460 2400 -460 {lab=q}
N 2400 -460 2400 -420 {lab=q}
N 2200 -390 2200 -360 {lab=vss}
N 2200 -360 2200 -200 {lab=vss}
N 2400 -390 2400 -360 {lab=vss}
N 2400 -360 2400 -200 {lab=vss}
N 2120 -630 2160 -630 {lab=on}
N 2120 -540 2160 -540 {lab=qb}
N 2120 -390 2160 -390 {lab=on}
N 2320 -390 2360 -390 {lab=qb}

N 2700 -700 2700 -660 {lab=vdd}
N 2700 -630 2700 -660 {lab=vdd}
N 2700 -600 2700 -570 {lab=srb}
N 2700 -510 2700 -420 {lab=qb}
N 2700 -460 2900 -460 {lab=qb}
N 2900 -460 2900 -420 {lab=qb}
N 2700 -390 2700 -360 {lab=vss}
N 2700 -360 2700 -200 {lab=vss}
N 2900 -390 2900 -360 {lab=vss}
N 2900 -360 2900 -200 {lab=vss}
N 2620 -630 2660 -630 {lab=op}
N 2620 -540 2660 -540 {lab=q}
N 2620 -390 2660 -390 {lab=op}
N 2820 -390 2860 -390 {lab=q}

C {ipin.sym} 80 -450 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {ipin.sym} 700 -450 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {ipin.sym} 1100 -450 0 1 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} 80 -700 0 1 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} 80 -200 0 1 {name=p9 lab=vss sim_pinnumber=9}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 -510 0 0 {name=Mck1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 -390 0 0 {name=Mck1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 500 -510 0 0 {name=Mck2p
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 500 -390 0 0 {name=Mck2n
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 420 -450 0 0 {name=l1 lab=clkb}
C {lab_pin.sym} 580 -450 0 1 {name=l2 lab=clkv}

C {sg13g2_pr/sg13_lv_nmos.sym} 880 -310 0 0 {name=Mtail1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 820 -310 0 0 {name=l3 lab=clkv}
C {sg13g2_pr/sg13_lv_nmos.sym} 780 -450 0 0 {name=Min1
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 800 -450 0 1 {name=l4 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1020 -450 0 1 {name=Min2
w=2.02u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1000 -450 0 0 {name=l5 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_pmos.sym} 780 -600 0 0 {name=Mpre1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 720 -600 0 0 {name=l6 lab=clkv}
C {sg13g2_pr/sg13_lv_pmos.sym} 1020 -600 0 1 {name=Mpre2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1080 -600 0 1 {name=l7 lab=clkv}
C {lab_pin.sym} 800 -525 0 1 {name=l8 lab=fp}
C {lab_pin.sym} 1000 -525 0 0 {name=l9 lab=fn}
C {lab_wire.sym} 960 -380 0 0 {name=l10 lab=tail}

C {sg13g2_pr/sg13_lv_pmos.sym} 1580 -630 0 0 {name=Mtail2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1520 -630 0 0 {name=l11 lab=clkb}
C {lab_wire.sym} 1560 -570 0 0 {name=l12 lab=ltop}
C {sg13g2_pr/sg13_lv_pmos.sym} 1520 -510 0 1 {name=Mlp1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1500 -510 0 0 {name=l13 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 -510 0 0 {name=Mlp2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 -510 0 1 {name=l14 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 1520 -400 0 1 {name=Mln1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 -400 0 0 {name=Mln2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 -400 0 0 {name=Mrs1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1200 -400 0 0 {name=l15 lab=fp}
C {sg13g2_pr/sg13_lv_nmos.sym} 1920 -400 0 1 {name=Mrs2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1980 -400 0 1 {name=l16 lab=fn}
C {lab_wire.sym} 1440 -440 0 0 {name=l17 lab=op}
C {lab_wire.sym} 1860 -470 0 0 {name=l18 lab=on}

C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -630 0 0 {name=Msr1pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 -630 0 0 {name=l19 lab=on}
C {sg13g2_pr/sg13_lv_pmos.sym} 2180 -540 0 0 {name=Msr1pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2200 -540 0 1 {name=l20 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 2120 -540 0 0 {name=l21 lab=qb}
C {lab_pin.sym} 2200 -585 0 1 {name=l22 lab=sra}
C {sg13g2_pr/sg13_lv_nmos.sym} 2180 -390 0 0 {name=Msr1na
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -390 0 0 {name=l23 lab=on}
C {sg13g2_pr/sg13_lv_nmos.sym} 2380 -390 0 0 {name=Msr1nb
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2320 -390 0 0 {name=l24 lab=qb}
C {lab_wire.sym} 2320 -460 0 0 {name=l25 lab=q}

C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -630 0 0 {name=Msr2pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2620 -630 0 0 {name=l26 lab=op}
C {sg13g2_pr/sg13_lv_pmos.sym} 2680 -540 0 0 {name=Msr2pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2700 -540 0 1 {name=l27 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 2620 -540 0 0 {name=l28 lab=q}
C {lab_pin.sym} 2700 -585 0 1 {name=l29 lab=srb}
C {sg13g2_pr/sg13_lv_nmos.sym} 2680 -390 0 0 {name=Msr2na
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2620 -390 0 0 {name=l30 lab=op}
C {sg13g2_pr/sg13_lv_nmos.sym} 2880 -390 0 0 {name=Msr2nb
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2820 -390 0 0 {name=l31 lab=q}
C {lab_wire.sym} 2820 -460 0 0 {name=l32 lab=qb}

T {sampler clock, rising edge delayed by starved stages} 200 -90 0 0 0.3 0.3 {}
T {master latch, transparent while sclk is low} 1570 -90 0 0 0.3 0.3 {}

T {unstarved pull-up, so the
sampler clock falls early} 430 20 0 0 0.2 0.2 {}
T {minimum inverter above
the starving device} 430 195 0 0 0.2 0.2 {}
T {twice the nstarve reference,
40 nA pulls dl1 down} 430 355 0 0 0.2 0.2 {}
T {1.5 times the pstarve reference,
30 nA pulls dl2 up and limits crossover} 850 20 0 0 0.2 0.2 {}
T {minimum inverter below
the starving device} 880 195 0 0 0.2 0.2 {}
T {unstarved pull-down} 880 355 0 0 0.2 0.2 {}
T {long channel limits
crossover on the slow
dl2 ramp} 1130 400 0 0 0.2 0.2 {}
T {restores a sharp edge
for the flip-flop} 1330 400 0 0 0.2 0.2 {}
T {minimum transmission gate} 1630 380 0 0 0.2 0.2 {}
T {minimum inverter} 2080 380 0 0 0.2 0.2 {}
T {weak feedback inverter} 2280 380 0 0 0.2 0.2 {}
T {feedback gate, closes the
master while sclk is high} 2530 380 0 0 0.2 0.2 {}

N 80 0 3170 0 {lab=vdd}
N 80 500 3170 500 {lab=vss}
C {lab_pin.sym} 80 0 0 0 {name=l40 lab=vdd}
C {lab_pin.sym} 80 500 0 0 {name=l41 lab=vss}

N 320 0 320 60 {lab=vdd}
N 320 90 320 60 {lab=vdd}
N 320 120 320 180 {lab=dl1}
N 320 240 320 340 {lab=dl1s}
N 320 370 320 400 {lab=vss}
N 320 400 320 500 {lab=vss}
N 280 90 280 210 {lab=clkv}
N 240 150 280 150 {lab=clkv}
N 80 370 280 370 {lab=nstarve}
N 320 150 660 150 {lab=dl1}
N 660 150 660 290 {lab=dl1}
N 660 290 730 290 {lab=dl1}

N 770 0 770 60 {lab=vdd}
N 770 90 770 60 {lab=vdd}
N 770 120 770 180 {lab=dl2s}
N 770 240 770 340 {lab=dl2}
N 770 370 770 400 {lab=vss}
N 770 400 770 500 {lab=vss}
N 640 90 730 90 {lab=pstarve}
N 730 210 730 370 {lab=dl1}
N 770 290 1080 290 {lab=dl2}

N 1120 0 1120 200 {lab=vdd}
N 1120 230 1120 200 {lab=vdd}
N 1120 260 1120 320 {lab=sclkb}
N 1120 350 1120 380 {lab=vss}
N 1120 380 1120 500 {lab=vss}
N 1080 230 1080 350 {lab=dl2}
N 1120 290 1280 290 {lab=sclkb}
N 1320 0 1320 200 {lab=vdd}
N 1320 230 1320 200 {lab=vdd}
N 1320 260 1320 320 {lab=sclk}
N 1320 350 1320 380 {lab=vss}
N 1320 380 1320 500 {lab=vss}
N 1280 230 1280 350 {lab=sclkb}
N 1320 290 1400 290 {lab=sclk}

N 1620 220 1620 190 {lab=m1}
N 1820 220 1820 190 {lab=m1}
N 1620 190 1820 190 {lab=m1}
N 1620 280 1620 310 {lab=q}
N 1820 280 1820 310 {lab=q}
N 1620 310 1820 310 {lab=q}
N 1540 250 1580 250 {lab=sclkb}
N 1740 250 1780 250 {lab=sclk}
N 1820 250 1828 250 {lab=vdd}
N 1828 250 1828 290 {lab=vdd}
N 1820 190 1950 190 {lab=m1}
N 1950 190 1950 250 {lab=m1}
N 1950 250 2030 250 {lab=m1}

N 2070 0 2070 160 {lab=vdd}
N 2070 190 2070 160 {lab=vdd}
N 2070 220 2070 280 {lab=m2}
N 2070 310 2070 340 {lab=vss}
N 2070 340 2070 500 {lab=vss}
N 2030 190 2030 310 {lab=m1}
N 2070 250 2230 250 {lab=m2}
N 2270 0 2270 160 {lab=vdd}
N 2270 190 2270 160 {lab=vdd}
N 2270 220 2270 280 {lab=m3}
N 2270 310 2270 340 {lab=vss}
N 2270 340 2270 500 {lab=vss}
N 2230 190 2230 310 {lab=m2}
N 2270 250 2350 250 {lab=m3}
N 2350 250 2350 310 {lab=m3}
N 2350 310 2520 310 {lab=m3}

N 2520 220 2520 190 {lab=m1}
N 2720 220 2720 190 {lab=m1}
N 2520 190 2720 190 {lab=m1}
N 2520 280 2520 310 {lab=m3}
N 2720 280 2720 310 {lab=m3}
N 2520 310 2720 310 {lab=m3}
N 2440 250 2480 250 {lab=sclk}
N 2640 250 2680 250 {lab=sclkb}
N 2720 250 2728 250 {lab=vdd}
N 2728 250 2728 290 {lab=vdd}

C {ipin.sym} 80 370 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {ipin.sym} 640 90 0 0 {name=p7 lab=pstarve sim_pinnumber=7}

C {sg13g2_pr/sg13_lv_pmos.sym} 300 90 0 0 {name=Mdl1p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 210 0 0 {name=Mdl1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 320 210 0 1 {name=l42 lab=vss text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 300 370 0 0 {name=Mdl1s
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 240 150 0 0 {name=l43 lab=clkv}
C {lab_pin.sym} 320 290 0 1 {name=l44 lab=dl1s}

C {sg13g2_pr/sg13_lv_pmos.sym} 750 90 0 0 {name=Mdl2s
w=0.75u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 750 210 0 0 {name=Mdl2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 770 210 0 1 {name=l45 lab=vdd text_size_0=0.15}
C {sg13g2_pr/sg13_lv_nmos.sym} 750 370 0 0 {name=Mdl2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 770 150 0 1 {name=l46 lab=dl2s}
C {lab_wire.sym} 500 150 0 0 {name=l47 lab=dl1}
C {lab_wire.sym} 960 290 0 0 {name=l48 lab=dl2}

C {sg13g2_pr/sg13_lv_pmos.sym} 1100 230 0 0 {name=Mdl3p
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1100 350 0 0 {name=Mdl3n
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1300 230 0 0 {name=Mdl4p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1300 350 0 0 {name=Mdl4n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 1220 290 0 0 {name=l49 lab=sclkb}
C {lab_pin.sym} 1400 290 0 1 {name=l50 lab=sclk}

C {sg13g2_pr/sg13_lv_nmos.sym} 1600 250 0 0 {name=Mm1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1620 250 0 1 {name=l51 lab=vss text_size_0=0.15}
C {lab_pin.sym} 1540 250 0 0 {name=l52 lab=sclkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1800 250 2 1 {name=Mm1p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1828 290 0 1 {name=l53 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 1740 250 0 0 {name=l54 lab=sclk}
C {lab_wire.sym} 1680 310 0 0 {name=l55 lab=q}
C {lab_wire.sym} 1910 190 0 0 {name=l56 lab=m1}

C {sg13g2_pr/sg13_lv_pmos.sym} 2050 190 0 0 {name=Mm2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 310 0 0 {name=Mm2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 2250 190 0 0 {name=Mm3p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2250 310 0 0 {name=Mm3n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 2170 250 0 0 {name=l57 lab=m2}
C {lab_wire.sym} 2450 310 0 0 {name=l58 lab=m3}

C {sg13g2_pr/sg13_lv_nmos.sym} 2500 250 0 0 {name=Mm4n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2520 250 0 1 {name=l59 lab=vss text_size_0=0.15}
C {lab_pin.sym} 2440 250 0 0 {name=l60 lab=sclk}
C {sg13g2_pr/sg13_lv_pmos.sym} 2700 250 2 1 {name=Mm4p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2728 290 0 1 {name=l61 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 2640 250 0 0 {name=l62 lab=sclkb}
C {lab_wire.sym} 2620 190 0 0 {name=l63 lab=m1}

T {slave latch, transparent while sclk is high} 300 610 0 0 0.3 0.3 {}
T {outputs} 1700 610 0 0 0.3 0.3 {}
T {wire loads} 2300 610 0 0 0.3 0.3 {}

T {minimum transmission gate} 380 1080 0 0 0.2 0.2 {}
T {minimum inverter} 830 1080 0 0 0.2 0.2 {}
T {weak feedback inverter} 1030 1080 0 0 0.2 0.2 {}
T {feedback gate, closes the
slave while sclk is low} 1280 1080 0 0 0.2 0.2 {}
T {drives lvlup and the dac
steering drivers, about 10 fF} 1780 1080 0 0 0.2 0.2 {}
T {drives the dac steering
drivers, about 10 fF} 2080 1080 0 0 0.2 0.2 {}

N 80 700 2120 700 {lab=vdd}
N 80 1200 3160 1200 {lab=vss}
C {lab_pin.sym} 80 700 0 0 {name=l70 lab=vdd}
C {lab_pin.sym} 80 1200 0 0 {name=l71 lab=vss}

N 370 920 370 890 {lab=s1}
N 570 920 570 890 {lab=s1}
N 370 890 570 890 {lab=s1}
N 370 980 370 1010 {lab=m2}
N 570 980 570 1010 {lab=m2}
N 370 1010 570 1010 {lab=m2}
N 290 950 330 950 {lab=sclk}
N 490 950 530 950 {lab=sclkb}
N 570 950 578 950 {lab=vdd}
N 578 950 578 990 {lab=vdd}
N 570 890 700 890 {lab=s1}
N 700 890 700 950 {lab=s1}
N 700 950 780 950 {lab=s1}

N 820 700 820 860 {lab=vdd}
N 820 890 820 860 {lab=vdd}
N 820 920 820 980 {lab=s2}
N 820 1010 820 1040 {lab=vss}
N 820 1040 820 1200 {lab=vss}
N 780 890 780 1010 {lab=s1}
N 820 950 980 950 {lab=s2}
N 1020 700 1020 860 {lab=vdd}
N 1020 890 1020 860 {lab=vdd}
N 1020 920 1020 980 {lab=s3}
N 1020 1010 1020 1040 {lab=vss}
N 1020 1040 1020 1200 {lab=vss}
N 980 890 980 1010 {lab=s2}
N 1020 950 1100 950 {lab=s3}
N 1100 950 1100 1010 {lab=s3}
N 1100 1010 1270 1010 {lab=s3}

N 1270 920 1270 890 {lab=s1}
N 1470 920 1470 890 {lab=s1}
N 1270 890 1470 890 {lab=s1}
N 1270 980 1270 1010 {lab=s3}
N 1470 980 1470 1010 {lab=s3}
N 1270 1010 1470 1010 {lab=s3}
N 1190 950 1230 950 {lab=sclkb}
N 1390 950 1430 950 {lab=sclk}
N 1470 950 1478 950 {lab=vdd}
N 1478 950 1478 990 {lab=vdd}

N 1770 700 1770 860 {lab=vdd}
N 1770 890 1770 860 {lab=vdd}
N 1770 920 1770 980 {lab=d}
N 1770 1010 1770 1040 {lab=vss}
N 1770 1040 1770 1200 {lab=vss}
N 1730 890 1730 1010 {lab=s1}
N 1690 950 1730 950 {lab=s1}
N 1770 950 1850 950 {lab=d}
N 2070 700 2070 860 {lab=vdd}
N 2070 890 2070 860 {lab=vdd}
N 2070 920 2070 980 {lab=db}
N 2070 1010 2070 1040 {lab=vss}
N 2070 1040 2070 1200 {lab=vss}
N 2030 890 2030 1010 {lab=s2}
N 1990 950 2030 950 {lab=s2}
N 2070 950 2150 950 {lab=db}

C {opin.sym} 1850 950 0 0 {name=p4 lab=d sim_pinnumber=4}
C {opin.sym} 2150 950 0 0 {name=p5 lab=db sim_pinnumber=5}

C {sg13g2_pr/sg13_lv_nmos.sym} 350 950 0 0 {name=Ms1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 370 950 0 1 {name=l72 lab=vss text_size_0=0.15}
C {lab_pin.sym} 290 950 0 0 {name=l73 lab=sclk}
C {sg13g2_pr/sg13_lv_pmos.sym} 550 950 2 1 {name=Ms1p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 578 990 0 1 {name=l74 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 490 950 0 0 {name=l75 lab=sclkb}
C {lab_wire.sym} 430 1010 0 0 {name=l76 lab=m2}
C {lab_wire.sym} 660 890 0 0 {name=l77 lab=s1}

C {sg13g2_pr/sg13_lv_pmos.sym} 800 890 0 0 {name=Ms2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 800 1010 0 0 {name=Ms2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_pmos.sym} 1000 890 0 0 {name=Ms3p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1000 1010 0 0 {name=Ms3n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_wire.sym} 920 950 0 0 {name=l78 lab=s2}
C {lab_wire.sym} 1200 1010 0 0 {name=l79 lab=s3}

C {sg13g2_pr/sg13_lv_nmos.sym} 1250 950 0 0 {name=Ms4n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1270 950 0 1 {name=l80 lab=vss text_size_0=0.15}
C {lab_pin.sym} 1190 950 0 0 {name=l81 lab=sclkb}
C {sg13g2_pr/sg13_lv_pmos.sym} 1450 950 2 1 {name=Ms4p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1478 990 0 1 {name=l82 lab=vdd text_size_0=0.15}
C {lab_pin.sym} 1390 950 0 0 {name=l83 lab=sclk}
C {lab_wire.sym} 1370 890 0 0 {name=l84 lab=s1}

C {sg13g2_pr/sg13_lv_pmos.sym} 1750 890 0 0 {name=Mdp
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 1750 1010 0 0 {name=Mdn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1690 950 0 0 {name=l85 lab=s1}
C {sg13g2_pr/sg13_lv_pmos.sym} 2050 890 0 0 {name=Mdbp
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {sg13g2_pr/sg13_lv_nmos.sym} 2050 1010 0 0 {name=Mdbn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1990 950 0 0 {name=l86 lab=s2}

N 2300 850 3160 850 {lab=vss}
N 2300 1000 3160 1000 {lab=vss}
N 3160 850 3160 1000 {lab=vss}
N 3160 1000 3160 1200 {lab=vss}

C {capa.sym} 2300 800 0 0 {name=Cclkb
value=2f
m=1}
C {lab_pin.sym} 2300 770 0 0 {name=l90 lab=clkb}
N 2300 830 2300 850 {lab=vss}
C {capa.sym} 2410 800 0 0 {name=Cclkv
value=2f
m=1}
C {lab_pin.sym} 2410 770 0 0 {name=l91 lab=clkv}
N 2410 830 2410 850 {lab=vss}
C {capa.sym} 2520 800 0 0 {name=Ctail
value=1f
m=1}
C {lab_pin.sym} 2520 770 0 0 {name=l92 lab=tail}
N 2520 830 2520 850 {lab=vss}
C {capa.sym} 2630 800 0 0 {name=Cfp
value=1f
m=1}
C {lab_pin.sym} 2630 770 0 0 {name=l93 lab=fp}
N 2630 830 2630 850 {lab=vss}
C {capa.sym} 2740 800 0 0 {name=Cfn
value=1f
m=1}
C {lab_pin.sym} 2740 770 0 0 {name=l94 lab=fn}
N 2740 830 2740 850 {lab=vss}
C {capa.sym} 2850 800 0 0 {name=Cltop
value=1f
m=1}
C {lab_pin.sym} 2850 770 0 0 {name=l95 lab=ltop}
N 2850 830 2850 850 {lab=vss}
C {capa.sym} 2960 800 0 0 {name=Cop
value=1f
m=1}
C {lab_pin.sym} 2960 770 0 0 {name=l96 lab=op}
N 2960 830 2960 850 {lab=vss}
C {capa.sym} 3070 800 0 0 {name=Con
value=1f
m=1}
C {lab_pin.sym} 3070 770 0 0 {name=l97 lab=on}
N 3070 830 3070 850 {lab=vss}

C {capa.sym} 2300 950 0 0 {name=Csra
value=0.5f
m=1}
C {lab_pin.sym} 2300 920 0 0 {name=l98 lab=sra}
N 2300 980 2300 1000 {lab=vss}
C {capa.sym} 2410 950 0 0 {name=Csrb
value=0.5f
m=1}
C {lab_pin.sym} 2410 920 0 0 {name=l99 lab=srb}
N 2410 980 2410 1000 {lab=vss}
C {capa.sym} 2520 950 0 0 {name=Cq
value=1f
m=1}
C {lab_pin.sym} 2520 920 0 0 {name=l100 lab=q}
N 2520 980 2520 1000 {lab=vss}
C {capa.sym} 2630 950 0 0 {name=Cqb
value=1f
m=1}
C {lab_pin.sym} 2630 920 0 0 {name=l101 lab=qb}
N 2630 980 2630 1000 {lab=vss}
C {capa.sym} 2740 950 0 0 {name=Cdl1s
value=0.5f
m=1}
C {lab_pin.sym} 2740 920 0 0 {name=l102 lab=dl1s}
N 2740 980 2740 1000 {lab=vss}
C {capa.sym} 2850 950 0 0 {name=Cdl1
value=1f
m=1}
C {lab_pin.sym} 2850 920 0 0 {name=l103 lab=dl1}
N 2850 980 2850 1000 {lab=vss}
C {capa.sym} 2960 950 0 0 {name=Cdl2s
value=0.5f
m=1}
C {lab_pin.sym} 2960 920 0 0 {name=l104 lab=dl2s}
N 2960 980 2960 1000 {lab=vss}
C {capa.sym} 3070 950 0 0 {name=Cdl2
value=1f
m=1}
C {lab_pin.sym} 3070 920 0 0 {name=l105 lab=dl2}
N 3070 980 3070 1000 {lab=vss}

C {capa.sym} 2300 1100 0 0 {name=Csclkb
value=2f
m=1}
C {lab_pin.sym} 2300 1070 0 0 {name=l106 lab=sclkb}
N 2300 1130 2300 1200 {lab=vss}
C {capa.sym} 2410 1100 0 0 {name=Csclk
value=2f
m=1}
C {lab_pin.sym} 2410 1070 0 0 {name=l107 lab=sclk}
N 2410 1130 2410 1200 {lab=vss}
C {capa.sym} 2520 1100 0 0 {name=Cm1
value=0.5f
m=1}
C {lab_pin.sym} 2520 1070 0 0 {name=l108 lab=m1}
N 2520 1130 2520 1200 {lab=vss}
C {capa.sym} 2630 1100 0 0 {name=Cm2
value=0.5f
m=1}
C {lab_pin.sym} 2630 1070 0 0 {name=l109 lab=m2}
N 2630 1130 2630 1200 {lab=vss}
C {capa.sym} 2740 1100 0 0 {name=Cm3
value=0.5f
m=1}
C {lab_pin.sym} 2740 1070 0 0 {name=l110 lab=m3}
N 2740 1130 2740 1200 {lab=vss}
C {capa.sym} 2850 1100 0 0 {name=Cs1
value=1f
m=1}
C {lab_pin.sym} 2850 1070 0 0 {name=l111 lab=s1}
N 2850 1130 2850 1200 {lab=vss}
C {capa.sym} 2960 1100 0 0 {name=Cs2
value=1f
m=1}
C {lab_pin.sym} 2960 1070 0 0 {name=l112 lab=s2}
N 2960 1130 2960 1200 {lab=vss}
C {capa.sym} 3070 1100 0 0 {name=Cs3
value=0.5f
m=1}
C {lab_pin.sym} 3070 1070 0 0 {name=l113 lab=s3}
N 3070 1130 3070 1200 {lab=vss}
