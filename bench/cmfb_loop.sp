Output common-mode loop: small-signal transconductance of cmfb on its outputs, loop crossover on CL

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vsuph vddh 0 {vddd}

* bias from vref through the channel's 1 kOhm, loaded by Rb in rarray, the dac with d = 1 and the
* column load (dac outputs and column line held by fixtures)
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

* Both outputs on one source at vdd/2 plus the AC input. cmfb senses and corrects on the same
* nodes, so the current that it pushes into vcm against the input is the loop transconductance
* of both sides together.
vcm cm 0 dc {vdd/2} ac 1
vmeas vdd vddc 0
xcm cm cm cmc nstarve pstarve vddc 0 cmfb

.control
* net current that cmfb sinks from both outputs at vdd/2, and its supply current
op
let inet_na = -1e9 * i(vcm)
let icmfb_na = 1e9 * i(vmeas)
let vref_v = v(xcm.ref)
echo "inet_na = $&inet_na"
echo "icmfb_na = $&icmfb_na"
echo "vref_v = $&vref_v"

* large-signal drive of one side, 50 mV above and below the reference
let lo = vref_v - 0.06
let hi = vref_v + 0.06
let above = vref_v + 0.05
let below = vref_v - 0.05
set above = "$&above"
set below = "$&below"
dc vcm $&lo $&hi 0.002
let isink = -0.5e9 * i(vcm)
meas dc sink_50mv_na find isink at=$above
meas dc source_at_50mv find isink at=$below
let source_50mv_na = -source_at_50mv
echo "sink_50mv_na = $&sink_50mv_na"
echo "source_50mv_na = $&source_50mv_na"

* The loop gain of one side is gcm / (s CL) with CL = 4.06 pF (fiota's XCLp), so it crosses
* unity at gcm / (2 pi CL), and the phase that gcm has lost there comes off the 90 degrees of CL.
ac dec 20 100 100meg
let gcm = -i(vcm) / 2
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
