Integrator OTA: average differential output current against a differential input (static transfer)

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}

* bias stand-ins, the 20 nA starve references
istarven vdd nstarve 20n
xrefn nstarve nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
istarvep pstarve 0 20n
xrefp pstarve pstarve vdd vdd sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* staircase of vd = inp - inn about a 0.5 V common mode, 8 us a step:
* -60, -40, -20, -10, 0, 10, 20, 40, 60 mV
vip inp 0 pwl(0 0.47 8u 0.47 8.01u 0.48 16u 0.48 16.01u 0.49 24u 0.49 24.01u 0.495 32u 0.495 32.01u 0.5
+ 40u 0.5 40.01u 0.505 48u 0.505 48.01u 0.51 56u 0.51 56.01u 0.52 64u 0.52 64.01u 0.53 72u 0.53)
vin inn 0 pwl(0 0.53 8u 0.53 8.01u 0.52 16u 0.52 16.01u 0.51 24u 0.51 24.01u 0.505 32u 0.505 32.01u 0.5
+ 40u 0.5 40.01u 0.495 48u 0.495 48.01u 0.49 56u 0.49 56.01u 0.48 64u 0.48 64.01u 0.47 72u 0.47)

* outputs (after Riso) held at 0.45 V; the sources take the output current
vop outp 0 0.45
von outn 0 0.45
xdut inp inn outp outn cmc nstarve pstarve vdd 0 fiota
xcm outp outn cmc nstarve pstarve vdd 0 cmfb
.save i(vop) i(von) v(inp) v(inn)

.control
tran 2n 72u
* differential half of the output current, in ngspice's sign (positive into a source's + terminal),
* averaged over the last 5 us of each step; a failed measure prints 1e+39
let idiff = (i(vop) - i(von)) / 2
let k = 0
while k < 9
  let ta = 8u * k + 3u
  let tb = 8u * k + 8u
  let iavg = 1e30
  meas tran iavg avg idiff from=$&ta to=$&tb
  let ina = iavg * 1e9
  echo "idiff_na_step$&k = $&ina"
  let k = k + 1
end
.endc
.end
