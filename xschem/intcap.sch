v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {intcap: typed out by tools/spice2sch.py from design/intcap.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=sump sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=sumn sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=outp sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=outn sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=rst sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=byp sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=bypon sim_pinnumber=7}
C {iopin.sym} -200 280 0 0 {name=p8 lab=bypb sim_pinnumber=8}
C {iopin.sym} -200 320 0 0 {name=p9 lab=nstarve sim_pinnumber=9}
C {iopin.sym} -200 360 0 0 {name=p10 lab=pstarve sim_pinnumber=10}
C {iopin.sym} -200 400 0 0 {name=p11 lab=vdd sim_pinnumber=11}
C {iopin.sym} -200 440 0 0 {name=p12 lab=vss sim_pinnumber=12}
C {sg13g2_pr/cap_cmim.sym} 0 0 0 0 {name=Cintp
w=51.6u
l=51.6u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 0 -30 0 0 {name=l_Cintp_0_-30 lab=sump}
C {lab_pin.sym} 0 30 0 0 {name=l_Cintp_0_30 lab=outp}
T {integrating capacitors 51.6 um square at 1.5 fF/um2 gives 4.0 pF} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 420 0 0 0 {name=Cintn
w=51.6u
l=51.6u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 420 -30 0 0 {name=l_Cintn_0_-30 lab=sumn}
C {lab_pin.sym} 420 30 0 0 {name=l_Cintn_0_30 lab=outn}
T {51.6 um square at 1.5 fF/um2 gives 4.0 pF} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 0 0 0 {name=Mdrv1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 30 0 0 {name=l_Mdrv1p_20_30 lab=rstb}
C {lab_pin.sym} 820 0 0 0 {name=l_Mdrv1p_-20_0 lab=rst}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mdrv1p_20_-30 lab=vdd}
C {lab_pin.sym} 860 0 0 0 {name=l_Mdrv1p_20_0 lab=vdd}
T {reset drivers from vddd-level rst minimum inverter, input above vdd keeps the pmos off} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Mdrv1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Mdrv1n_20_-30 lab=rstb}
C {lab_pin.sym} 1240 0 0 0 {name=l_Mdrv1n_-20_0 lab=rst}
C {lab_pin.sym} 1280 30 0 0 {name=l_Mdrv1n_20_30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l_Mdrv1n_20_0 lab=vss}
T {minimum inverter} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mdrv2p
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mdrv2p_20_30 lab=rston}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mdrv2p_-20_0 lab=rstb}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mdrv2p_20_-30 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mdrv2p_20_0 lab=vdd}
T {drives 8 switch gates of 30 um, edges of a few ns} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mdrv2n
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mdrv2n_20_-30 lab=rston}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mdrv2n_-20_0 lab=rstb}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mdrv2n_20_30 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mdrv2n_20_0 lab=vss}
T {drives 8 switch gates of 30 um, edges of a few ns} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 260 0 0 {name=Mbyp1p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 290 0 0 {name=l_Mbyp1p_20_30 lab=bypb}
C {lab_pin.sym} -20 260 0 0 {name=l_Mbyp1p_-20_0 lab=byp}
C {lab_pin.sym} 20 230 0 0 {name=l_Mbyp1p_20_-30 lab=vdd}
C {lab_pin.sym} 20 260 0 0 {name=l_Mbyp1p_20_0 lab=vdd}
T {bypass drivers from vddd-level byp minimum inverter, input above vdd keeps the pmos off} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mbyp1n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Mbyp1n_20_-30 lab=bypb}
C {lab_pin.sym} 400 260 0 0 {name=l_Mbyp1n_-20_0 lab=byp}
C {lab_pin.sym} 440 290 0 0 {name=l_Mbyp1n_20_30 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l_Mbyp1n_20_0 lab=vss}
T {minimum inverter} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Mbyp2p
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Mbyp2p_20_30 lab=bypon}
C {lab_pin.sym} 820 260 0 0 {name=l_Mbyp2p_-20_0 lab=bypb}
C {lab_pin.sym} 860 230 0 0 {name=l_Mbyp2p_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Mbyp2p_20_0 lab=vdd}
T {four small bypass gates in rarray} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 260 0 0 {name=Mbyp2n
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mbyp2n_20_-30 lab=bypon}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mbyp2n_-20_0 lab=bypb}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mbyp2n_20_30 lab=vss}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mbyp2n_20_0 lab=vss}
T {four small bypass gates in rarray} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Msws1n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Msws1n_20_-30 lab=sump}
C {lab_pin.sym} 1660 260 0 0 {name=l_Msws1n_-20_0 lab=rston}
C {lab_pin.sym} 1700 290 0 0 {name=l_Msws1n_20_30 lab=mids}
C {lab_pin.sym} 1700 260 0 0 {name=l_Msws1n_20_0 lab=vss}
T {T-switch across the summing nodes Resetting sump to sumn and outp to outn clears the differential state and leaves the summing-node common mode at (col + vref)/2, so the column load through Rin does not step at the phase start. w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=Msws1p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_Msws1p_20_30 lab=sump}
C {lab_pin.sym} 2080 260 0 0 {name=l_Msws1p_-20_0 lab=rstb}
C {lab_pin.sym} 2120 230 0 0 {name=l_Msws1p_20_-30 lab=mids}
C {lab_pin.sym} 2120 260 0 0 {name=l_Msws1p_20_0 lab=mids}
T {well on the middle node removes body effect} 2140 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 520 0 0 {name=Msws2n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 490 0 0 {name=l_Msws2n_20_-30 lab=mids}
C {lab_pin.sym} -20 520 0 0 {name=l_Msws2n_-20_0 lab=rston}
C {lab_pin.sym} 20 550 0 0 {name=l_Msws2n_20_30 lab=sumn}
C {lab_pin.sym} 20 520 0 0 {name=l_Msws2n_20_0 lab=vss}
T {w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V} 40 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 520 0 0 {name=Msws2p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 550 0 0 {name=l_Msws2p_20_30 lab=mids}
C {lab_pin.sym} 400 520 0 0 {name=l_Msws2p_-20_0 lab=rstb}
C {lab_pin.sym} 440 490 0 0 {name=l_Msws2p_20_-30 lab=sumn}
C {lab_pin.sym} 440 520 0 0 {name=l_Msws2p_20_0 lab=mids}
T {well on the middle node removes body effect} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mholdsn
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l_Mholdsn_20_-30 lab=mids}
C {lab_pin.sym} 820 520 0 0 {name=l_Mholdsn_-20_0 lab=rstb}
C {lab_pin.sym} 860 550 0 0 {name=l_Mholdsn_20_30 lab=vcm}
C {lab_pin.sym} 860 520 0 0 {name=l_Mholdsn_20_0 lab=vss}
T {middle node hold, only leakage to carry} 880 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 520 0 0 {name=Mholdsp
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 550 0 0 {name=l_Mholdsp_20_30 lab=mids}
C {lab_pin.sym} 1240 520 0 0 {name=l_Mholdsp_-20_0 lab=rston}
C {lab_pin.sym} 1280 490 0 0 {name=l_Mholdsp_20_-30 lab=vcm}
C {lab_pin.sym} 1280 520 0 0 {name=l_Mholdsp_20_0 lab=vdd}
T {middle node hold, only leakage to carry} 1300 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=Mswo1n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l_Mswo1n_20_-30 lab=outp}
C {lab_pin.sym} 1660 520 0 0 {name=l_Mswo1n_-20_0 lab=rston}
C {lab_pin.sym} 1700 550 0 0 {name=l_Mswo1n_20_30 lab=mido}
C {lab_pin.sym} 1700 520 0 0 {name=l_Mswo1n_20_0 lab=vss}
T {T-switch across the outputs w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V} 1720 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 520 0 0 {name=Mswo1p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 550 0 0 {name=l_Mswo1p_20_30 lab=outp}
C {lab_pin.sym} 2080 520 0 0 {name=l_Mswo1p_-20_0 lab=rstb}
C {lab_pin.sym} 2120 490 0 0 {name=l_Mswo1p_20_-30 lab=mido}
C {lab_pin.sym} 2120 520 0 0 {name=l_Mswo1p_20_0 lab=mido}
T {well on the middle node removes body effect} 2140 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 780 0 0 {name=Mswo2n
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 750 0 0 {name=l_Mswo2n_20_-30 lab=mido}
C {lab_pin.sym} -20 780 0 0 {name=l_Mswo2n_-20_0 lab=rston}
C {lab_pin.sym} 20 810 0 0 {name=l_Mswo2n_20_30 lab=outn}
C {lab_pin.sym} 20 780 0 0 {name=l_Mswo2n_20_0 lab=vss}
T {w for two series gates below 75 kOhm at ss_cold, worst near 0.39 V} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=Mswo2p
w=30u
l=0.13u
ng=10
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l_Mswo2p_20_30 lab=mido}
C {lab_pin.sym} 400 780 0 0 {name=l_Mswo2p_-20_0 lab=rstb}
C {lab_pin.sym} 440 750 0 0 {name=l_Mswo2p_20_-30 lab=outn}
C {lab_pin.sym} 440 780 0 0 {name=l_Mswo2p_20_0 lab=mido}
T {well on the middle node removes body effect} 460 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=Mholdon
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l_Mholdon_20_-30 lab=mido}
C {lab_pin.sym} 820 780 0 0 {name=l_Mholdon_-20_0 lab=rstb}
C {lab_pin.sym} 860 810 0 0 {name=l_Mholdon_20_30 lab=vcm}
C {lab_pin.sym} 860 780 0 0 {name=l_Mholdon_20_0 lab=vss}
T {middle node hold, only leakage to carry} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Mholdop
w=0.5u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mholdop_20_30 lab=mido}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mholdop_-20_0 lab=rston}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mholdop_20_-30 lab=vcm}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mholdop_20_0 lab=vdd}
T {middle node hold, only leakage to carry} 1300 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=Mcmps
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mcmps_20_30 lab=cmtop}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mcmps_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mcmps_20_-30 lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mcmps_20_0 lab=vdd}
T {middle-node level, starved self-biased inverter copy of the pstarve reference, 20 nA} 1720 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 780 0 0 {name=Mcmp
w=1u
l=0.13u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 810 0 0 {name=l_Mcmp_20_30 lab=vcm}
C {lab_pin.sym} 2080 780 0 0 {name=l_Mcmp_-20_0 lab=vcm}
C {lab_pin.sym} 2120 750 0 0 {name=l_Mcmp_20_-30 lab=cmtop}
C {lab_pin.sym} 2120 780 0 0 {name=l_Mcmp_20_0 lab=vdd}
T {wide pmos lifts the level to 0.43 to 0.50 V at ss_cold and tt} 2140 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1040 0 0 {name=Mcmn
w=0.3u
l=0.13u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1010 0 0 {name=l_Mcmn_20_-30 lab=vcm}
C {lab_pin.sym} -20 1040 0 0 {name=l_Mcmn_-20_0 lab=vcm}
C {lab_pin.sym} 20 1070 0 0 {name=l_Mcmn_20_30 lab=cmbot}
C {lab_pin.sym} 20 1040 0 0 {name=l_Mcmn_20_0 lab=vss}
T {short devices keep the level within 0.36 to 0.50 V over corners} 40 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 1040 0 0 {name=Mcmns
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mcmns_20_-30 lab=cmbot}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mcmns_-20_0 lab=nstarve}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mcmns_20_30 lab=vss}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mcmns_20_0 lab=vss}
T {copy of the nstarve reference, 20 nA} 460 965 0 0 0.18 0.18 {}
C {capa.sym} 840 1040 0 0 {name=Crstb
value=2f
m=1}
C {lab_pin.sym} 840 1010 0 0 {name=l_Crstb_0_-30 lab=rstb}
C {lab_pin.sym} 840 1070 0 0 {name=l_Crstb_0_30 lab=vss}
T {wire-load estimates} 880 965 0 0 0.18 0.18 {}
C {capa.sym} 1260 1040 0 0 {name=Crston
value=2f
m=1}
C {lab_pin.sym} 1260 1010 0 0 {name=l_Crston_0_-30 lab=rston}
C {lab_pin.sym} 1260 1070 0 0 {name=l_Crston_0_30 lab=vss}
C {capa.sym} 1680 1040 0 0 {name=Cbypb
value=10f
m=1}
C {lab_pin.sym} 1680 1010 0 0 {name=l_Cbypb_0_-30 lab=bypb}
C {lab_pin.sym} 1680 1070 0 0 {name=l_Cbypb_0_30 lab=vss}
T {bypass lines run to rarray across the core} 1720 965 0 0 0.18 0.18 {}
C {capa.sym} 2100 1040 0 0 {name=Cbypon
value=10f
m=1}
C {lab_pin.sym} 2100 1010 0 0 {name=l_Cbypon_0_-30 lab=bypon}
C {lab_pin.sym} 2100 1070 0 0 {name=l_Cbypon_0_30 lab=vss}
C {capa.sym} 0 1300 0 0 {name=Cmids
value=2f
m=1}
C {lab_pin.sym} 0 1270 0 0 {name=l_Cmids_0_-30 lab=mids}
C {lab_pin.sym} 0 1330 0 0 {name=l_Cmids_0_30 lab=vss}
C {capa.sym} 420 1300 0 0 {name=Cmido
value=2f
m=1}
C {lab_pin.sym} 420 1270 0 0 {name=l_Cmido_0_-30 lab=mido}
C {lab_pin.sym} 420 1330 0 0 {name=l_Cmido_0_30 lab=vss}
C {capa.sym} 840 1300 0 0 {name=Cvcm
value=2f
m=1}
C {lab_pin.sym} 840 1270 0 0 {name=l_Cvcm_0_-30 lab=vcm}
C {lab_pin.sym} 840 1330 0 0 {name=l_Cvcm_0_30 lab=vss}
C {capa.sym} 1260 1300 0 0 {name=Ccmtop
value=1f
m=1}
C {lab_pin.sym} 1260 1270 0 0 {name=l_Ccmtop_0_-30 lab=cmtop}
C {lab_pin.sym} 1260 1330 0 0 {name=l_Ccmtop_0_30 lab=vss}
C {capa.sym} 1680 1300 0 0 {name=Ccmbot
value=1f
m=1}
C {lab_pin.sym} 1680 1270 0 0 {name=l_Ccmbot_0_-30 lab=cmbot}
C {lab_pin.sym} 1680 1330 0 0 {name=l_Ccmbot_0_30 lab=vss}
