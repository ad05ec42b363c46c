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
C {sg13g2_pr/sg13_lv_pmos.sym} 0 0 0 0 {name=Msps
w=0.75u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 20 30 0 0 {name=l_Msps_20_30 lab=sps}
C {lab_pin.sym} -20 0 0 0 {name=l_Msps_-20_0 lab=pstarve}
C {lab_pin.sym} 20 -30 0 0 {name=l_Msps_20_-30 lab=vdd}
C {lab_pin.sym} 20 0 0 0 {name=l_Msps_20_0 lab=vdd}
T {sense inverter on outp starved to 30 nA (1.5x pstarve reference), a ceiling for ff_hot} 40 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 420 0 0 0 {name=Mspi
w=0.3u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 440 30 0 0 {name=l_Mspi_20_30 lab=cmc}
C {lab_pin.sym} 400 0 0 0 {name=l_Mspi_-20_0 lab=outp}
C {lab_pin.sym} 440 -30 0 0 {name=l_Mspi_20_-30 lab=sps}
C {lab_pin.sym} 440 0 0 0 {name=l_Mspi_20_0 lab=vdd}
T {long, about 15 nA at a 0.45 V input (tt), small gate load} 460 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 840 0 0 0 {name=Msni
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 860 -30 0 0 {name=l_Msni_20_-30 lab=cmc}
C {lab_pin.sym} 820 0 0 0 {name=l_Msni_-20_0 lab=outp}
C {lab_pin.sym} 860 30 0 0 {name=l_Msni_20_30 lab=sns}
C {lab_pin.sym} 860 0 0 0 {name=l_Msni_20_0 lab=vss}
T {long, balances XMspi near 0.45 V at tt} 880 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1260 0 0 0 {name=Msns
w=0.75u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1280 -30 0 0 {name=l_Msns_20_-30 lab=sns}
C {lab_pin.sym} 1240 0 0 0 {name=l_Msns_-20_0 lab=nstarve}
C {lab_pin.sym} 1280 30 0 0 {name=l_Msns_20_30 lab=vss}
C {lab_pin.sym} 1280 0 0 0 {name=l_Msns_20_0 lab=vss}
T {starved to 30 nA (1.5x nstarve reference)} 1300 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1680 0 0 0 {name=Mtps
w=0.75u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1700 30 0 0 {name=l_Mtps_20_30 lab=tps}
C {lab_pin.sym} 1660 0 0 0 {name=l_Mtps_-20_0 lab=pstarve}
C {lab_pin.sym} 1700 -30 0 0 {name=l_Mtps_20_-30 lab=vdd}
C {lab_pin.sym} 1700 0 0 0 {name=l_Mtps_20_0 lab=vdd}
T {sense inverter on outn starved to 30 nA} 1720 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 2100 0 0 0 {name=Mtpi
w=0.3u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 2120 30 0 0 {name=l_Mtpi_20_30 lab=cmc}
C {lab_pin.sym} 2080 0 0 0 {name=l_Mtpi_-20_0 lab=outn}
C {lab_pin.sym} 2120 -30 0 0 {name=l_Mtpi_20_-30 lab=tps}
C {lab_pin.sym} 2120 0 0 0 {name=l_Mtpi_20_0 lab=vdd}
T {matched to XMspi} 2140 -75 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 0 260 0 0 {name=Mtni
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 20 230 0 0 {name=l_Mtni_20_-30 lab=cmc}
C {lab_pin.sym} -20 260 0 0 {name=l_Mtni_-20_0 lab=outn}
C {lab_pin.sym} 20 290 0 0 {name=l_Mtni_20_30 lab=tns}
C {lab_pin.sym} 20 260 0 0 {name=l_Mtni_20_0 lab=vss}
T {matched to XMsni} 40 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 420 260 0 0 {name=Mtns
w=0.75u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 440 230 0 0 {name=l_Mtns_20_-30 lab=tns}
C {lab_pin.sym} 400 260 0 0 {name=l_Mtns_-20_0 lab=nstarve}
C {lab_pin.sym} 440 290 0 0 {name=l_Mtns_20_30 lab=vss}
C {lab_pin.sym} 440 260 0 0 {name=l_Mtns_20_0 lab=vss}
T {starved to 30 nA} 460 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 840 260 0 0 {name=Mrps
w=0.75u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 860 290 0 0 {name=l_Mrps_20_30 lab=rps}
C {lab_pin.sym} 820 260 0 0 {name=l_Mrps_-20_0 lab=pstarve}
C {lab_pin.sym} 860 230 0 0 {name=l_Mrps_20_-30 lab=vdd}
C {lab_pin.sym} 860 260 0 0 {name=l_Mrps_20_0 lab=vdd}
T {self-biased load inverter, a replica of one sense inverter, so cmc moves -2x the CM error starved to 30 nA} 880 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_pmos.sym} 1260 260 0 0 {name=Mrpi
w=0.3u
l=2u
ng=1
m=1
model=sg13_lv_pmos
spiceprefix=X}
C {lab_pin.sym} 1280 290 0 0 {name=l_Mrpi_20_30 lab=cmc}
C {lab_pin.sym} 1240 260 0 0 {name=l_Mrpi_-20_0 lab=cmc}
C {lab_pin.sym} 1280 230 0 0 {name=l_Mrpi_20_-30 lab=rps}
C {lab_pin.sym} 1280 260 0 0 {name=l_Mrpi_20_0 lab=vdd}
T {matched to XMspi} 1300 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 1680 260 0 0 {name=Mrni
w=0.15u
l=10u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 1700 230 0 0 {name=l_Mrni_20_-30 lab=cmc}
C {lab_pin.sym} 1660 260 0 0 {name=l_Mrni_-20_0 lab=cmc}
C {lab_pin.sym} 1700 290 0 0 {name=l_Mrni_20_30 lab=rns}
C {lab_pin.sym} 1700 260 0 0 {name=l_Mrni_20_0 lab=vss}
T {matched to XMsni} 1720 185 0 0 0.18 0.18 {}
C {sg13g2_pr/sg13_lv_nmos.sym} 2100 260 0 0 {name=Mrns
w=0.75u
l=5u
ng=1
m=1
model=sg13_lv_nmos
spiceprefix=X}
C {lab_pin.sym} 2120 230 0 0 {name=l_Mrns_20_-30 lab=rns}
C {lab_pin.sym} 2080 260 0 0 {name=l_Mrns_-20_0 lab=nstarve}
C {lab_pin.sym} 2120 290 0 0 {name=l_Mrns_20_30 lab=vss}
C {lab_pin.sym} 2120 260 0 0 {name=l_Mrns_20_0 lab=vss}
T {starved to 30 nA} 2140 185 0 0 0.18 0.18 {}
C {capa.sym} 0 520 0 0 {name=Csps
value=0.5f
m=1}
C {lab_pin.sym} 0 490 0 0 {name=l_Csps_0_-30 lab=sps}
C {lab_pin.sym} 0 550 0 0 {name=l_Csps_0_30 lab=vss}
T {wire-load estimates} 40 445 0 0 0.18 0.18 {}
C {capa.sym} 420 520 0 0 {name=Csns
value=0.5f
m=1}
C {lab_pin.sym} 420 490 0 0 {name=l_Csns_0_-30 lab=sns}
C {lab_pin.sym} 420 550 0 0 {name=l_Csns_0_30 lab=vss}
C {capa.sym} 840 520 0 0 {name=Ctps
value=0.5f
m=1}
C {lab_pin.sym} 840 490 0 0 {name=l_Ctps_0_-30 lab=tps}
C {lab_pin.sym} 840 550 0 0 {name=l_Ctps_0_30 lab=vss}
C {capa.sym} 1260 520 0 0 {name=Ctns
value=0.5f
m=1}
C {lab_pin.sym} 1260 490 0 0 {name=l_Ctns_0_-30 lab=tns}
C {lab_pin.sym} 1260 550 0 0 {name=l_Ctns_0_30 lab=vss}
C {capa.sym} 1680 520 0 0 {name=Crps
value=0.5f
m=1}
C {lab_pin.sym} 1680 490 0 0 {name=l_Crps_0_-30 lab=rps}
C {lab_pin.sym} 1680 550 0 0 {name=l_Crps_0_30 lab=vss}
C {capa.sym} 2100 520 0 0 {name=Crns
value=0.5f
m=1}
C {lab_pin.sym} 2100 490 0 0 {name=l_Crns_0_-30 lab=rns}
C {lab_pin.sym} 2100 550 0 0 {name=l_Crns_0_30 lab=vss}
