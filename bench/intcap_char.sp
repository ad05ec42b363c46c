intcap characterization: reset-path R_on, off leakage, driver current

* supplies, with the R_on cell on its own
Vdd vdd 0 {vdd}
Vddr vddr 0 {vdd}
Vddd vddd 0 {vddd}

* The cell no longer uses its starving ports, so they are tied off.
Rnstarve nstarve 0 1k
Rpstarve pstarve vdd 1k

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
.save v(cmref) v(rst) v(xdut.rston) v(xdut.rstb) v(xdut.mids) v(xdut.mido) v(xdut.vcm) i(vdd) i(vddr) i(vsump) i(vsumn) i(vronp)

.control
* idle current of the cell held in reset, which is the vcm generator's and the drivers' leakage
op
let icell = -i(vddr)*1e9
echo "ireset_na = $&icell"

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

* vcm under the leakage of the swept summing nodes
let vcm_sweep_low = vecmin(v(xdut.vcm))
let vcm_sweep_high = vecmax(v(xdut.vcm))
echo "vcm_sweep_low_v = $&vcm_sweep_low"
echo "vcm_sweep_high_v = $&vcm_sweep_high"

* driver current over a 6 us reset and the 30 us after it
* A failed meas keeps the old value of its vector, so each one starts at 1000.
tran 10n 40u
let iavg = 1000
let vcmid = 1000
let vcm_low = 1000
let vcm_high = 1000
let vcm_2us = 1000
let vcm_5us = 1000
meas tran iavg avg i(vdd) from=0 to=40u
meas tran vcmid find v(xdut.vcm) at=2u
let idrv = -iavg*1e9
echo "idrv_na = $&idrv"
echo "vcm_v = $&vcmid"

* vcm after the release at 10 us, against vcm_v before the pulse
meas tran vcm_low min v(xdut.vcm) from=10u to=40u
meas tran vcm_high max v(xdut.vcm) from=10u to=40u
meas tran vcm_2us find v(xdut.vcm) at=12u
meas tran vcm_5us find v(xdut.vcm) at=15u
echo "vcm_low_v = $&vcm_low"
echo "vcm_high_v = $&vcm_high"
echo "vcm_2us_v = $&vcm_2us"
echo "vcm_5us_v = $&vcm_5us"
.endc
.end
