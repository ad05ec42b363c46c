intcap characterization: reset-path R_on, off leakage, driver current

* supplies, cell supply separate from the bias stand-ins
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddb vddb 0 {vdd}
Vddd vddd 0 {vddd}

* starving bias stand-ins
Inst vddb nstarve 20n
XMnref nstarve nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
Ipst pstarve 0 20n
XMpref pstarve pstarve vddb vddb sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* rst from the logic, vddd level, 1 ns edges, 1 kOhm driver
Vrst rstsrc 0 pulse(0 {vddd} 4u 1n 1n 6u 40u)
Rrst rstsrc rst 1k

* cell under test, integrator nodes held by probe sources on a swept common mode,
* summing nodes 50 mV apart (well above the OTA's error) and outputs at a +-0.1 V state
Vcm cmref 0 0.45
Vsump sump cmref 0.025
Vsumn sumn cmref -0.025
Voutp outp cmref 0.1
Voutn outn cmref -0.1
Xdut sump sumn outp outn rst rst bypon bypb nstarve pstarve vdd 0 intcap

* second cell held in reset for R_on, 2 mV across the summing-node path
Rrston vddd rsthigh 1k
Vronp ronsump cmref 0.001
Vronn ronsumn cmref -0.001
Vronq ronoutp cmref 0
Vrono ronoutn cmref 0
Xron ronsump ronsumn ronoutp ronoutn rsthigh rsthigh ronbypon ronbypb nstarve pstarve vddr 0 intcap

.option method=gear reltol=1e-4
.save v(cmref) v(rst) v(xdut.rston) v(xdut.rstb) v(xdut.mids) v(xdut.vcm) i(vdd) i(vsump) i(vsumn) i(vronp)

.control
* leakage and R_on at 0.34, 0.45 and 0.64 V
dc vcm 0.34 0.64 0.01
let leakp = abs(i(vsump))*1e12
let leakn = abs(i(vsumn))*1e12
let leakd = (i(vsump) - i(vsumn))*1e12/2
let ron = 0.002/abs(i(vronp))
print v(cmref) leakp leakd ron
let leakmax = vecmax(leakp)
if vecmax(leakn) > leakmax
  let leakmax = vecmax(leakn)
end
let ronk = vecmax(ron)/1000
let roncint = vecmax(ron)*4e-12*1e6
let leakdiff = vecmax(abs(leakd))
echo "leak_pa = $&leakmax"
echo "leak_diff_pa = $&leakdiff"
echo "ron_kohm = $&ronk"
echo "ron_cint_us = $&roncint"

* driver current over a 6 us reset and the 30 us after it
tran 10n 40u
meas tran iavg avg i(vdd) from=0 to=40u
let idrv = -iavg*1e9
meas tran vcmid find v(xdut.vcm) at=2u
echo "idrv_na = $&idrv"
echo "vcm_v = $&vcmid"
.endc
.end
