Output common-mode loop: small-signal gain of cmfb and the fiota CM sources, loop crossover on CL

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

* bias stand-ins
istarven vdd nstarve 20n
xrefn nstarve nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
istarvep pstarve 0 20n
xrefp pstarve pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* both sense inputs on one source at vdd/2, where the loop settles
vcm cm 0 dc {vdd/2} ac 1
xcm cm cm cmc nstarve pstarve vdd 0 cmfb

* The two CM sources of fiota, same size, into nodes held at vdd/2. The current into vclp
* against the input is the loop transconductance of one side.
xcmop clp cmc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
xcmon cln cmc vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
vclp clp 0 {vdd/2}
vcln cln 0 {vdd/2}

.control
op
let isrc_na = 1e9 * i(vclp)
let icmfb_na = 1e9 * (-i(vsup) - 40e-9 - i(vclp) - i(vcln))
let vref_v = v(xcm.ref)
let vcmc_v = v(cmc)
echo "isrc_na = $&isrc_na"
echo "icmfb_na = $&icmfb_na"
echo "vref_v = $&vref_v"
echo "vcmc_v = $&vcmc_v"

* The loop gain is gcm / (s CL) with CL = 4.06 pF a side (XCLp), so it crosses unity at
* gcm / (2 pi CL), and the phase that gcm has lost there comes off the 90 degrees of CL.
ac dec 20 100 100meg
let gcm = -i(vclp)
let gcm0 = vm(gcm)[0]
let f3 = 0
meas ac f3 when vm(gcm)=$&gcm0/1.41421
let gcm_us = 1e6 * gcm0
let fu_khz = 1e-3 * gcm0 / (2 * pi * 4.06e-12)
let fu = 1e3 * fu_khz
let gcm_ph = 180 / pi * cph(gcm)
let ph_fu = 0
meas ac ph_fu find gcm_ph at=$&fu
let pm_deg = 90 + ph_fu
let f3_mhz = 1e-6 * f3
echo "gcm_us = $&gcm_us"
echo "fu_khz = $&fu_khz"
echo "f3_mhz = $&f3_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
