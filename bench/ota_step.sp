Integrator OTA as a unity-gain differential follower, 50 mV step at three input common modes

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vsuph vddh 0 {vddd}

* One bias serves the three followers. It takes vref through the channel's 1 kOhm and is loaded
* by Rb in rarray, the dac with d = 1 and the column load (dac outputs and column line held by
* fixtures). Sharing it triples the gate load on nstarve and pstarve against the channel, and
* saves two thirds of the bias and load devices in this long run.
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

* one follower with cmfb and the comparator input stand-in
* The step sources sit in the feedback wires (outp to inn, outn to inp), so the settled
* differential output is twice the step. shift sets the input CM against the output CM.
.subckt follower vdd nstarve pstarve step shift=0
xdut inp inn outp outn cmc nstarve pstarve vdd 0 fiota
xcm outp outn cmc nstarve pstarve vdd 0 cmfb
xcompp 0 outn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcompn 0 outp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
efbn inn fbn step 0 -1
vfbn fbn outp dc {shift}
efbp inp fbp step 0 1
vfbp fbp outn dc {shift}
.ends follower

* +-25 mV step, 20 ns edges, up at 25 us and down at 45 us
vstep step 0 pwl(0 0 25u 0 25.02u 25m 45u 25m 45.02u 0)

xlow vdd nstarve pstarve step follower shift=-0.11
xmid vdd nstarve pstarve step follower shift=0
xhigh vdd nstarve pstarve step follower shift=0.19

* start the CL nodes at the CM and the C-element low, to skip a long start-up
.ic v(xlow.xdut.clp)={vdd/2} v(xlow.xdut.cln)={vdd/2} v(xlow.xdut.q)=0
.ic v(xmid.xdut.clp)={vdd/2} v(xmid.xdut.cln)={vdd/2} v(xmid.xdut.q)=0
.ic v(xhigh.xdut.clp)={vdd/2} v(xhigh.xdut.cln)={vdd/2} v(xhigh.xdut.q)=0

.save v(step) v(xlow.outp) v(xlow.outn) v(xmid.outp) v(xmid.outn) v(xhigh.outp) v(xhigh.outn)
.save v(xlow.inp) v(xlow.inn) v(xmid.inp) v(xmid.inn) v(xhigh.inp) v(xhigh.inn)

.control
tran 2n 65u

* overshoot of the differential output against its settled value, both edges
let dout_xlow = v(xlow.outp) - v(xlow.outn)
let dout_xmid = v(xmid.outp) - v(xmid.outn)
let dout_xhigh = v(xhigh.outp) - v(xhigh.outn)
let incm_xlow = (v(xlow.inp) + v(xlow.inn)) / 2
let incm_xmid = (v(xmid.inp) + v(xmid.inn)) / 2
let incm_xhigh = (v(xhigh.inp) + v(xhigh.inn)) / 2
let worst = 0
foreach case xlow xmid xhigh
  let base = 1
  let high = 1
  let back = 1
  let peak = 1
  let dip = 1
  let incm = 0
  meas tran base avg dout_$case from=20u to=25u
  meas tran high avg dout_$case from=40u to=45u
  meas tran back avg dout_$case from=60u to=65u
  meas tran peak max dout_$case from=25u to=45u
  meas tran dip min dout_$case from=45u to=65u
  meas tran incm avg incm_$case from=20u to=25u
  * a step that does not settle within 5% of 50 mV gives no stability figure, so 1000 is printed
  let ovs = 1000
  if abs(1000 * (high - base) - 50) < 2.5
    let ovs_up = 100 * (peak - high) / (high - base)
    let ovs_dn = 100 * (back - dip) / (high - back)
    let ovs = ovs_up
    if ovs_dn > ovs_up
      let ovs = ovs_dn
    end
  end
  if ovs > worst
    let worst = ovs
  end
  let step_mv = 1000 * (high - base)
  echo "overshoot_pct_$case = $&ovs"
  echo "step_mv_$case = $&step_mv"
  echo "input_cm_v_$case = $&incm"
end
echo "overshoot_pct = $&worst"
rusage time
.endc
.end
