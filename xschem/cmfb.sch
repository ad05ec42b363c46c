v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {cmfb: typed out by tools/spice2sch.py from design/cmfb.spice; edit that file} 0 -160 0 0 0.4 0.4 {}
C {iopin.sym} -200 0 0 0 {name=p1 lab=outp sim_pinnumber=1}
C {iopin.sym} -200 40 0 0 {name=p2 lab=outn sim_pinnumber=2}
C {iopin.sym} -200 80 0 0 {name=p3 lab=cmc sim_pinnumber=3}
C {iopin.sym} -200 120 0 0 {name=p4 lab=nstarve sim_pinnumber=4}
C {iopin.sym} -200 160 0 0 {name=p5 lab=pstarve sim_pinnumber=5}
C {iopin.sym} -200 200 0 0 {name=p6 lab=vdd sim_pinnumber=6}
C {iopin.sym} -200 240 0 0 {name=p7 lab=vss sim_pinnumber=7}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Mrefu
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_Mrefu_20_30 lab=ref}
C {lab_pin.sym} -20 0 0 0 {name=l_Mrefu_-20_0 lab=ref}
C {lab_pin.sym} 20 -30 0 0 {name=l_Mrefu_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Mrefu_20_0 lab=vdd}
T {vdd/2 reference Each diode sits in its own well with bulk on source, so equal currents give equal Vsg and ref = vdd/2 at every corner. Long and narrow for 3 nA at tt (0.2 nA ss_cold, 12 nA ff_hot).} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mrefl
w=0.15u
l=40u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l_Mrefl_20_30 lab=vss}
C {lab_pin.sym} 400 0 0 0 {name=l_Mrefl_-20_0 lab=vss}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mrefl_20_-30 lab=ref}
C {lab_pin.sym} 440 0 0 0 {name=l_Mrefl_20_0 lab=ref}
T {matched to XMrefu} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Mtailp
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Mtailp_20_-30 lab=tailp}
C {lab_pin.sym} 820 0 0 0 {name=l_Mtailp_-20_0 lab=nstarve}
C {lab_pin.sym} 860 30 0 0 {name=l_Mtailp_20_30 lab=vss}
C {lab_pin.sym} 860 0 0 0 {name=l_Mtailp_20_0 lab=vss}
T {pair on outp tail 1:1 from the nstarve reference, 21 nA at tt and 0.17 V or more of Vds at ss_cold} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Minp
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Minp_20_-30 lab=sense}
C {lab_pin.sym} 1240 0 0 0 {name=l_Minp_-20_0 lab=outp}
C {lab_pin.sym} 1280 30 0 0 {name=l_Minp_20_30 lab=tailp}
C {lab_pin.sym} 1280 0 0 0 {name=l_Minp_20_0 lab=vss}
T {weak inversion at 10 nA, gm/Id 32/V at tt (28/V ff_hot), 2 um2 against offset} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Mrefp
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mrefp_20_-30 lab=cmc}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mrefp_-20_0 lab=ref}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mrefp_20_30 lab=tailp}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mrefp_20_0 lab=vss}
T {matched to XMinp} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 0 0 0 {name=Mtailn
w=0.5u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mtailn_20_-30 lab=tailn}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mtailn_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mtailn_20_30 lab=vss}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mtailn_20_0 lab=vss}
T {pair on outn matched to XMtailp} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Minn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Minn_20_-30 lab=sense}
C {lab_pin.sym} -20 260 0 0 {name=l_Minn_-20_0 lab=outn}
C {lab_pin.sym} 20 290 0 0 {name=l_Minn_20_30 lab=tailn}
C {lab_pin.sym} 20 260 0 0 {name=l_Minn_20_0 lab=vss}
T {matched to XMinp} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mrefn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Mrefn_20_-30 lab=cmc}
C {lab_pin.sym} 400 260 0 0 {name=l_Mrefn_-20_0 lab=ref}
C {lab_pin.sym} 440 290 0 0 {name=l_Mrefn_20_30 lab=tailn}
C {lab_pin.sym} 440 260 0 0 {name=l_Mrefn_20_0 lab=vss}
T {matched to XMinp} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Msense
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Msense_20_30 lab=sense}
C {lab_pin.sym} 820 260 0 0 {name=l_Msense_-20_0 lab=sense}
C {lab_pin.sym} 860 230 0 0 {name=l_Msense_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Msense_20_0 lab=vdd}
T {output current diode for the output-side current, 21 nA at balance, same size as the pstarve reference} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mcopy
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mcopy_20_30 lab=cmc}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mcopy_-20_0 lab=sense}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mcopy_20_-30 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mcopy_20_0 lab=vdd}
T {copies the output-side current into cmc, which doubles the CM gain} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Mfix
w=0.25u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Mfix_20_-30 lab=cmc}
C {lab_pin.sym} 1660 260 0 0 {name=l_Mfix_-20_0 lab=nstarve}
C {lab_pin.sym} 1700 290 0 0 {name=l_Mfix_20_30 lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l_Mfix_20_0 lab=vss}
T {Same size as the fixed CM sinks in fiota, so at balance the CM sources match the sinks. The narrow device carries 15 nA at tt (10 nA ss_cold, 21 nA ff_hot), not half the reference.} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 260 0 0 {name=Mcmc
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mcmc_20_30 lab=cmc}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mcmc_-20_0 lab=cmc}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mcmc_20_-30 lab=vdd}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mcmc_20_0 lab=vdd}
T {cmc diode, mirrored 1:1 into both CM sources in fiota gm 0.4 uS against about 17 fF on cmc puts its pole near 4 MHz} 2140 185 0 0 0.18 0.18 {}
C {capa.sym} 0 520 0 0 {name=Cref
value=1f
m=1}
C {lab_pin.sym} 0 490 0 0 {name=l_Cref_0_-30 lab=ref}
C {lab_pin.sym} 0 550 0 0 {name=l_Cref_0_30 lab=vss}
T {wire-load estimates} 40 445 0 0 0.18 0.18 {}
C {capa.sym} 420 520 0 0 {name=Ctailp
value=0.5f
m=1}
C {lab_pin.sym} 420 490 0 0 {name=l_Ctailp_0_-30 lab=tailp}
C {lab_pin.sym} 420 550 0 0 {name=l_Ctailp_0_30 lab=vss}
C {capa.sym} 840 520 0 0 {name=Ctailn
value=0.5f
m=1}
C {lab_pin.sym} 840 490 0 0 {name=l_Ctailn_0_-30 lab=tailn}
C {lab_pin.sym} 840 550 0 0 {name=l_Ctailn_0_30 lab=vss}
C {capa.sym} 1260 520 0 0 {name=Csense
value=1f
m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l_Csense_0_-30 lab=sense}
C {lab_pin.sym} 1260 550 0 0 {name=l_Csense_0_30 lab=vss}
