* cmfb: replica-biased inverter common-mode sensing and push-pull correction
.subckt cmfb outp outn cmc nstarve pstarve vdd vss

* vdd/2 reference
* Each diode sits in its own well with bulk on source, so equal currents give equal Vsg
* and ref = vdd/2 at every corner. Long and narrow for 3 nA at tt (0.2 nA ss_cold, 12 nA ff_hot).
XMrefu ref ref vdd vdd sg13_lv_pmos w=0.15u l=40u ng=1 m=1
* matched to XMrefu
XMrefl vss vss ref ref sg13_lv_pmos w=0.15u l=40u ng=1 m=1

* sense inverters
* NMOS half, same as the replica XMrepn, 5 nA at balance, Vgs 0.19 V ss_cold and 0.04 V ff_hot
XMsenpn ndrain outp nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* PMOS half, same as the replica XMrepp, 5 nA at balance, Vsg 0.30 V at ss_cold leaves the rail device 0.1 V
XMsenpp pdrain outp prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1
* matched to XMsenpn
XMsennn ndrain outn nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* matched to XMsenpp
XMsennp pdrain outn prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1

* replica inverter halves, gates on the reference
* same device as the sense NMOS halves, its drain on a diode like theirs
XMrepn nrep ref nrail vss sg13_lv_nmos w=1u l=2u ng=1 m=1
* same device as the sense PMOS halves, its drain on a diode like theirs
XMrepp prep ref prail prail sg13_lv_pmos w=2u l=1u ng=1 m=1

* nrail servo
* The replica current is mirrored twice and compared with 5 nA at nserv, which drives the rail
* device. The two mirrors keep the replica's drain near vdd, because a plain flipped follower put
* it within 10 mV of nrail at ff_hot, where long NMOS need only 0.04 V of Vgs.
XMnrepd nrep nrep vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
XMnrepc nmid nrep vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
XMnsub ndrain nrep vdd vdd sg13_lv_pmos w=1.5u l=2u ng=3 m=1
* unit NMOS mirror, same as the nstarve reference
XMnmidd nmid nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* unit copy
XMnmidc nserv nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* four pstarve units in series for 5 nA, the target of the replica current
XMntgt nserv pstarve vdd vdd sg13_lv_pmos w=0.5u l=10u ng=1 m=1
* series unit
* series unit
* series unit
* rail device, carries 15 nA at balance and works in triode down to 0.1 V of nrail at ss_cold
XMnrail nrail nserv vss vss sg13_lv_nmos w=0.5u l=1u ng=1 m=1
* 73 fF sets the servo's dominant pole near 300 kHz, well below its mirror poles
XCnserv nserv vss cap_cmim w=7u l=7u m=1

* prail servo
XMprepd prep prep vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
XMprepc pmid prep vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
XMpsub pdrain prep vss vss sg13_lv_nmos w=1.5u l=2u ng=3 m=1
* unit PMOS mirror
XMpmidd pmid pmid vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* unit copy
XMpmidc pserv pmid vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMptgt pserv nmid vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* rail device, 0.1 V from vdd at ss_cold
XMprail prail pserv vdd vdd sg13_lv_pmos w=1u l=1u ng=1 m=1
* same as XCnserv
XCpserv pserv vss cap_cmim w=7u l=7u m=1

* sink path, from the NMOS halves
* two units take the 10 nA of both NMOS halves
XMndrd ndrain ndrain vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMndrc cmn ndrain vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* unit NMOS diode of the sinks
XMcmnd cmn cmn vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1

* source path, from the PMOS halves
* two units take the 10 nA of both PMOS halves
XMpdrd pdrain pdrain vss vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
XMpdrc cmc pdrain vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* unit PMOS diode of the sources
XMcmcd cmc cmc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* correction on the outputs, two units each way a side, 10 nA at balance
* source into outp
XMsrcp outp cmc vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* second unit
* source into outn
XMsrcn outn cmc vdd vdd sg13_lv_pmos w=1u l=2u ng=2 m=1
* second unit
* sink from outp
XMsnkp outp cmn vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* second unit
* sink from outn
XMsnkn outn cmn vss vss sg13_lv_nmos w=1u l=2u ng=2 m=1
* second unit

* wire-load estimates
Cref ref vss 1f
Cnrail nrail vss 2f
Cprail prail vss 2f
Cndrain ndrain vss 1f
Cpdrain pdrain vss 1f
Cnrep nrep vss 0.5f
Cprep prep vss 0.5f
Cnmid nmid vss 0.5f
Cpmid pmid vss 0.5f
Ccmn cmn vss 1f
Ccmc cmc vss 1f
.ends cmfb
