Beadle whole-channel start-up from a supply ramp, logic held in reset

.include $ROOT/design/integ_core.spice
.include $ROOT/design/channel.spice

* supplies ramp from 0 in 10 us after 1 us
vvdd vdd_source 0 pwl(0 0 1u 0 11u {vdd})
rvdd vdd_source vdd 100
vvddh vddh_source 0 pwl(0 0 1u 0 11u {vddd})
rvddh vddh_source vddh 100
vvddd vddd_source 0 pwl(0 0 1u 0 11u {vddd})
rvddd vddd_source vddd 100
vvpix vpix 0 1.2

* bench reference through its source impedance
vvref vref_source 0 0.5
rvref vref_source vref 1k

* logic in reset: integrator reset and Rin bypass high, row select low, as its bridges drive them
rrst vddd_source rst 1k
rbyp vddd_source byp 1k
rrow_select rs 0 1k

* The clock runs at full VDDD level from the start, as in the channel bench, so the comparator's
* clock buffer sees it before its own supply is up.
vclk clk_source 0 pulse(0 {vddd} 0.5u 5n 5n 995n 2u)
rclk clk_source clk 200

* floating diffusion at its reset level
vfd fd_source 0 1.2
rfd fd_source fd 10k
cfd fd 0 2f

* pixel, column line and the channel
xpixel fd col rs vpix 0 pixel
ccol col 0 2p
xchannel col vref clk rst byp dout vdd vddh vddd 0 channel

