* fiota: floating-inverter digital OTA with isolation resistor
.subckt fiota inp inn outp outn cmc nstarve pstarve vdd vss

* FIA tails
* charge tail 40 nA (2x pstarve reference), sets x slope 40n/2/5f = 4 mV/ns
XMtailp tailp pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* switch Mp, on while q low, R_on far below the tail impedance
XMswp tp q tailp vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* discharge tail 40 nA (2x nstarve reference)
XMtailn tailn nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1
* switch Mn, on while q high
XMswn tn q tailn vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* FIA input pair
* wide for subthreshold at 20 nA down to vdd-vin = 0.2 V, bulk on tp against body effect
XMinp1 x1 inp tp tp sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* matched to XMinp1
XMinp2 x2 inn tp tp sg13_lv_pmos w=4u l=0.13u ng=1 m=1
* carries 20 nA at vin = 0.34 V at ss_cold
XMinn1 x1 inp tn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* matched to XMinn1
XMinn2 x2 inn tn vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1

* keep-alive
* Each device takes up to 10 nA of the charge tail only when tp nears vdd, which keeps
* the stage oscillating where the input PMOS pair is cut off (high input CM at ss_cold).
XMalive1 x1 pstarve tp tp sg13_lv_pmos w=0.25u l=2u ng=1 m=1
* matched to XMalive1
XMalive2 x2 pstarve tp tp sg13_lv_pmos w=0.25u l=2u ng=1 m=1

* Each takes up to 10 nA of the discharge tail only when tn nears vss, for a low input CM
* at ss_cold.
XMalive3 x1 nstarve tn vss sg13_lv_nmos w=0.25u l=5u ng=1 m=1
* matched to XMalive3
XMalive4 x2 nstarve tn vss sg13_lv_nmos w=0.25u l=5u ng=1 m=1

* first chain stage x1 to y1
* starved to 40 nA
XMs1p1 s1p1 pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* Long and weak, so y1 falls with x1 near 0.61 V at ff_hot (0.43 V tt), while the input
* PMOS still have Vds across them. A minimum device tripped at 0.78 V there, in triode.
XMi1p1 y1 x1 s1p1 vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1
* minimum size, small load on x1
XMi1n1 y1 x1 s1n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 40 nA
XMs1n1 s1n1 nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1

* first chain stage x2 to y2
* starved to 40 nA
XMs1p2 s1p2 pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* matched to XMi1p1
XMi1p2 y2 x2 s1p2 vdd sg13_lv_pmos w=0.15u l=4u ng=1 m=1
* minimum size, small load on x2
XMi1n2 y2 x2 s1n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 40 nA
XMs1n2 s1n2 nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1

* second chain stage y1 to z1
* starved to 40 nA
XMs2p1 s2p1 pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* minimum size
XMi2p1 z1 y1 s2p1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMi2n1 z1 y1 s2n1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 40 nA
XMs2n1 s2n1 nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1

* second chain stage y2 to z2
* starved to 40 nA
XMs2p2 s2p2 pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* minimum size
XMi2p2 z2 y2 s2p2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMi2n2 z2 y2 s2n2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 40 nA
XMs2n2 s2n2 nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1

* CMC logic, C-element q = C(x1, x2) from y1 and y2
* starved to 40 nA
XMcps cps pstarve vdd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
* minimum size
XMcp1 cpm y1 cps vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMcp2 q y2 cpm vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMcn2 q y2 cnm vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* minimum size
XMcn1 cnm y1 cns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 40 nA
XMcns cns nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1

* C-element keeper
* starved to 20 nA
XMkps kps pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* minimum size
XMkip qb q kps vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMkin qb q kns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* starved to 20 nA
XMkns kns nstarve vss vss sg13_lv_nmos w=0.5u l=5u ng=1 m=1
* weak feedback, 2 nA against the 40 nA stacks
XMfps fps pstarve vdd vdd sg13_lv_pmos w=0.15u l=6u ng=1 m=1
* minimum size
XMfp q qb fps vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum size
XMfn q qb fns vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* weak feedback, 2 nA
XMfns fns nstarve vss vss sg13_lv_nmos w=0.15u l=15u ng=1 m=1

