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
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Msenpn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Msenpn_20_-30 lab=ndrain}
C {lab_pin.sym} 820 0 0 0 {name=l_Msenpn_-20_0 lab=outp}
C {lab_pin.sym} 860 30 0 0 {name=l_Msenpn_20_30 lab=nrail}
C {lab_pin.sym} 860 0 0 0 {name=l_Msenpn_20_0 lab=vss}
T {sense inverter on outp 4.3 nA at its trip point, Vgs 0.20 V at ss_cold and 0.08 V at ff_hot, 2 um2 against offset} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 0 0 0 {name=Msenpp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 30 0 0 {name=l_Msenpp_20_30 lab=pdrain}
C {lab_pin.sym} 1240 0 0 0 {name=l_Msenpp_-20_0 lab=outp}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Msenpp_20_-30 lab=prail}
C {lab_pin.sym} 1280 0 0 0 {name=l_Msenpp_20_0 lab=prail}
T {Vsg 0.29 V at ss_cold, which leaves 0.115 V for the prail devices, 2 um2 against offset} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 0 0 0 {name=Msennn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Msennn_20_-30 lab=ndrain}
C {lab_pin.sym} 1660 0 0 0 {name=l_Msennn_-20_0 lab=outn}
C {lab_pin.sym} 1700 30 0 0 {name=l_Msennn_20_30 lab=nrail}
C {lab_pin.sym} 1700 0 0 0 {name=l_Msennn_20_0 lab=vss}
T {sense inverter on outn matched to XMsenpn} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Msennp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Msennp_20_30 lab=pdrain}
C {lab_pin.sym} 2080 0 0 0 {name=l_Msennp_-20_0 lab=outn}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Msennp_20_-30 lab=prail}
C {lab_pin.sym} 2120 0 0 0 {name=l_Msennp_20_0 lab=prail}
T {matched to XMsenpp} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mrepn
w=1u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Mrepn_20_-30 lab=nrep}
C {lab_pin.sym} -20 260 0 0 {name=l_Mrepn_-20_0 lab=ref}
C {lab_pin.sym} 20 290 0 0 {name=l_Mrepn_20_30 lab=nrail}
C {lab_pin.sym} 20 260 0 0 {name=l_Mrepn_20_0 lab=vss}
T {replica inverter, input on ref matched to XMsenpn, drain on a diode like the sense halves} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 260 0 0 {name=Mrepp
w=2u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 290 0 0 {name=l_Mrepp_20_30 lab=prep}
C {lab_pin.sym} 400 260 0 0 {name=l_Mrepp_-20_0 lab=ref}
C {lab_pin.sym} 440 230 0 0 {name=l_Mrepp_20_-30 lab=prail}
C {lab_pin.sym} 440 260 0 0 {name=l_Mrepp_20_0 lab=prail}
T {matched to XMsenpp, drain on a diode like the sense halves} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Mnrepd
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Mnrepd_20_30 lab=nrep}
C {lab_pin.sym} 820 260 0 0 {name=l_Mnrepd_-20_0 lab=nrep}
C {lab_pin.sym} 860 230 0 0 {name=l_Mnrepd_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Mnrepd_20_0 lab=vdd}
T {nrail servo The replica current is mirrored twice and compared with the target at nserv, which drives the rail device. A plain flipped follower would hold the replica's drain at the rail device's Vgs, which at ff_hot is only 10 mV above nrail. two PMOS units, same as the pstarve reference} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mnrepc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mnrepc_20_30 lab=nmid}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mnrepc_-20_0 lab=nrep}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mnrepc_20_-30 lab=vdd}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mnrepc_20_0 lab=vdd}
T {two units, 1:1} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Mnmidd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Mnmidd_20_-30 lab=nmid}
C {lab_pin.sym} 1660 260 0 0 {name=l_Mnmidd_-20_0 lab=nmid}
C {lab_pin.sym} 1700 290 0 0 {name=l_Mnmidd_20_30 lab=vss}
C {lab_pin.sym} 1700 260 0 0 {name=l_Mnmidd_20_0 lab=vss}
T {unit NMOS diode} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Mnmidc
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mnmidc_20_-30 lab=nserv}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mnmidc_-20_0 lab=nmid}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mnmidc_20_30 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mnmidc_20_0 lab=vss}
T {1:1} 2140 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 520 0 0 {name=Mntgt
w=0.5u
l=10u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 550 0 0 {name=l_Mntgt_20_30 lab=nserv}
C {lab_pin.sym} -20 520 0 0 {name=l_Mntgt_-20_0 lab=pstarve}
C {lab_pin.sym} 20 490 0 0 {name=l_Mntgt_20_-30 lab=vdd}
C {lab_pin.sym} 20 520 0 0 {name=l_Mntgt_20_0 lab=vdd}
T {target, 4.5 nA at tt (3.4 nA ss_cold, 6.5 nA ff_hot) from pstarve} 40 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 520 0 0 {name=Mnrail
w=0.5u
l=1u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 490 0 0 {name=l_Mnrail_20_-30 lab=nrail}
C {lab_pin.sym} 400 520 0 0 {name=l_Mnrail_-20_0 lab=nserv}
C {lab_pin.sym} 440 550 0 0 {name=l_Mnrail_20_30 lab=ncap}
C {lab_pin.sym} 440 520 0 0 {name=l_Mnrail_20_0 lab=vss}
T {13 nA at balance (9.8 nA ss_cold, 17 nA ff_hot), nrail 0.20 V at ss_cold} 460 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 520 0 0 {name=Mncap
w=2.5u
l=5u
ng=5
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 490 0 0 {name=l_Mncap_20_-30 lab=ncap}
C {lab_pin.sym} 820 520 0 0 {name=l_Mncap_-20_0 lab=nstarve}
C {lab_pin.sym} 860 550 0 0 {name=l_Mncap_20_30 lab=vss}
C {lab_pin.sym} 860 520 0 0 {name=l_Mncap_20_0 lab=vss}
T {five nstarve units cap the rail at 100 nA, so a large differential output cannot draw microamps} 880 445 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 1260 520 0 0 {name=Cnserv
w=7u
l=7u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 1260 490 0 0 {name=l_Cnserv_0_-30 lab=nserv}
C {lab_pin.sym} 1260 550 0 0 {name=l_Cnserv_0_30 lab=vss}
T {73 fF puts the servo's dominant pole below its mirror poles} 1300 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 520 0 0 {name=Mprepd
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 490 0 0 {name=l_Mprepd_20_-30 lab=prep}
C {lab_pin.sym} 1660 520 0 0 {name=l_Mprepd_-20_0 lab=prep}
C {lab_pin.sym} 1700 550 0 0 {name=l_Mprepd_20_30 lab=vss}
C {lab_pin.sym} 1700 520 0 0 {name=l_Mprepd_20_0 lab=vss}
T {prail servo two NMOS units} 1720 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 520 0 0 {name=Mprepc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 490 0 0 {name=l_Mprepc_20_-30 lab=pmid}
C {lab_pin.sym} 2080 520 0 0 {name=l_Mprepc_-20_0 lab=prep}
C {lab_pin.sym} 2120 550 0 0 {name=l_Mprepc_20_30 lab=vss}
C {lab_pin.sym} 2120 520 0 0 {name=l_Mprepc_20_0 lab=vss}
T {two units, 1:1} 2140 445 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 780 0 0 {name=Mpmidd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 810 0 0 {name=l_Mpmidd_20_30 lab=pmid}
C {lab_pin.sym} -20 780 0 0 {name=l_Mpmidd_-20_0 lab=pmid}
C {lab_pin.sym} 20 750 0 0 {name=l_Mpmidd_20_-30 lab=vdd}
C {lab_pin.sym} 20 780 0 0 {name=l_Mpmidd_20_0 lab=vdd}
T {unit PMOS diode} 40 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 780 0 0 {name=Mpmidc
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 810 0 0 {name=l_Mpmidc_20_30 lab=pserv}
C {lab_pin.sym} 400 780 0 0 {name=l_Mpmidc_-20_0 lab=pmid}
C {lab_pin.sym} 440 750 0 0 {name=l_Mpmidc_20_-30 lab=vdd}
C {lab_pin.sym} 440 780 0 0 {name=l_Mpmidc_20_0 lab=vdd}
T {1:1} 460 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 780 0 0 {name=Mptgt
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 750 0 0 {name=l_Mptgt_20_-30 lab=pserv}
C {lab_pin.sym} 820 780 0 0 {name=l_Mptgt_-20_0 lab=nmid}
C {lab_pin.sym} 860 810 0 0 {name=l_Mptgt_20_30 lab=vss}
C {lab_pin.sym} 860 780 0 0 {name=l_Mptgt_20_0 lab=vss}
T {The target is a copy of the nrail replica current, so both replica halves carry the same current and the trip point does not move with a mismatch of two separate targets.} 880 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 780 0 0 {name=Mprail
w=1u
l=1u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 810 0 0 {name=l_Mprail_20_30 lab=prail}
C {lab_pin.sym} 1240 780 0 0 {name=l_Mprail_-20_0 lab=pserv}
C {lab_pin.sym} 1280 750 0 0 {name=l_Mprail_20_-30 lab=pcap}
C {lab_pin.sym} 1280 780 0 0 {name=l_Mprail_20_0 lab=vdd}
T {13 nA at balance, with 0.115 V across it and XMpcap at ss_cold} 1300 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 780 0 0 {name=Mpcap
w=2.5u
l=2u
ng=5
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 810 0 0 {name=l_Mpcap_20_30 lab=pcap}
C {lab_pin.sym} 1660 780 0 0 {name=l_Mpcap_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 750 0 0 {name=l_Mpcap_20_-30 lab=vdd}
C {lab_pin.sym} 1700 780 0 0 {name=l_Mpcap_20_0 lab=vdd}
T {five pstarve units cap the rail at 100 nA} 1720 705 0 0 0.18 0.18 {}
C {sg13g2_pr/cap_cmim.sym} 2100 780 0 0 {name=Cpserv
w=7u
l=7u
m=1
model=cap_cmim
spiceprefix=X}
C {lab_pin.sym} 2100 750 0 0 {name=l_Cpserv_0_-30 lab=pserv}
C {lab_pin.sym} 2100 810 0 0 {name=l_Cpserv_0_30 lab=vss}
T {same as XCnserv} 2140 705 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 0 1040 0 0 {name=Mnsub
w=1.5u
l=2u
ng=3
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 1070 0 0 {name=l_Mnsub_20_30 lab=ndrain}
C {lab_pin.sym} -20 1040 0 0 {name=l_Mnsub_-20_0 lab=nrep}
C {lab_pin.sym} 20 1010 0 0 {name=l_Mnsub_20_-30 lab=vdd}
C {lab_pin.sym} 20 1040 0 0 {name=l_Mnsub_20_0 lab=vdd}
T {sink path Takes 1.5 replica currents off the 2 of the NMOS halves, so only a quarter of the sense current is mirrored at balance while every change passes in full.} 40 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1040 0 0 {name=Mndrd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1070 0 0 {name=l_Mndrd_20_30 lab=ndrain}
C {lab_pin.sym} 400 1040 0 0 {name=l_Mndrd_-20_0 lab=ndrain}
C {lab_pin.sym} 440 1010 0 0 {name=l_Mndrd_20_-30 lab=vdd}
C {lab_pin.sym} 440 1040 0 0 {name=l_Mndrd_20_0 lab=vdd}
T {unit diode, 2.2 nA at balance} 460 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1040 0 0 {name=Mndrc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1070 0 0 {name=l_Mndrc_20_30 lab=cmn}
C {lab_pin.sym} 820 1040 0 0 {name=l_Mndrc_-20_0 lab=ndrain}
C {lab_pin.sym} 860 1010 0 0 {name=l_Mndrc_20_-30 lab=vdd}
C {lab_pin.sym} 860 1040 0 0 {name=l_Mndrc_20_0 lab=vdd}
T {1:2} 880 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 1040 0 0 {name=Mcmnd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 1010 0 0 {name=l_Mcmnd_20_-30 lab=cmn}
C {lab_pin.sym} 1240 1040 0 0 {name=l_Mcmnd_-20_0 lab=cmn}
C {lab_pin.sym} 1280 1070 0 0 {name=l_Mcmnd_20_30 lab=vss}
C {lab_pin.sym} 1280 1040 0 0 {name=l_Mcmnd_20_0 lab=vss}
T {unit diode of the sinks} 1300 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1040 0 0 {name=Mpsub
w=1.5u
l=2u
ng=3
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1010 0 0 {name=l_Mpsub_20_-30 lab=pdrain}
C {lab_pin.sym} 1660 1040 0 0 {name=l_Mpsub_-20_0 lab=prep}
C {lab_pin.sym} 1700 1070 0 0 {name=l_Mpsub_20_30 lab=vss}
C {lab_pin.sym} 1700 1040 0 0 {name=l_Mpsub_20_0 lab=vss}
T {source path mirror image of XMnsub} 1720 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1040 0 0 {name=Mpdrd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1010 0 0 {name=l_Mpdrd_20_-30 lab=pdrain}
C {lab_pin.sym} 2080 1040 0 0 {name=l_Mpdrd_-20_0 lab=pdrain}
C {lab_pin.sym} 2120 1070 0 0 {name=l_Mpdrd_20_30 lab=vss}
C {lab_pin.sym} 2120 1040 0 0 {name=l_Mpdrd_20_0 lab=vss}
T {unit diode, 2.2 nA at balance} 2140 965 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 1300 0 0 {name=Mpdrc
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 1270 0 0 {name=l_Mpdrc_20_-30 lab=cmc}
C {lab_pin.sym} -20 1300 0 0 {name=l_Mpdrc_-20_0 lab=pdrain}
C {lab_pin.sym} 20 1330 0 0 {name=l_Mpdrc_20_30 lab=vss}
C {lab_pin.sym} 20 1300 0 0 {name=l_Mpdrc_20_0 lab=vss}
T {1:2} 40 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 1300 0 0 {name=Mcmcd
w=0.5u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 1330 0 0 {name=l_Mcmcd_20_30 lab=cmc}
C {lab_pin.sym} 400 1300 0 0 {name=l_Mcmcd_-20_0 lab=cmc}
C {lab_pin.sym} 440 1270 0 0 {name=l_Mcmcd_20_-30 lab=vdd}
C {lab_pin.sym} 440 1300 0 0 {name=l_Mcmcd_20_0 lab=vdd}
T {unit diode of the sources} 460 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 1300 0 0 {name=Msrcp
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 1330 0 0 {name=l_Msrcp_20_30 lab=outp}
C {lab_pin.sym} 820 1300 0 0 {name=l_Msrcp_-20_0 lab=cmc}
C {lab_pin.sym} 860 1270 0 0 {name=l_Msrcp_20_-30 lab=vdd}
C {lab_pin.sym} 860 1300 0 0 {name=l_Msrcp_20_0 lab=vdd}
T {correction on the outputs 1:2 from the cmc diode, 12 nA at balance} 880 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 1300 0 0 {name=Msrcn
w=1u
l=2u
ng=2
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 1330 0 0 {name=l_Msrcn_20_30 lab=outn}
C {lab_pin.sym} 1240 1300 0 0 {name=l_Msrcn_-20_0 lab=cmc}
C {lab_pin.sym} 1280 1270 0 0 {name=l_Msrcn_20_-30 lab=vdd}
C {lab_pin.sym} 1280 1300 0 0 {name=l_Msrcn_20_0 lab=vdd}
T {matched to XMsrcp} 1300 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 1300 0 0 {name=Msnkp
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 1270 0 0 {name=l_Msnkp_20_-30 lab=outp}
C {lab_pin.sym} 1660 1300 0 0 {name=l_Msnkp_-20_0 lab=cmn}
C {lab_pin.sym} 1700 1330 0 0 {name=l_Msnkp_20_30 lab=vss}
C {lab_pin.sym} 1700 1300 0 0 {name=l_Msnkp_20_0 lab=vss}
T {1:2 from the cmn diode, 11 nA at balance} 1720 1225 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 1300 0 0 {name=Msnkn
w=1u
l=2u
ng=2
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 1270 0 0 {name=l_Msnkn_20_-30 lab=outn}
C {lab_pin.sym} 2080 1300 0 0 {name=l_Msnkn_-20_0 lab=cmn}
C {lab_pin.sym} 2120 1330 0 0 {name=l_Msnkn_20_30 lab=vss}
C {lab_pin.sym} 2120 1300 0 0 {name=l_Msnkn_20_0 lab=vss}
T {matched to XMsnkp} 2140 1225 0 0 0.18 0.18 {}
C {capa.sym} 0 1560 0 0 {name=Cref
value=1f
m=1}
C {lab_pin.sym} 0 1530 0 0 {name=l_Cref_0_-30 lab=ref}
C {lab_pin.sym} 0 1590 0 0 {name=l_Cref_0_30 lab=vss}
T {wire-load estimates} 40 1485 0 0 0.18 0.18 {}
C {capa.sym} 420 1560 0 0 {name=Cnrail
value=2f
m=1}
C {lab_pin.sym} 420 1530 0 0 {name=l_Cnrail_0_-30 lab=nrail}
C {lab_pin.sym} 420 1590 0 0 {name=l_Cnrail_0_30 lab=vss}
C {capa.sym} 840 1560 0 0 {name=Cprail
value=2f
m=1}
C {lab_pin.sym} 840 1530 0 0 {name=l_Cprail_0_-30 lab=prail}
C {lab_pin.sym} 840 1590 0 0 {name=l_Cprail_0_30 lab=vss}
C {capa.sym} 1260 1560 0 0 {name=Cncap
value=0.5f
m=1}
C {lab_pin.sym} 1260 1530 0 0 {name=l_Cncap_0_-30 lab=ncap}
C {lab_pin.sym} 1260 1590 0 0 {name=l_Cncap_0_30 lab=vss}
C {capa.sym} 1680 1560 0 0 {name=Cpcap
value=0.5f
m=1}
C {lab_pin.sym} 1680 1530 0 0 {name=l_Cpcap_0_-30 lab=pcap}
C {lab_pin.sym} 1680 1590 0 0 {name=l_Cpcap_0_30 lab=vss}
C {capa.sym} 2100 1560 0 0 {name=Cndrain
value=1f
m=1}
C {lab_pin.sym} 2100 1530 0 0 {name=l_Cndrain_0_-30 lab=ndrain}
C {lab_pin.sym} 2100 1590 0 0 {name=l_Cndrain_0_30 lab=vss}
C {capa.sym} 0 1820 0 0 {name=Cpdrain
value=1f
m=1}
C {lab_pin.sym} 0 1790 0 0 {name=l_Cpdrain_0_-30 lab=pdrain}
C {lab_pin.sym} 0 1850 0 0 {name=l_Cpdrain_0_30 lab=vss}
C {capa.sym} 420 1820 0 0 {name=Cnrep
value=0.5f
m=1}
C {lab_pin.sym} 420 1790 0 0 {name=l_Cnrep_0_-30 lab=nrep}
C {lab_pin.sym} 420 1850 0 0 {name=l_Cnrep_0_30 lab=vss}
C {capa.sym} 840 1820 0 0 {name=Cprep
value=0.5f
m=1}
C {lab_pin.sym} 840 1790 0 0 {name=l_Cprep_0_-30 lab=prep}
C {lab_pin.sym} 840 1850 0 0 {name=l_Cprep_0_30 lab=vss}
C {capa.sym} 1260 1820 0 0 {name=Cnmid
value=0.5f
m=1}
C {lab_pin.sym} 1260 1790 0 0 {name=l_Cnmid_0_-30 lab=nmid}
C {lab_pin.sym} 1260 1850 0 0 {name=l_Cnmid_0_30 lab=vss}
C {capa.sym} 1680 1820 0 0 {name=Cpmid
value=0.5f
m=1}
C {lab_pin.sym} 1680 1790 0 0 {name=l_Cpmid_0_-30 lab=pmid}
C {lab_pin.sym} 1680 1850 0 0 {name=l_Cpmid_0_30 lab=vss}
C {capa.sym} 2100 1820 0 0 {name=Ccmn
value=1f
m=1}
C {lab_pin.sym} 2100 1790 0 0 {name=l_Ccmn_0_-30 lab=cmn}
C {lab_pin.sym} 2100 1850 0 0 {name=l_Ccmn_0_30 lab=vss}
C {capa.sym} 0 2080 0 0 {name=Ccmc
value=1f
m=1}
C {lab_pin.sym} 0 2050 0 0 {name=l_Ccmc_0_-30 lab=cmc}
C {lab_pin.sym} 0 2110 0 0 {name=l_Ccmc_0_30 lab=vss}
