lvlup characterization: delay and average current

* supplies, the level shifter alone on vdd and vddd
Vdd vdd 0 {vdd}
Vddd vddd 0 {vddd}
Vdds vdds 0 {vdd}
Vddl vddl 0 {vddd}

* decision toggling at every edge of the 500 kHz clock, through an output inverter like the sampler's
Vsrc src 0 pulse(0 {vdd} 1u 1n 1n 1999n 4u)
XMsp a src vdds vdds sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMsn a src 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

Xdut a y vdd vddd 0 lvlup

* logic input stand-in
XMlp ylog y vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMln ylog y 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
Cy y 0 2f

.option method=gear reltol=1e-4
.save v(a) v(y) v(vdd) v(vddd) i(vdd) i(vddd)

.control
tran 0.1n 10u
let ahalf = maximum(v(a))/2
let yhalf = maximum(v(y))/2
let tlvl = -1

* a falls at 1 us and 5 us, rises at 3 us and 7 us, y follows a
let tar = -1
let tyr = -1
let taf = -1
let tyf = -1
meas tran tar when v(a)=$&ahalf rise=1 td=2u
meas tran tyr when v(y)=$&yhalf rise=1 td=2u
meas tran taf when v(a)=$&ahalf fall=1 td=4u
meas tran tyf when v(y)=$&yhalf fall=1 td=4u
if tar > 0 & tyr > tar & taf > 0 & tyf > taf
  let tlvl = (tyr - tar)*1e9
  if (tyf - taf)*1e9 > tlvl
    let tlvl = (tyf - taf)*1e9
  end
end

* two whole 4 us periods
meas tran ivdd avg i(vdd) from=1.5u to=9.5u
meas tran ivddd avg i(vddd) from=1.5u to=9.5u
let ilvl = -(ivdd + ivddd)*1e9
let plvl = -(ivdd*v(vdd)[0] + ivddd*v(vddd)[0])*1e9
echo "tlvl_ns = $&tlvl"
echo "ilvl_na = $&ilvl"
echo "plvl_nw = $&plvl"
.endc
.end