* pulsed output stage, outp side: I_on x (x2 after one stage - x1 after two)
* I_on = 13 x 20 nA = 260 nA, 29% above I_in,max x (1 + CL/Cint) = 100n x 2.01 = 201 nA
XMonp1 onp1 pstarve vdd vdd sg13_lv_pmos w=6.5u l=2u ng=1 m=1
* switch, R_on below 100 kOhm at ss_cold
XMsrcp1 srcp1 z1 onp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* switch, R_on below 100 kOhm at ss_cold
XMsrcp2 clp y2 srcp1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* switch
XMsnkp2 clp y2 snkp1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* switch
XMsnkp1 snkp1 z1 onn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* I_on sink, 13 x nstarve reference
XMonn1 onn1 nstarve vss vss sg13_lv_nmos w=6.5u l=5u ng=1 m=1

* pulsed output stage, outn side: I_on x (x1 after one stage - x2 after two)
* I_on source, 13 x pstarve reference
XMonp2 onp2 pstarve vdd vdd sg13_lv_pmos w=6.5u l=2u ng=1 m=1
* switch
XMsrcn1 srcn1 z2 onp2 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* switch
XMsrcn2 cln y1 srcn1 vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* switch
XMsnkn2 cln y1 snkn1 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* switch
XMsnkn1 snkn1 z2 onn2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* I_on sink, 13 x nstarve reference
XMonn2 onn2 nstarve vss vss sg13_lv_nmos w=6.5u l=5u ng=1 m=1

* load capacitors and isolation resistors
* CL 4.06 pF (1.5 fF/um2): slew I_on/CL = 64 mV/us, I_on x 100 ns / CL = 6.4 mV
XCLp clp vss cap_cmim w=52u l=52u m=1
* matched to XCLp
XCLn cln vss cap_cmim w=52u l=52u m=1
* Riso 200 kOhm, zero 1/(2 pi Riso CL) = 196 kHz near the follower crossover
XRisop clp outp vss rhigh w=0.5u l=62u m=1 b=0
* matched to XRisop
XRison cln outn vss rhigh w=0.5u l=62u m=1 b=0

* wire-load estimates
Ctailp tailp vss 1f
Ctp tp vss 1f
Ctailn tailn vss 1f
Ctn tn vss 1f
Cx1 x1 vss 1f
Cx2 x2 vss 1f
Cs1p1 s1p1 vss 0.5f
Cs1n1 s1n1 vss 0.5f
Cs1p2 s1p2 vss 0.5f
Cs1n2 s1n2 vss 0.5f
Cy1 y1 vss 2f
Cy2 y2 vss 2f
Cs2p1 s2p1 vss 0.5f
Cs2n1 s2n1 vss 0.5f
Cs2p2 s2p2 vss 0.5f
Cs2n2 s2n2 vss 0.5f
Cz1 z1 vss 2f
Cz2 z2 vss 2f
Ccps cps vss 0.5f
Ccpm cpm vss 0.5f
Ccnm cnm vss 0.5f
Ccns cns vss 0.5f
Cq q vss 2f
Ckps kps vss 0.5f
Ckns kns vss 0.5f
Cqb qb vss 1f
Cfps fps vss 0.5f
Cfns fns vss 0.5f
Conp1 onp1 vss 1f
Csrcp1 srcp1 vss 0.5f
Csnkp1 snkp1 vss 0.5f
Connx1 onn1 vss 1f
Conp2 onp2 vss 1f
Csrcn1 srcn1 vss 0.5f
Csnkn1 snkn1 vss 0.5f
Connx2 onn2 vss 1f
Cclp clp vss 5f
Ccln cln vss 5f
.ends fiota
