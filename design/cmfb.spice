* cmfb: starved-inverter common-mode sensing
.subckt cmfb outp outn cmc nstarve pstarve vdd vss

* sense inverter on outp
* starved to 30 nA (1.5x pstarve reference), a ceiling for ff_hot
XMsps sps pstarve vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 m=1
* long, about 15 nA at a 0.45 V input (tt), small gate load
XMspi cmc outp sps vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
* long, balances XMspi near 0.45 V at tt
XMsni cmc outp sns vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
* starved to 30 nA (1.5x nstarve reference)
XMsns sns nstarve vss vss sg13_lv_nmos w=0.75u l=5u ng=1 m=1

* sense inverter on outn
* starved to 30 nA
XMtps tps pstarve vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 m=1
* matched to XMspi
XMtpi cmc outn tps vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
* matched to XMsni
XMtni cmc outn tns vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
* starved to 30 nA
XMtns tns nstarve vss vss sg13_lv_nmos w=0.75u l=5u ng=1 m=1

* self-biased load inverter, a replica of one sense inverter, so cmc moves -2x the CM error
* starved to 30 nA
XMrps rps pstarve vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 m=1
* matched to XMspi
XMrpi cmc cmc rps vdd sg13_lv_pmos w=0.3u l=2u ng=1 m=1
* matched to XMsni
XMrni cmc cmc rns vss sg13_lv_nmos w=0.15u l=10u ng=1 m=1
* starved to 30 nA
XMrns rns nstarve vss vss sg13_lv_nmos w=0.75u l=5u ng=1 m=1

* wire-load estimates
Csps sps vss 0.5f
Csns sns vss 0.5f
Ctps tps vss 0.5f
Ctns tns vss 0.5f
Crps rps vss 0.5f
Crns rns vss 0.5f
.ends cmfb
