* colload: column current sink
.subckt colload col ncol vss
* 10 copies at 50 nA, w=1u l=12u carries 5 reference units within 3% at every corner (fitted), saturated from 0.15 V
XMl1 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl2 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl3 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl4 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl5 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl6 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl7 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl8 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl9 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
XMl10 col ncol vss vss sg13_lv_nmos w=1u l=12u ng=1 m=1
.ends colload
