* rarray: input and bias resistors from one rhigh unit
.subckt rarray vinp sump vinn sumn rb vss
* row order D B B B N P B B P D N B B N P B B B D, so P, N and B share their centroid
* Ru 1 MOhm at tt: l fitted from the rhigh model, 3238 Ohm/um plus 300 Ohm heads
XRD0 vss vss vss rhigh w=0.5u l=308.7u m=1 b=0
XRB1 rb b1 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB2 b1 b2 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB3 b2 b3 vss rhigh w=0.5u l=308.7u m=1 b=0
XRN1 vinn n1 vss rhigh w=0.5u l=308.7u m=1 b=0
XRP1 vinp p1 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB4 b3 b4 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB5 b4 b5 vss rhigh w=0.5u l=308.7u m=1 b=0
XRP2 p1 p2 vss rhigh w=0.5u l=308.7u m=1 b=0
XRD9 vss vss vss rhigh w=0.5u l=308.7u m=1 b=0
XRN2 n1 n2 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB6 b5 b6 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB7 b6 b7 vss rhigh w=0.5u l=308.7u m=1 b=0
XRN3 n2 sumn vss rhigh w=0.5u l=308.7u m=1 b=0
XRP3 p2 sump vss rhigh w=0.5u l=308.7u m=1 b=0
XRB8 b7 b8 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB9 b8 b9 vss rhigh w=0.5u l=308.7u m=1 b=0
XRB10 b9 vss vss rhigh w=0.5u l=308.7u m=1 b=0
XRD18 vss vss vss rhigh w=0.5u l=308.7u m=1 b=0

* wire-load estimates
Cp1 p1 vss 2f
Cp2 p2 vss 2f
Cn1 n1 vss 2f
Cn2 n2 vss 2f
Cb1 b1 vss 2f
Cb2 b2 vss 2f
Cb3 b3 vss 2f
Cb4 b4 vss 2f
Cb5 b5 vss 2f
Cb6 b6 vss 2f
Cb7 b7 vss 2f
Cb8 b8 vss 2f
Cb9 b9 vss 2f
.ends rarray
