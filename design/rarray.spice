* rarray: input and bias resistors from one rhigh unit
.subckt rarray vinp sump vinn sumn rb bypon bypb vdd vss
* row order D B P N P B N P N B N P N B P N P B D: P at 2 4 7 11 14 16, N at 3 6 8 10 12 15,
* B at 1 5 9 13 17, so all three share their centroid at 9
* Ru 2 MOhm at tt: l fitted from the rhigh model, 3238 Ohm/um plus 300 Ohm heads
* Rin = 6 Ru = 12 MOhm a side and Rb = 5 Ru = 10 MOhm, so I_D Rin = 12.5 nA x 12 MOhm = 150 mV:
* Rin is 4x the first cut's, so the OTA carries a quarter of the current and stays in its linear range
XRD0 vss vss vss rhigh w=0.5u l=617.6u m=1 b=0
XRB1 rb b1 vss rhigh w=0.5u l=617.6u m=1 b=0
XRP1 vinp p1 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN1 vinn n1 vss rhigh w=0.5u l=617.6u m=1 b=0
XRP2 p1 p2 vss rhigh w=0.5u l=617.6u m=1 b=0
XRB2 b1 b2 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN2 n1 n2 vss rhigh w=0.5u l=617.6u m=1 b=0
XRP3 p2 p3 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN3 n2 n3 vss rhigh w=0.5u l=617.6u m=1 b=0
XRB3 b2 b3 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN4 n3 n4 vss rhigh w=0.5u l=617.6u m=1 b=0
XRP4 p3 p4 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN5 n4 n5 vss rhigh w=0.5u l=617.6u m=1 b=0
XRB4 b3 b4 vss rhigh w=0.5u l=617.6u m=1 b=0
XRP5 p4 p5 vss rhigh w=0.5u l=617.6u m=1 b=0
XRN6 n5 sumn vss rhigh w=0.5u l=617.6u m=1 b=0
XRP6 p5 sump vss rhigh w=0.5u l=617.6u m=1 b=0
XRB5 b4 vss vss rhigh w=0.5u l=617.6u m=1 b=0
XRD18 vss vss vss rhigh w=0.5u l=617.6u m=1 b=0

* reset bypass of five of the six Rin units on each side
* For the first cycles of the integrator reset, Rin is one unit (2 MOhm), so the summing-node
* common mode follows a column step with Ru Cint = 8 us instead of 48 us. Both sides are bypassed,
* so the common mode that the reset leaves is the one of conversion, (vinp + vinn)/2. The bypass
* opens two cycles before the reset ends, because the column steps by the change of the Rin
* current times the follower's output resistance (7 mV at ss_cold), and it must settle before the
* window starts.
* l = 2 um keeps the off leakage in the fA range against 8 nA of signal at ff_hot
XMbpn vinp bypon p5 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* PMOS half of the gate, same size, conducts with the column near its reset level, where the NMOS is nearly off
XMbpp vinp bypb p5 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
* matched to XMbpn
XMbnn vinn bypon n5 vss sg13_lv_nmos w=0.5u l=2u ng=1 m=1
* matched to XMbpp
XMbnp vinn bypb n5 vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* wire-load estimates
Cp1 p1 vss 2f
Cp2 p2 vss 2f
Cp3 p3 vss 2f
Cp4 p4 vss 2f
Cp5 p5 vss 2f
Cn1 n1 vss 2f
Cn2 n2 vss 2f
Cn3 n3 vss 2f
Cn4 n4 vss 2f
Cn5 n5 vss 2f
Cb1 b1 vss 2f
Cb2 b2 vss 2f
Cb3 b3 vss 2f
Cb4 b4 vss 2f
.ends rarray