* rshunt as in the channel bench. With the default chgtol and gmin every corner stopped with
* 'timestep too small' before 15 us, so both are tightened. At ss_cold the sampler latch in comp
* flips by itself while vdd passes about 0.58 V on the ramp, and with steps of 20 to 50 ns the run
* stopped there at 8.2 us, so the step is bounded at 10 ns (the tran command's last value). With
* chgtol at 1e-15 C it then stopped at 20.5 us, where the comparator resolves equal inputs before
* the bias is up. At 1e-16 C every corner runs whole.
.option method=gear reltol=1e-4 rshunt=1e12 chgtol=1e-16 gmin=1e-15
.save v(vref) v(dout) v(xchannel.rb) v(xchannel.xcore.xota.q) v(xchannel.outp) v(xchannel.outn)
+ v(xchannel.xintcap.vcm) v(xchannel.d) v(xchannel.xcomp.sclk)

.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

.control
* The run ends at 60 us, so that an exponential which enters its band at 25 us moves by no more than
* about an eighth of the band over the last 10 us, whatever its time constant, and passes the guard.
tran 10n 60u 0 10n

* A failed let keeps the old value of its vector, so every figure starts at a failing value and
* the temporaries of each pass are cleared first.
let ramp_start = 1u
let period = 2u
let stop_time = 60u
let windows = 30
let guard_windows = 5
let half = vdd_level / 2
let npts = length(time)
let time_before = time[0,npts-2]
let time_after = time[1,npts-1]
let step = time_after - time_before

* levels averaged over each clock period, by the trapezoid rule
let level_cm = (v(xchannel.outp) + v(xchannel.outn)) / 2
let level_vcm = v(xchannel.xintcap.vcm)
let level_rb = v(xchannel.rb)
let band_cm = 10m
let band_vcm = 20m
let band_rb = 10m
foreach part cm vcm rb
  unlet level segment window final settle guard_start recent
  let level = level_$part
  let segment = (level[0,npts-2] + level[1,npts-1]) / 2 * step
  let window = vector(windows) * 0 - 1
  let k = 0
  dowhile k lt windows
    let inside = (time_before ge k * period) * (time_after le (k + 1) * period)
    let span = mean(step * inside)
    if span gt 0
      let window[k] = mean(segment * inside) / span
    end
    let k = k + 1
  end

  * A level settles at the end of its last window outside the band around the final window. One
  * whose windows over the last 10 us spread over more than a quarter of its band gets 1000, since
  * its final value is not known then. We take the spread rather than the difference of two
  * windows, so that a ringing level cannot pass by ending in phase.
  let band = band_$part
  let final = window[windows-1]
  let last_bad = 0
  let k = 0
  dowhile k lt windows
    if (abs(window[k] - final) le band) and (window[k] ge 0)
      let k = k + 1
    else
      let k = k + 1
      let last_bad = k * period
    end
  end
  let settle = 1000
  let guard_start = window[windows-1-guard_windows]
  let recent = window[windows-1-guard_windows,windows-1]
  if (vecmax(recent) - vecmin(recent) le band / 4) and (vecmin(recent) ge 0)
    let settle = (last_bad - ramp_start) * 1e6
  end
  let settle_$part = settle
  let final_$part = final
  let drift_$part = (final - guard_start) * 1e3
end

* the bias loop must also hold rb at vref
let vref_final = v(vref)[npts-1]
if abs(final_rb - vref_final) gt 5m
  let settle_rb = 1000
end

* rising edges of the C-element output, interpolated at vdd/2
let c_element = v(xchannel.xcore.xota.q)
let c_before = c_element[0,npts-2]
let c_after = c_element[1,npts-1]
let rising = (c_after gt half) * (c_before le half)
let crossing = time_before + (half - c_before) / (c_after - c_before + 2 * (1 - rising)) * step
let edge_time = rising * crossing + (1 - rising)
let most_edges = 400
let edges = vector(most_edges) * 0
let count = 0
let previous = 0
let more = 1
dowhile more
  let next = 1
  let next = vecmin(edge_time + (edge_time le previous))
  if next lt 1
    let edges[count] = next
    let count = count + 1
    let previous = next
  else
    let more = 0
  end
  if count ge most_edges
    let more = 0
  end
end

* oscillation: every period within 20% of the mean period of the last 4 us
let settle_ota = 1000
let fosc_mhz = 0
if count ge 10
  let first_late = count - 1
  let searching = 1
  dowhile searching
    if first_late eq 0
      let searching = 0
    else
      if edges[first_late-1] lt stop_time - 4u
        let searching = 0
      else
        let first_late = first_late - 1
      end
    end
  end
  let late_periods = count - 1 - first_late
  if late_periods ge 2
    let mean_period = (edges[count-1] - edges[first_late]) / late_periods
    if edges[count-1] gt stop_time - 2 * mean_period
      let fosc_mhz = 1e-6 / mean_period
      let last_bad = edges[0]
      let k = 1
      dowhile k lt count
        if abs(edges[k] - edges[k-1] - mean_period) gt 0.2 * mean_period
          let last_bad = edges[k]
        end
        let k = k + 1
      end
      let settle_ota = (last_bad - ramp_start) * 1e6
    end
  end
end

* rising edges of the sampler clock
let sampler_clock = v(xchannel.xcomp.sclk)
let sclk_before = sampler_clock[0,npts-2]
let sclk_after = sampler_clock[1,npts-1]
let sclk_rising = (sclk_after gt half) * (sclk_before le half)
let decision = v(xchannel.d)
let decision_before = decision[0,npts-2]
let decision_after = decision[1,npts-1]
let shifted = v(dout)
let shifted_before = shifted[0,npts-2]
let shifted_after = shifted[1,npts-1]

* comparator
* At each sampling instant (clk at half its level) the decision must sit at a valid level in both
* domains, and the sampler clock must rise exactly once in the period that follows.
let last_bad = 0
let valid_instants = 0
let instant = 0.5u + 2.5n
dowhile instant + period le stop_time
  let at_instant = (time_before le instant) * (time_after gt instant)
  let fraction = (instant - time_before) / step
  let ok = 0
  let hits = mean(at_instant) * (npts - 1)
  let d_level = mean(at_instant * (decision_before + (decision_after - decision_before) * fraction)) * (npts - 1)
  let dout_level = mean(at_instant * (shifted_before + (shifted_after - shifted_before) * fraction)) * (npts - 1)
  let d_valid = (d_level lt 0.1 * vdd_level) + (d_level gt 0.9 * vdd_level)
  let dout_valid = (dout_level lt 0.1 * vddd_level) + (dout_level gt 0.9 * vddd_level)
  let sclk_edges = mean(sclk_rising * (time_after gt instant) * (time_after le instant + period)) * (npts - 1)
  let ok = (abs(hits - 1) lt 0.5) * d_valid * dout_valid * (abs(sclk_edges - 1) lt 0.5)
  if ok
    let valid_instants = valid_instants + 1
  else
    let last_bad = instant + period
  end
  unlet hits d_level dout_level d_valid dout_valid sclk_edges
  let instant = instant + period
end
let settle_comp = 1000
if (valid_instants gt 0) and (last_bad lt stop_time - period)
  let settle_comp = (last_bad - ramp_start) * 1e6
end

* the channel has started once every part holds
* A part that holds before the ramp starts counts as settled at its start.
let settle_us = 0
foreach part ota cm vcm comp rb
  if settle_$part lt 0
    let settle_$part = 0
  end
  if settle_$part gt settle_us
    let settle_us = settle_$part
  end
end
echo "settle_us = $&settle_us"
echo "settle_ota_us = $&settle_ota"
echo "settle_cm_us = $&settle_cm"
echo "settle_vcm_us = $&settle_vcm"
echo "settle_comp_us = $&settle_comp"
echo "settle_bias_us = $&settle_rb"
echo "fosc_mhz = $&fosc_mhz"
echo "cm_v = $&final_cm"
echo "cm_drift_mv = $&drift_cm"
echo "vcm_v = $&final_vcm"
echo "vcm_drift_mv = $&drift_vcm"
echo "rb_v = $&final_rb"
echo "valid_instants = $&valid_instants"
rusage time
.endc
.end
