Bias start-up from a supply ramp

* supplies ramp from 0 in 10 us after 1 us
Vvdd vdds 0 PWL(0 0 1u 0 11u {vdd})
Rvdd vdds vdd 100
Vvddh vddhs 0 PWL(0 0 1u 0 11u {vddd})
Rvddh vddhs vddh 100
Vpix vpix 0 1.2
Vrs rss 0 {vddd}
Rrs rss rs 1k

* bench reference through its source impedance
Vref vrefs 0 0.5
Rref vrefs vref 10k

* bias with its Rb, current probe in the rb wire
Xbias vref rbb irefn irefp ncol nstarve pstarve vdd 0 bias
Vib rbb rb 0
Xr vref vref vref vref rb 0 vdd vdd 0 rarray

* second Rb held at 0.5 V, to measure Rb in this run
Vrm rbm 0 0.5
Xrm 0 0 0 0 rbm 0 vdd vdd 0 rarray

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
.save i(vib) i(vrm) v(vref) v(rb) v(vdd) v(xbias.pg) v(xbias.x) v(ncol)
.tran 20n 150u 0 50n

.control
run

* final values and the ideal VREF/Rb
let ib = i(vib)
let npts = length(ib)
let ibf = ib[npts-1]
let rbm = -0.5/i(vrm)[npts-1]
let vrefv = v(vref)[npts-1]
let ib_na = ibf*1e9
let ib_ratio = ibf/(vrefv/rbm)

* settling: last time outside 2% of the final value
let bad = abs(ib-ibf) gt 0.02*abs(ibf)
let tbad = time*bad
let settle_us = (vecmax(tbad) - 1u)*1e6
if abs(ib_ratio - 1) gt 0.1
  let settle_us = 1000
end
if vecmax(tbad) gt 140u
  let settle_us = 1000
end
echo "settle_us = $&settle_us"
echo "ib_na = $&ib_na"
echo "ib_ratio = $&ib_ratio"
wrdata ib.txt ib v(xbias.pg) v(xbias.x) v(vdd) v(ncol)
rusage time
.endc
.end
