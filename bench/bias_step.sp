V-to-I loop step response

* supplies
Vvdd vdds 0 {vdd}
Rvdd vdds vdd 100
Vvddh vddhs 0 {vddd}
Rvddh vddhs vddh 100
Vpix vpix 0 1.2
Vrs rss 0 {vddd}
Rrs rss rs 1k

* bench reference through its source impedance, 10 mV step with a 100 ns edge
Vref vrefs 0 PWL(0 0.5 20u 0.5 20.1u 0.51)
Rref vrefs vref 10k

* bias with its Rb, current probe in the rb wire
Xbias vref rbb irefn irefp ncol nstarve pstarve vdd 0 bias
Vib rbb rb 0
Xr vref vref vref vref rb 0 vdd vdd 0 rarray

* loads: dac with d = 1, a column with its pixel at reset level
Xdac sump sumn d db irefn irefp vdd vddh 0 dac
Vsump sump 0 0.45
Vsumn sumn 0 0.45
Rd vdd d 1k
Rdb db 0 1k
Xcol col ncol 0 colload
Xpix vpix col rs vpix 0 pixel
Ccol col 0 2p

* starved-inverter consumers (stand-ins)
XMn1 vdd nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMn2 vdd nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMn3 vdd nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMn4 vdd nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
XMp1 0 pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMp2 0 pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMp3 0 pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1
XMp4 0 pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

.option method=gear reltol=1e-4
.save i(vib) v(vref) v(rb) v(xbias.pg)
.tran 10n 120u 0 20n

.control
run

* I_b before the step, at its end and at its peak
let ib = i(vib)
let npts = length(ib)
let ib0 = 1
let ibpk = 1
meas tran ib0 avg i(vib) from=15u to=20u
meas tran ibpk max i(vib) from=20u to=120u
let ib1 = ib[npts-1]
let overshoot_pct = 100*(ibpk - ib1)/(ib1 - ib0)
if ib1 - ib0 lt 0.1n
  let overshoot_pct = 1000
end
let step_na = (ib1 - ib0)*1e9
echo "overshoot_pct = $&overshoot_pct"
echo "step_na = $&step_na"
wrdata step.txt ib v(xbias.pg) v(rb)
rusage time
.endc
.end
