Output common-mode loop: step on a common-mode disturbance in the sense path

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

* fiota as a unity-gain follower at zero differential input
xdut inp inn outp outn cmc nstarve pstarve vdd 0 fiota
vfbn inn outp dc 0
vfbp inp outn dc 0

* comparator input stand-in
xcompp 0 outn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcompn 0 outp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* A 20 mV step in series with both cmfb inputs looks like a CM error of 20 mV, so the loop
* moves the output CM down by 20 mV and back up. 20 ns edges. cmfb's correction current reaches
* outp and outn through the same sources.
xcm sensep sensen cmc nstarve pstarve vddc 0 cmfb
vmeasc vdd vddc 0
vdistp sensep outp pwl(0 0 20u 0 20.02u 20m 40u 20m 40.02u 0)
vdistn sensen outn pwl(0 0 20u 0 20.02u 20m 40u 20m 40.02u 0)

* output CM through a 0.5 us filter, which removes the 2 MHz ripple of the pulsed output
* stage and keeps the CM loop response (time constant near 2 us)
ecm cmraw 0 vol='(v(outp) + v(outn)) / 2'
rcm cmraw cmout 100k
ccm cmout 0 5p

.ic v(xdut.clp)={vdd/2} v(xdut.cln)={vdd/2} v(xdut.q)=0
.save v(outp) v(outn) v(cmc) v(cmout) i(vmeasc)

.control
tran 2n 60u
let base = 1
let low = 1
let back = 1
let dip = 1
let peak = 1
meas tran base avg v(cmout) from=15u to=20u
meas tran low avg v(cmout) from=35u to=40u
meas tran back avg v(cmout) from=55u to=60u
meas tran dip min v(cmout) from=20u to=40u
meas tran peak max v(cmout) from=40u to=60u

* idle supply current of cmfb, outputs at rest and at zero differential
let icmfb = 1
meas tran icmfb avg i(vmeasc) from=15u to=20u
let icmfb_na = 1e9 * icmfb

let ovs = 1000
if abs(base - low) > 0.005
  let ovs_dn = 100 * (low - dip) / (base - low)
  let ovs_up = 100 * (peak - back) / (back - low)
  let ovs = ovs_dn
  if ovs_up > ovs_dn
    let ovs = ovs_up
  end
end
let cm_v = base
let cm_step_mv = 1000 * (base - low)
echo "cm_out_v = $&cm_v"
echo "cm_step_mv = $&cm_step_mv"
echo "overshoot_pct = $&ovs"
echo "icmfb_na = $&icmfb_na"
rusage time
.endc
.end
