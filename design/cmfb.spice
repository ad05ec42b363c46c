* cmfb: replica-biased inverter common-mode sensing and push-pull correction
.subckt cmfb outp outn cmc nstarve pstarve vdd vss

* vdd/2 reference
* Each diode sits in its own well with bulk on source, so equal currents give equal Vsg
* and ref = vdd/2 at every corner. Long and narrow for 3 nA at tt (0.2 nA ss_cold, 12 nA ff_hot).
XMrefu ref ref vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* matched to XMrefu
XMrefl vss vss ref ref sg13_lv_pmos w=0.15u l=40u ng=1 m=1

* sense inverter on outp
* 4.3 nA at its trip point, Vgs 0.20 V at ss_cold and 0.08 V at ff_hot, 2 um2 against offset
XMsenpn ndrain outp nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* Vsg 0.29 V at ss_cold, which leaves 0.115 V for the prail devices, 2 um2 against offset
XMsenpp pdrain outp prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1

* sense inverter on outn
* matched to XMsenpn
XMsennn ndrain outn nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* matched to XMsenpp
XMsennp pdrain outn prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1

* replica inverter, input on ref
* matched to XMsenpn, drain on a diode like the sense halves
XMrepn nrep ref nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* matched to XMsenpp, drain on a diode like the sense halves
XMrepp prep ref prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1

* nrail servo
* The replica current is mirrored twice and compared with the target at nserv, which drives the
* rail device. A plain flipped follower would hold the replica's drain at the rail device's Vgs,
* which at ff_hot is only 10 mV above nrail.
* two PMOS units, same as the pstarve reference
XMnrepd nrep nrep vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* two units, 1:1
XMnrepc nmid nrep vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* unit NMOS diode
XMnmidd nmid nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* 1:1
XMnmidc nserv nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* target, 4.5 nA at tt (3.4 nA ss_cold, 6.5 nA ff_hot) from pstarve
XMntgt nserv pstarve vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1
* 13 nA at balance (9.8 nA ss_cold, 17 nA ff_hot), nrail 0.20 V at ss_cold
XMnrail nrail nserv ncap vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* five nstarve units cap the rail at 100 nA, so a large differential output cannot draw microamps
XMncap ncap nstarve vss vss sg13_lv_nmos w=2.5u l=5u ng=5 m=1
* 73 fF puts the servo's dominant pole below its mirror poles
XCnserv nserv vss cap_cmim w=7u l=7u m=1

* prail servo
* two NMOS units
XMprepd prep prep vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* two units, 1:1
XMprepc pmid prep vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* unit PMOS diode
XMpmidd pmid pmid vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* 1:1
XMpmidc pserv pmid vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* The target is a copy of the nrail replica current, so both replica halves carry the same current
* and the trip point does not move with a mismatch of two separate targets.
XMptgt pserv nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* 13 nA at balance, with 0.115 V across it and XMpcap at ss_cold
XMprail prail pserv pcap vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
* five pstarve units cap the rail at 100 nA
XMpcap pcap pstarve vdd vdd sg13_lv_pmos w=2.5u l=2u ng=5 m=1
* same as XCnserv
XCpserv pserv vss cap_cmim w=7u l=7u m=1

* sink path
* Takes 1.5 replica currents off the 2 of the NMOS halves, so only a quarter of the sense current
* is mirrored at balance while every change passes in full.
XMnsub ndrain nrep vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
* unit diode, 2.2 nA at balance
XMndrd ndrain ndrain vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* 1:2
XMndrc cmn ndrain vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* unit diode of the sinks
XMcmnd cmn cmn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1

* source path
* mirror image of XMnsub
XMpsub pdrain prep vss vss sg13_lv_nmos w=1.5u l=2u ng=3 m=1
* unit diode, 2.2 nA at balance
XMpdrd pdrain pdrain vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* 1:2
XMpdrc cmc pdrain vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* unit diode of the sources
XMcmcd cmc cmc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* correction on the outputs
* 1:2 from the cmc diode, 12 nA at balance
XMsrcp outp cmc vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* matched to XMsrcp
XMsrcn outn cmc vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* 1:2 from the cmn diode, 11 nA at balance
XMsnkp outp cmn vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* matched to XMsnkp
XMsnkn outn cmn vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1

* wire-load estimates
Cref ref vss 1f
Cnrail nrail vss 2f
Cprail prail vss 2f
Cncap ncap vss 0.5f
Cpcap pcap vss 0.5f
Cndrain ndrain vss 1f
Cpdrain pdrain vss 1f
Cnrep nrep vss 0.5f
Cprep prep vss 0.5f
Cnmid nmid vss 0.5f
Cpmid pmid vss 0.5f
Ccmn cmn vss 1f
Ccmc cmc vss 1f
.ends cmfb
