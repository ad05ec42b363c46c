Integrator OTA: average differential output current against a differential input, at eight input common modes

.option method=gear reltol=1e-4 chgtol=1e-15

vsup vdd 0 {vdd}
vsuph vddh 0 {vddd}

* bias from vref through the channel's 1 kOhm, loaded by Rb in rarray, the dac and the column load
vref_source vref_source 0 0.5
rvref vref_source vref 1k
xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
xrb vref vref vref vref rb 0 vdd vdd 0 rarray
xdac hold hold d db irefn irefp vdd vddh 0 dac
rd vdd d 1k
rdb db 0 1k
vhold hold 0 0.5
xcolload colhold ncol 0 colload
vcolhold colhold 0 0.7

* Staircase of vd = inp - inn, 6 us a step, repeated at every input CM:
* -60, -40, -20, -10, 0, 10, 20, 40, 60 mV. The CM steps every 54 us through
* 0.30, 0.34, 0.40, 0.45, 0.50, 0.55, 0.60 and 0.64 V. Both inputs see 10 kOhm.
vvd vd 0 pwl(0 -60m 6u -60m 6.01u -40m 12u -40m 12.01u -20m 18u -20m 18.01u -10m 24u -10m
+ 24.01u 0 30u 0 30.01u 10m 36u 10m 36.01u 20m 42u 20m 42.01u 40m 48u 40m 48.01u 60m 53.99u 60m 54u -60m) r=0
vcm cm 0 pwl(0 0.30 54u 0.30 54.01u 0.34 108u 0.34 108.01u 0.40 162u 0.40 162.01u 0.45 216u 0.45
+ 216.01u 0.50 270u 0.50 270.01u 0.55 324u 0.55 324.01u 0.60 378u 0.60 378.01u 0.64 432u 0.64)
bip inp_source 0 v = v(cm) + v(vd) / 2
bin inn_source 0 v = v(cm) - v(vd) / 2
rip inp_source inp 10k
rin inn_source inn 10k

* outputs (after Riso) held at vdd/2; the sources take the output current
vop outp 0 {vdd/2}
von outn 0 {vdd/2}
xdut inp inn outp outn cmc nstarve pstarve vdd 0 fiota
xcm outp outn cmc nstarve pstarve vdd 0 cmfb
.ic v(xdut.q)=0
.save i(vop) i(von) v(inp) v(inn)

.control
tran 10n 432u 0 50n
* Differential half of the output current, in ngspice's sign (positive into a source's + terminal),
* averaged over the last 4 us of each step. A failed measure prints 1e+39.
let idiff = (i(vop) - i(von)) / 2
let c = 0
while c < 8
  let k = 0
  while k < 9
    let ta = 54u * c + 6u * k + 2u
    let tb = 54u * c + 6u * k + 6u
    let iavg = 1e30
    meas tran iavg avg idiff from=$&ta to=$&tb
    let ina = iavg * 1e9
    echo "idiff_na_cm{$&c}_step$&k = $&ina"
    let k = k + 1
  end
  let c = c + 1
end
rusage time
.endc
.end
