DAC unit currents and transition charge

* supplies ramp up first, so the bias starts as it does in use
Vvdd vdds 0 PWL(0 0 1u 0 11u {vdd})
Rvdd vdds vdd 100
Vvddh vddhs 0 PWL(0 0 1u 0 11u {vddd})
Rvddh vddhs vddh 100

* bench reference through its source impedance
Vref vrefs 0 0.5
Rref vrefs vref 10k

* bias and its Rb make irefn and irefp
Xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
Xr vref vref vref vref rb 0 vdd vdd 0 rarray

* decision from inverters driven with 1 ns edges, d rises at 150 us and falls at 160 us
Vdin din 0 PWL(0 {vdd} 150u {vdd} 150.001u 0 160u 0 160.001u {vdd})
Vdbin dbin 0 PWL(0 0 150u 0 150.001u {vdd} 160u {vdd} 160.001u 0)
XMd1n d din 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMd1p d din vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
XMd2n db dbin 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMd2p db dbin vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
Cd d 0 2f
Cdb db 0 2f

* summing nodes held at 0.45 V for the transitions, then at 0.34 and 0.64 V with d = 0
* The first hold is long because the reference gates (about 2 pF on 10 nA) settle with a 12 us time constant.
Xdac sump sumn d db irefn irefp vdd vddh 0 dac
Vsp sump 0 PWL(0 0.45 170u 0.45 170.1u 0.34 190u 0.34 190.1u 0.64)
Vsn sumn 0 PWL(0 0.45 170u 0.45 170.1u 0.34 190u 0.34 190.1u 0.64)

.option method=gear reltol=1e-4 abstol=1e-15
.save i(vsp) i(vsn) v(d) v(db) v(vdd)
.tran 1n 210u 0 5n

.control
run

* unit currents with d = 0: PMOS unit into sump, NMOS unit from sumn
* Every measure starts from a sentinel, so a failed one prints a failing figure.
let ip34 = 0
let in34 = 0
let ip45 = 0
let in45 = 0
let ip64 = 0
let in64 = 0
meas tran ip34 avg i(vsp) from=185u to=190u
meas tran in34 avg i(vsn) from=185u to=190u
meas tran ip45 avg i(vsp) from=140u to=150u
meas tran in45 avg i(vsn) from=140u to=150u
meas tran ip64 avg i(vsp) from=205u to=210u
meas tran in64 avg i(vsn) from=205u to=210u
let ip_na_034 = ip34*1e9
let in_na_034 = -in34*1e9
let ip_na_045 = ip45*1e9
let in_na_045 = -in45*1e9
let ip_na_064 = ip64*1e9
let in_na_064 = -in64*1e9
echo "ip_na_034 = $&ip_na_034"
echo "in_na_034 = $&in_na_034"
echo "ip_na_045 = $&ip_na_045"
echo "in_na_045 = $&in_na_045"
echo "ip_na_064 = $&ip_na_064"
echo "in_na_064 = $&in_na_064"

* charge error of one rising and one falling transition against ideal steps at the d edges
let idiff = i(vsp) - i(vsn)
let i0 = 1e30
let i1 = 1e30
let qtot = 1e30
let tup = 1e30
let tdn = 1e30
let vddv = 0
meas tran i0 avg idiff from=146u to=149.9u
meas tran i1 avg idiff from=156u to=159.9u
meas tran qtot integ idiff from=149u to=170u
meas tran vddv avg v(vdd) from=140u to=149u
let half = vddv/2
meas tran tup when v(d)=$&half rise=1 from=149u
meas tran tdn when v(d)=$&half fall=1 from=159u
let qideal = i0*(tup - 149u) + i1*(tdn - tup) + i0*(170u - tdn)
let qglitch_fc = (qtot - qideal)*1e15
if i0 eq 1e30 or i1 eq 1e30 or qtot eq 1e30 or tup eq 1e30 or tdn eq 1e30
  let qglitch_fc = 1000
end
let idiff_na = (i0 - i1)*1e9
echo "qglitch_fc = $&qglitch_fc"
echo "idiff_na = $&idiff_na"
wrdata glitch.txt idiff v(d)
.endc
.end
