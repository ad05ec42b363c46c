v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {comp: typed out by tools/spice2sch.py from design/comp.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=inp sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=inn sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=clk sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=d sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=db sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=nstarve sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=pstarve sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=vdd sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=vss sim_pinnumber=9}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mck1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_Mck1p_20_30 lab=clkb}
C {lab_pin.sym} -20 0 0 0 {name=l_Mck1p_-20_0 lab=clk}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mck1p_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Mck1p_20_0 lab=vdd}
T {clock buffer from vddd-level clk minimum inverter, input above vdd keeps the pmos off} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 0 0 0 {name=Mck1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mck1n_20_-30 lab=clkb}
C {lab_pin.sym} 400 0 0 0 {name=l_Mck1n_-20_0 lab=clk}
C {lab_pin.sym} 440 30 0 0 {name=l_Mck1n_20_30 lab=vss}
C {lab_pin.sym} 440 0 0 0 {name=l_Mck1n_20_0 lab=vss}
T {minimum inverter} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mck2p
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l_Mck2p_20_30 lab=clkv}
C {lab_pin.sym} 820 0 0 0 {name=l_Mck2p_-20_0 lab=clkb}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mck2p_20_-30 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l_Mck2p_20_0 lab=vdd}
T {drives tail, precharge and delay line, edges near 1 ns} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mck2n
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mck2n_20_-30 lab=clkv}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mck2n_-20_0 lab=clkb}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mck2n_20_30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mck2n_20_0 lab=vss}
T {drives tail, precharge and delay line, edges near 1 ns} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mtail1
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mtail1_20_-30 lab=tail}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mtail1_-20_0 lab=clkv}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mtail1_20_30 lab=vss}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mtail1_20_0 lab=vss}
T {first stage, integrates on clk high tail switch, pulls the common source near vss} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Min1
w=2u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Min1_20_-30 lab=fp}
C {lab_pin.sym} 2080 0 0 0 {name=l_Min1_-20_0 lab=inp}
C {lab_pin.sym} 2120 30 0 0 {name=l_Min1_20_30 lab=tail}
C {lab_pin.sym} 2120 0 0 0 {name=l_Min1_20_0 lab=vss}
T {input pair, l for matching, about 1 uA at 0.45 V common mode} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Min2
w=2.02u
l=0.5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Min2_20_-30 lab=fn}
C {lab_pin.sym} -20 260 0 0 {name=l_Min2_-20_0 lab=inn}
C {lab_pin.sym} 20 290 0 0 {name=l_Min2_20_30 lab=tail}
C {lab_pin.sym} 20 260 0 0 {name=l_Min2_20_0 lab=vss}
T {1 percent wider than its twin, so an exactly zero input resolves to d = 0 (0.3 mV offset)} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=Mpre1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_Mpre1_20_30 lab=fp}
C {lab_pin.sym} 400 260 0 0 {name=l_Mpre1_-20_0 lab=clkv}
C {lab_pin.sym} 440 230 0 0 {name=l_Mpre1_20_-30 lab=vdd}
C {lab_pin.sym} 440 260 0 0 {name=l_Mpre1_20_0 lab=vdd}
T {precharge, small to keep fp and fn light} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Mpre2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Mpre2_20_30 lab=fn}
C {lab_pin.sym} 820 260 0 0 {name=l_Mpre2_-20_0 lab=clkv}
C {lab_pin.sym} 860 230 0 0 {name=l_Mpre2_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Mpre2_20_0 lab=vdd}
T {precharge, small to keep fp and fn light} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mtail2
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mtail2_20_30 lab=ltop}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mtail2_-20_0 lab=clkb}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mtail2_20_-30 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mtail2_20_0 lab=vdd}
T {second stage latch latch tail, on while clk is high} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 260 0 0 {name=Mlp1
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 290 0 0 {name=l_Mlp1_20_30 lab=op}
C {lab_pin.sym} 1660 260 0 0 {name=l_Mlp1_-20_0 lab=on}
C {lab_pin.sym} 1700 230 0 0 {name=l_Mlp1_20_-30 lab=ltop}
C {lab_pin.sym} 1700 260 0 0 {name=l_Mlp1_20_0 lab=vdd}
T {cross-coupled pmos, minimum for low switched charge} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=Mlp2
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mlp2_20_30 lab=on}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mlp2_-20_0 lab=op}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mlp2_20_-30 lab=ltop}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mlp2_20_0 lab=vdd}
T {cross-coupled pmos, minimum for low switched charge} 2140 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Mln1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_Mln1_20_-30 lab=op}
C {lab_pin.sym} -20 520 0 0 {name=l_Mln1_-20_0 lab=on}
C {lab_pin.sym} 20 550 0 0 {name=l_Mln1_20_30 lab=vss}
C {lab_pin.sym} 20 520 0 0 {name=l_Mln1_20_0 lab=vss}
T {cross-coupled nmos, minimum for low switched charge} 40 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=Mln2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l_Mln2_20_-30 lab=on}
C {lab_pin.sym} 400 520 0 0 {name=l_Mln2_-20_0 lab=op}
C {lab_pin.sym} 440 550 0 0 {name=l_Mln2_20_30 lab=vss}
C {lab_pin.sym} 440 520 0 0 {name=l_Mln2_20_0 lab=vss}
T {cross-coupled nmos, minimum for low switched charge} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mrs1
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l_Mrs1_20_-30 lab=op}
C {lab_pin.sym} 820 520 0 0 {name=l_Mrs1_-20_0 lab=fp}
C {lab_pin.sym} 860 550 0 0 {name=l_Mrs1_20_30 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l_Mrs1_20_0 lab=vss}
T {reset and input of the latch, released by the falling fp} 880 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 520 0 0 {name=Mrs2
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 490 0 0 {name=l_Mrs2_20_-30 lab=on}
C {lab_pin.sym} 1240 520 0 0 {name=l_Mrs2_-20_0 lab=fn}
C {lab_pin.sym} 1280 550 0 0 {name=l_Mrs2_20_30 lab=vss}
C {lab_pin.sym} 1280 520 0 0 {name=l_Mrs2_20_0 lab=vss}
T {reset and input of the latch, released by the falling fn} 1300 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 520 0 0 {name=Msr1pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 550 0 0 {name=l_Msr1pa_20_30 lab=sra}
C {lab_pin.sym} 1660 520 0 0 {name=l_Msr1pa_-20_0 lab=on}
C {lab_pin.sym} 1700 490 0 0 {name=l_Msr1pa_20_-30 lab=vdd}
C {lab_pin.sym} 1700 520 0 0 {name=l_Msr1pa_20_0 lab=vdd}
T {set-reset latch holds the decision through the reset phase nor of on and qb, minimum} 1720 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=Msr1pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l_Msr1pb_20_30 lab=q}
C {lab_pin.sym} 2080 520 0 0 {name=l_Msr1pb_-20_0 lab=qb}
C {lab_pin.sym} 2120 490 0 0 {name=l_Msr1pb_20_-30 lab=sra}
C {lab_pin.sym} 2120 520 0 0 {name=l_Msr1pb_20_0 lab=vdd}
T {nor of on and qb, minimum} 2140 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Msr1na
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_Msr1na_20_-30 lab=q}
C {lab_pin.sym} -20 780 0 0 {name=l_Msr1na_-20_0 lab=on}
C {lab_pin.sym} 20 810 0 0 {name=l_Msr1na_20_30 lab=vss}
C {lab_pin.sym} 20 780 0 0 {name=l_Msr1na_20_0 lab=vss}
T {nor of on and qb, minimum} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 780 0 0 {name=Msr1nb
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 750 0 0 {name=l_Msr1nb_20_-30 lab=q}
C {lab_pin.sym} 400 780 0 0 {name=l_Msr1nb_-20_0 lab=qb}
C {lab_pin.sym} 440 810 0 0 {name=l_Msr1nb_20_30 lab=vss}
C {lab_pin.sym} 440 780 0 0 {name=l_Msr1nb_20_0 lab=vss}
T {nor of on and qb, minimum} 460 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 780 0 0 {name=Msr2pa
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 810 0 0 {name=l_Msr2pa_20_30 lab=srb}
C {lab_pin.sym} 820 780 0 0 {name=l_Msr2pa_-20_0 lab=op}
C {lab_pin.sym} 860 750 0 0 {name=l_Msr2pa_20_-30 lab=vdd}
C {lab_pin.sym} 860 780 0 0 {name=l_Msr2pa_20_0 lab=vdd}
T {nor of op and q, minimum} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Msr2pb
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_Msr2pb_20_30 lab=qb}
C {lab_pin.sym} 1240 780 0 0 {name=l_Msr2pb_-20_0 lab=q}
C {lab_pin.sym} 1280 750 0 0 {name=l_Msr2pb_20_-30 lab=srb}
C {lab_pin.sym} 1280 780 0 0 {name=l_Msr2pb_20_0 lab=vdd}
T {nor of op and q, minimum} 1300 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 780 0 0 {name=Msr2na
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 750 0 0 {name=l_Msr2na_20_-30 lab=qb}
C {lab_pin.sym} 1660 780 0 0 {name=l_Msr2na_-20_0 lab=op}
C {lab_pin.sym} 1700 810 0 0 {name=l_Msr2na_20_30 lab=vss}
C {lab_pin.sym} 1700 780 0 0 {name=l_Msr2na_20_0 lab=vss}
T {nor of op and q, minimum} 1720 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 780 0 0 {name=Msr2nb
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 750 0 0 {name=l_Msr2nb_20_-30 lab=qb}
C {lab_pin.sym} 2080 780 0 0 {name=l_Msr2nb_-20_0 lab=q}
C {lab_pin.sym} 2120 810 0 0 {name=l_Msr2nb_20_30 lab=vss}
C {lab_pin.sym} 2120 780 0 0 {name=l_Msr2nb_20_0 lab=vss}
T {nor of op and q, minimum} 2140 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mdl1s
w=1u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_Mdl1s_20_-30 lab=dl1s}
C {lab_pin.sym} -20 1040 0 0 {name=l_Mdl1s_-20_0 lab=nstarve}
C {lab_pin.sym} 20 1070 0 0 {name=l_Mdl1s_20_30 lab=vss}
C {lab_pin.sym} 20 1040 0 0 {name=l_Mdl1s_20_0 lab=vss}
T {sampler clock, rising edge delayed by starved stages twice the nstarve reference, 40 nA pulls dl1 down} 40 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=Mdl1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mdl1n_20_-30 lab=dl1}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mdl1n_-20_0 lab=clkv}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mdl1n_20_30 lab=dl1s}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mdl1n_20_0 lab=vss}
T {minimum inverter above the starving device} 460 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=Mdl1p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l_Mdl1p_20_30 lab=dl1}
C {lab_pin.sym} 820 1040 0 0 {name=l_Mdl1p_-20_0 lab=clkv}
C {lab_pin.sym} 860 1010 0 0 {name=l_Mdl1p_20_-30 lab=vdd}
C {lab_pin.sym} 860 1040 0 0 {name=l_Mdl1p_20_0 lab=vdd}
T {unstarved pull-up, so the sampler clock falls early} 880 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1040 0 0 {name=Mdl2s
w=0.75u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1070 0 0 {name=l_Mdl2s_20_30 lab=dl2s}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Mdl2s_-20_0 lab=pstarve}
C {lab_pin.sym} 1280 1010 0 0 {name=l_Mdl2s_20_-30 lab=vdd}
C {lab_pin.sym} 1280 1040 0 0 {name=l_Mdl2s_20_0 lab=vdd}
T {1.5 times the pstarve reference, 30 nA pulls dl2 up and limits crossover} 1300 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1040 0 0 {name=Mdl2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1070 0 0 {name=l_Mdl2p_20_30 lab=dl2}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Mdl2p_-20_0 lab=dl1}
C {lab_pin.sym} 1700 1010 0 0 {name=l_Mdl2p_20_-30 lab=dl2s}
C {lab_pin.sym} 1700 1040 0 0 {name=l_Mdl2p_20_0 lab=vdd}
T {minimum inverter below the starving device} 1720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=Mdl2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l_Mdl2n_20_-30 lab=dl2}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Mdl2n_-20_0 lab=dl1}
C {lab_pin.sym} 2120 1070 0 0 {name=l_Mdl2n_20_30 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l_Mdl2n_20_0 lab=vss}
T {unstarved pull-down} 2140 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1300 0 0 {name=Mdl3p
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1330 0 0 {name=l_Mdl3p_20_30 lab=sclkb}
C {lab_pin.sym} -20 1300 0 0 {name=l_Mdl3p_-20_0 lab=dl2}
C {lab_pin.sym} 20 1270 0 0 {name=l_Mdl3p_20_-30 lab=vdd}
C {lab_pin.sym} 20 1300 0 0 {name=l_Mdl3p_20_0 lab=vdd}
T {long channel limits crossover on the slow dl2 ramp} 40 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1300 0 0 {name=Mdl3n
w=0.15u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1270 0 0 {name=l_Mdl3n_20_-30 lab=sclkb}
C {lab_pin.sym} 400 1300 0 0 {name=l_Mdl3n_-20_0 lab=dl2}
C {lab_pin.sym} 440 1330 0 0 {name=l_Mdl3n_20_30 lab=vss}
C {lab_pin.sym} 440 1300 0 0 {name=l_Mdl3n_20_0 lab=vss}
T {long channel limits crossover on the slow dl2 ramp} 460 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=Mdl4p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l_Mdl4p_20_30 lab=sclk}
C {lab_pin.sym} 820 1300 0 0 {name=l_Mdl4p_-20_0 lab=sclkb}
C {lab_pin.sym} 860 1270 0 0 {name=l_Mdl4p_20_-30 lab=vdd}
C {lab_pin.sym} 860 1300 0 0 {name=l_Mdl4p_20_0 lab=vdd}
T {restores a sharp edge for the flip-flop} 880 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1300 0 0 {name=Mdl4n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1270 0 0 {name=l_Mdl4n_20_-30 lab=sclk}
C {lab_pin.sym} 1240 1300 0 0 {name=l_Mdl4n_-20_0 lab=sclkb}
C {lab_pin.sym} 1280 1330 0 0 {name=l_Mdl4n_20_30 lab=vss}
C {lab_pin.sym} 1280 1300 0 0 {name=l_Mdl4n_20_0 lab=vss}
T {restores a sharp edge for the flip-flop} 1300 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=Mm1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l_Mm1n_20_-30 lab=m1}
C {lab_pin.sym} 1660 1300 0 0 {name=l_Mm1n_-20_0 lab=sclkb}
C {lab_pin.sym} 1700 1330 0 0 {name=l_Mm1n_20_30 lab=q}
C {lab_pin.sym} 1700 1300 0 0 {name=l_Mm1n_20_0 lab=vss}
T {master latch, transparent while sclk is low minimum transmission gate} 1720 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1300 0 0 {name=Mm1p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1330 0 0 {name=l_Mm1p_20_30 lab=m1}
C {lab_pin.sym} 2080 1300 0 0 {name=l_Mm1p_-20_0 lab=sclk}
C {lab_pin.sym} 2120 1270 0 0 {name=l_Mm1p_20_-30 lab=q}
C {lab_pin.sym} 2120 1300 0 0 {name=l_Mm1p_20_0 lab=vdd}
T {minimum transmission gate} 2140 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1560 0 0 {name=Mm2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1590 0 0 {name=l_Mm2p_20_30 lab=m2}
C {lab_pin.sym} -20 1560 0 0 {name=l_Mm2p_-20_0 lab=m1}
C {lab_pin.sym} 20 1530 0 0 {name=l_Mm2p_20_-30 lab=vdd}
C {lab_pin.sym} 20 1560 0 0 {name=l_Mm2p_20_0 lab=vdd}
T {minimum inverter} 40 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1560 0 0 {name=Mm2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1530 0 0 {name=l_Mm2n_20_-30 lab=m2}
C {lab_pin.sym} 400 1560 0 0 {name=l_Mm2n_-20_0 lab=m1}
C {lab_pin.sym} 440 1590 0 0 {name=l_Mm2n_20_30 lab=vss}
C {lab_pin.sym} 440 1560 0 0 {name=l_Mm2n_20_0 lab=vss}
T {minimum inverter} 460 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1560 0 0 {name=Mm3p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1590 0 0 {name=l_Mm3p_20_30 lab=m3}
C {lab_pin.sym} 820 1560 0 0 {name=l_Mm3p_-20_0 lab=m2}
C {lab_pin.sym} 860 1530 0 0 {name=l_Mm3p_20_-30 lab=vdd}
C {lab_pin.sym} 860 1560 0 0 {name=l_Mm3p_20_0 lab=vdd}
T {weak feedback inverter} 880 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1560 0 0 {name=Mm3n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1530 0 0 {name=l_Mm3n_20_-30 lab=m3}
C {lab_pin.sym} 1240 1560 0 0 {name=l_Mm3n_-20_0 lab=m2}
C {lab_pin.sym} 1280 1590 0 0 {name=l_Mm3n_20_30 lab=vss}
C {lab_pin.sym} 1280 1560 0 0 {name=l_Mm3n_20_0 lab=vss}
T {weak feedback inverter} 1300 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1560 0 0 {name=Mm4n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1530 0 0 {name=l_Mm4n_20_-30 lab=m1}
C {lab_pin.sym} 1660 1560 0 0 {name=l_Mm4n_-20_0 lab=sclk}
C {lab_pin.sym} 1700 1590 0 0 {name=l_Mm4n_20_30 lab=m3}
C {lab_pin.sym} 1700 1560 0 0 {name=l_Mm4n_20_0 lab=vss}
T {feedback gate, closes the master while sclk is high} 1720 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 1560 0 0 {name=Mm4p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 1590 0 0 {name=l_Mm4p_20_30 lab=m1}
C {lab_pin.sym} 2080 1560 0 0 {name=l_Mm4p_-20_0 lab=sclkb}
C {lab_pin.sym} 2120 1530 0 0 {name=l_Mm4p_20_-30 lab=m3}
C {lab_pin.sym} 2120 1560 0 0 {name=l_Mm4p_20_0 lab=vdd}
T {feedback gate, closes the master while sclk is high} 2140 1485 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1820 0 0 {name=Ms1n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1790 0 0 {name=l_Ms1n_20_-30 lab=s1}
C {lab_pin.sym} -20 1820 0 0 {name=l_Ms1n_-20_0 lab=sclk}
C {lab_pin.sym} 20 1850 0 0 {name=l_Ms1n_20_30 lab=m2}
C {lab_pin.sym} 20 1820 0 0 {name=l_Ms1n_20_0 lab=vss}
T {slave latch, transparent while sclk is high minimum transmission gate} 40 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1820 0 0 {name=Ms1p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1850 0 0 {name=l_Ms1p_20_30 lab=s1}
C {lab_pin.sym} 400 1820 0 0 {name=l_Ms1p_-20_0 lab=sclkb}
C {lab_pin.sym} 440 1790 0 0 {name=l_Ms1p_20_-30 lab=m2}
C {lab_pin.sym} 440 1820 0 0 {name=l_Ms1p_20_0 lab=vdd}
T {minimum transmission gate} 460 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1820 0 0 {name=Ms2p
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1850 0 0 {name=l_Ms2p_20_30 lab=s2}
C {lab_pin.sym} 820 1820 0 0 {name=l_Ms2p_-20_0 lab=s1}
C {lab_pin.sym} 860 1790 0 0 {name=l_Ms2p_20_-30 lab=vdd}
C {lab_pin.sym} 860 1820 0 0 {name=l_Ms2p_20_0 lab=vdd}
T {minimum inverter} 880 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1820 0 0 {name=Ms2n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1790 0 0 {name=l_Ms2n_20_-30 lab=s2}
C {lab_pin.sym} 1240 1820 0 0 {name=l_Ms2n_-20_0 lab=s1}
C {lab_pin.sym} 1280 1850 0 0 {name=l_Ms2n_20_30 lab=vss}
C {lab_pin.sym} 1280 1820 0 0 {name=l_Ms2n_20_0 lab=vss}
T {minimum inverter} 1300 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 1820 0 0 {name=Ms3p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 1850 0 0 {name=l_Ms3p_20_30 lab=s3}
C {lab_pin.sym} 1660 1820 0 0 {name=l_Ms3p_-20_0 lab=s2}
C {lab_pin.sym} 1700 1790 0 0 {name=l_Ms3p_20_-30 lab=vdd}
C {lab_pin.sym} 1700 1820 0 0 {name=l_Ms3p_20_0 lab=vdd}
T {weak feedback inverter} 1720 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1820 0 0 {name=Ms3n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1790 0 0 {name=l_Ms3n_20_-30 lab=s3}
C {lab_pin.sym} 2080 1820 0 0 {name=l_Ms3n_-20_0 lab=s2}
C {lab_pin.sym} 2120 1850 0 0 {name=l_Ms3n_20_30 lab=vss}
C {lab_pin.sym} 2120 1820 0 0 {name=l_Ms3n_20_0 lab=vss}
T {weak feedback inverter} 2140 1745 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 2080 0 0 {name=Ms4n
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 2050 0 0 {name=l_Ms4n_20_-30 lab=s1}
C {lab_pin.sym} -20 2080 0 0 {name=l_Ms4n_-20_0 lab=sclkb}
C {lab_pin.sym} 20 2110 0 0 {name=l_Ms4n_20_30 lab=s3}
C {lab_pin.sym} 20 2080 0 0 {name=l_Ms4n_20_0 lab=vss}
T {feedback gate, closes the slave while sclk is low} 40 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 2080 0 0 {name=Ms4p
w=0.15u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 2110 0 0 {name=l_Ms4p_20_30 lab=s1}
C {lab_pin.sym} 400 2080 0 0 {name=l_Ms4p_-20_0 lab=sclk}
C {lab_pin.sym} 440 2050 0 0 {name=l_Ms4p_20_-30 lab=s3}
C {lab_pin.sym} 440 2080 0 0 {name=l_Ms4p_20_0 lab=vdd}
T {feedback gate, closes the slave while sclk is low} 460 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 2080 0 0 {name=Mdp
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 2110 0 0 {name=l_Mdp_20_30 lab=d}
C {lab_pin.sym} 820 2080 0 0 {name=l_Mdp_-20_0 lab=s1}
C {lab_pin.sym} 860 2050 0 0 {name=l_Mdp_20_-30 lab=vdd}
C {lab_pin.sym} 860 2080 0 0 {name=l_Mdp_20_0 lab=vdd}
T {outputs drives lvlup and the dac steering drivers, about 10 fF} 880 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 2080 0 0 {name=Mdn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 2050 0 0 {name=l_Mdn_20_-30 lab=d}
C {lab_pin.sym} 1240 2080 0 0 {name=l_Mdn_-20_0 lab=s1}
C {lab_pin.sym} 1280 2110 0 0 {name=l_Mdn_20_30 lab=vss}
C {lab_pin.sym} 1280 2080 0 0 {name=l_Mdn_20_0 lab=vss}
T {drives lvlup and the dac steering drivers, about 10 fF} 1300 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 2080 0 0 {name=Mdbp
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 2110 0 0 {name=l_Mdbp_20_30 lab=db}
C {lab_pin.sym} 1660 2080 0 0 {name=l_Mdbp_-20_0 lab=s2}
C {lab_pin.sym} 1700 2050 0 0 {name=l_Mdbp_20_-30 lab=vdd}
C {lab_pin.sym} 1700 2080 0 0 {name=l_Mdbp_20_0 lab=vdd}
T {drives the dac steering drivers, about 10 fF} 1720 2005 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 2080 0 0 {name=Mdbn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 2050 0 0 {name=l_Mdbn_20_-30 lab=db}
C {lab_pin.sym} 2080 2080 0 0 {name=l_Mdbn_-20_0 lab=s2}
C {lab_pin.sym} 2120 2110 0 0 {name=l_Mdbn_20_30 lab=vss}
C {lab_pin.sym} 2120 2080 0 0 {name=l_Mdbn_20_0 lab=vss}
T {drives the dac steering drivers, about 10 fF} 2140 2005 0 0 0.18 0.18 {}
C {capa.sym} 0 2340 0 0 {name=Cclkb
value=2f
m=1}
C {lab_pin.sym} 0 2310 0 0 {name=l_Cclkb_0_-30 lab=clkb}
C {lab_pin.sym} 0 2370 0 0 {name=l_Cclkb_0_30 lab=vss}
T {wire-load estimates} 40 2265 0 0 0.18 0.18 {}
C {capa.sym} 420 2340 0 0 {name=Cclkv
value=2f
m=1}
C {lab_pin.sym} 420 2310 0 0 {name=l_Cclkv_0_-30 lab=clkv}
C {lab_pin.sym} 420 2370 0 0 {name=l_Cclkv_0_30 lab=vss}
C {capa.sym} 840 2340 0 0 {name=Ctail
value=1f
m=1}
C {lab_pin.sym} 840 2310 0 0 {name=l_Ctail_0_-30 lab=tail}
C {lab_pin.sym} 840 2370 0 0 {name=l_Ctail_0_30 lab=vss}
C {capa.sym} 1260 2340 0 0 {name=Cfp
value=1f
m=1}
C {lab_pin.sym} 1260 2310 0 0 {name=l_Cfp_0_-30 lab=fp}
C {lab_pin.sym} 1260 2370 0 0 {name=l_Cfp_0_30 lab=vss}
C {capa.sym} 1680 2340 0 0 {name=Cfn
value=1f
m=1}
C {lab_pin.sym} 1680 2310 0 0 {name=l_Cfn_0_-30 lab=fn}
C {lab_pin.sym} 1680 2370 0 0 {name=l_Cfn_0_30 lab=vss}
C {capa.sym} 2100 2340 0 0 {name=Cltop
value=1f
m=1}
C {lab_pin.sym} 2100 2310 0 0 {name=l_Cltop_0_-30 lab=ltop}
C {lab_pin.sym} 2100 2370 0 0 {name=l_Cltop_0_30 lab=vss}
C {capa.sym} 0 2600 0 0 {name=Cop
value=1f
m=1}
C {lab_pin.sym} 0 2570 0 0 {name=l_Cop_0_-30 lab=op}
C {lab_pin.sym} 0 2630 0 0 {name=l_Cop_0_30 lab=vss}
C {capa.sym} 420 2600 0 0 {name=Con
value=1f
m=1}
C {lab_pin.sym} 420 2570 0 0 {name=l_Con_0_-30 lab=on}
C {lab_pin.sym} 420 2630 0 0 {name=l_Con_0_30 lab=vss}
C {capa.sym} 840 2600 0 0 {name=Csra
value=0.5f
m=1}
C {lab_pin.sym} 840 2570 0 0 {name=l_Csra_0_-30 lab=sra}
C {lab_pin.sym} 840 2630 0 0 {name=l_Csra_0_30 lab=vss}
C {capa.sym} 1260 2600 0 0 {name=Csrb
value=0.5f
m=1}
C {lab_pin.sym} 1260 2570 0 0 {name=l_Csrb_0_-30 lab=srb}
C {lab_pin.sym} 1260 2630 0 0 {name=l_Csrb_0_30 lab=vss}
C {capa.sym} 1680 2600 0 0 {name=Cq
value=1f
m=1}
C {lab_pin.sym} 1680 2570 0 0 {name=l_Cq_0_-30 lab=q}
C {lab_pin.sym} 1680 2630 0 0 {name=l_Cq_0_30 lab=vss}
C {capa.sym} 2100 2600 0 0 {name=Cqb
value=1f
m=1}
C {lab_pin.sym} 2100 2570 0 0 {name=l_Cqb_0_-30 lab=qb}
C {lab_pin.sym} 2100 2630 0 0 {name=l_Cqb_0_30 lab=vss}
C {capa.sym} 0 2860 0 0 {name=Cdl1s
value=0.5f
m=1}
C {lab_pin.sym} 0 2830 0 0 {name=l_Cdl1s_0_-30 lab=dl1s}
C {lab_pin.sym} 0 2890 0 0 {name=l_Cdl1s_0_30 lab=vss}
C {capa.sym} 420 2860 0 0 {name=Cdl1
value=1f
m=1}
C {lab_pin.sym} 420 2830 0 0 {name=l_Cdl1_0_-30 lab=dl1}
C {lab_pin.sym} 420 2890 0 0 {name=l_Cdl1_0_30 lab=vss}
C {capa.sym} 840 2860 0 0 {name=Cdl2s
value=0.5f
m=1}
C {lab_pin.sym} 840 2830 0 0 {name=l_Cdl2s_0_-30 lab=dl2s}
C {lab_pin.sym} 840 2890 0 0 {name=l_Cdl2s_0_30 lab=vss}
C {capa.sym} 1260 2860 0 0 {name=Cdl2
value=1f
m=1}
C {lab_pin.sym} 1260 2830 0 0 {name=l_Cdl2_0_-30 lab=dl2}
C {lab_pin.sym} 1260 2890 0 0 {name=l_Cdl2_0_30 lab=vss}
C {capa.sym} 1680 2860 0 0 {name=Csclkb
value=2f
m=1}
C {lab_pin.sym} 1680 2830 0 0 {name=l_Csclkb_0_-30 lab=sclkb}
C {lab_pin.sym} 1680 2890 0 0 {name=l_Csclkb_0_30 lab=vss}
C {capa.sym} 2100 2860 0 0 {name=Csclk
value=2f
m=1}
C {lab_pin.sym} 2100 2830 0 0 {name=l_Csclk_0_-30 lab=sclk}
C {lab_pin.sym} 2100 2890 0 0 {name=l_Csclk_0_30 lab=vss}
C {capa.sym} 0 3120 0 0 {name=Cm1
value=0.5f
m=1}
C {lab_pin.sym} 0 3090 0 0 {name=l_Cm1_0_-30 lab=m1}
C {lab_pin.sym} 0 3150 0 0 {name=l_Cm1_0_30 lab=vss}
C {capa.sym} 420 3120 0 0 {name=Cm2
value=0.5f
m=1}
C {lab_pin.sym} 420 3090 0 0 {name=l_Cm2_0_-30 lab=m2}
C {lab_pin.sym} 420 3150 0 0 {name=l_Cm2_0_30 lab=vss}
C {capa.sym} 840 3120 0 0 {name=Cm3
value=0.5f
m=1}
C {lab_pin.sym} 840 3090 0 0 {name=l_Cm3_0_-30 lab=m3}
C {lab_pin.sym} 840 3150 0 0 {name=l_Cm3_0_30 lab=vss}
C {capa.sym} 1260 3120 0 0 {name=Cs1
value=1f
m=1}
C {lab_pin.sym} 1260 3090 0 0 {name=l_Cs1_0_-30 lab=s1}
C {lab_pin.sym} 1260 3150 0 0 {name=l_Cs1_0_30 lab=vss}
C {capa.sym} 1680 3120 0 0 {name=Cs2
value=1f
m=1}
C {lab_pin.sym} 1680 3090 0 0 {name=l_Cs2_0_-30 lab=s2}
C {lab_pin.sym} 1680 3150 0 0 {name=l_Cs2_0_30 lab=vss}
C {capa.sym} 2100 3120 0 0 {name=Cs3
value=0.5f
m=1}
C {lab_pin.sym} 2100 3090 0 0 {name=l_Cs3_0_-30 lab=s3}
C {lab_pin.sym} 2100 3150 0 0 {name=l_Cs3_0_30 lab=vss}
