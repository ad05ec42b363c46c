One conversion phase of the modulator, decisions counted at the 129 edges after the integrator reset

.param col_level=0.70 neg_level=0.50

* gear and reltol as in the channel frames. The step is bounded at 10 ns, because a long step
* that carries a chain inverter through its threshold stops the run with 'timestep too small'
* (at 50 ns, ss_cold runs stopped at 22.5 us and 198.5 us).
.option method=gear reltol=1e-4 chgtol=1e-15

vvdd vdd 0 {vdd}
vvddh vddh 0 {vddd}
vvddd vddd 0 {vddd}

* bias on the bench reference through the channel's 1 kOhm
vvref vref_source 0 0.5
rvref vref_source vref 1k
xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
xcolload colhold ncol 0 colload
vcolhold colhold 0 0.7

* Column at col_level through 100 kOhm, about the pixel's output resistance, on the 2 pF line. It
* comes up from 12 mV at 2 us, as row select brings it up 30 us before the first conversion of a
* frame. A column held from the operating point counted 107 at ss_cold where the frame counted 105.
* The negative input has a source of its own, so that the input CM can move at a fixed input
* difference. At neg_level = 0.5 V it stands for the reference as the channel wires it.
vcol col_source 0 pwl(0 0.012 2u 0.012 2.1u {col_level})
rcol col_source col 100k
ccol col 0 2p
vneg neg_source 0 {neg_level}
rneg neg_source neg 1k

* Clock at VDDD through 200 Ohm, rising at T/4 + k T. Ten stacked sources of a tenth of the swing,
* each 0.5 ns later, make a 5 ns edge with a breakpoint every 0.5 ns, as the channel's PWL clock has.
vclk1 clk_source c1 pulse(0 {vddd/10} 0.5u 0.5n 0.5n 0.9995u 2u)
vclk2 c1 c2 pulse(0 {vddd/10} 0.5005u 0.5n 0.5n 0.9995u 2u)
vclk3 c2 c3 pulse(0 {vddd/10} 0.501u 0.5n 0.5n 0.9995u 2u)
vclk4 c3 c4 pulse(0 {vddd/10} 0.5015u 0.5n 0.5n 0.9995u 2u)
vclk5 c4 c5 pulse(0 {vddd/10} 0.502u 0.5n 0.5n 0.9995u 2u)
vclk6 c5 c6 pulse(0 {vddd/10} 0.5025u 0.5n 0.5n 0.9995u 2u)
vclk7 c6 c7 pulse(0 {vddd/10} 0.503u 0.5n 0.5n 0.9995u 2u)
vclk8 c7 c8 pulse(0 {vddd/10} 0.5035u 0.5n 0.5n 0.9995u 2u)
vclk9 c8 c9 pulse(0 {vddd/10} 0.504u 0.5n 0.5n 0.9995u 2u)
vclk10 c9 0 pulse(0 {vddd/10} 0.5045u 0.5n 0.5n 0.9995u 2u)
rclk clk_source clk 200

* Integrator reset from the start to edge t0 = 32.5 us and Rin bypass to two cycles earlier, at
* VDDD through 1 kOhm, with 2 ns edges 1 ns after the clock edge as the logic's bridges give them
vrst rst_source 0 pwl(0 {vddd} 32.501u {vddd} 32.503u 0)
rrst rst_source rst 1k
vbyp byp_source 0 pwl(0 {vddd} 28.501u {vddd} 28.503u 0)
rbyp byp_source byp 1k

.include $ROOT/design/integ_core.spice

* the channel without its bias, column load and logic
xcore col neg sump sumn outp outn cmc rb d db irefn irefp nstarve pstarve bypon bypb vdd vddh 0 integ_core
xcmfb outp outn cmc nstarve pstarve vdd 0 cmfb
xintcap sump sumn outp outn rst byp bypon bypb nstarve pstarve vdd 0 intcap
xcomp outn outp clk d db nstarve pstarve vdd 0 comp
xlvlup d dout vdd vddd 0 lvlup
coutp outp 0 5f
coutn outn 0 5f
cd d 0 3f
cclk clk 0 3f
cdout dout 0 3f

.csparam logic_level={vddd}
.csparam stop_time=291u
.csparam t_zero=32.5u
.csparam col_level={col_level}
.csparam neg_level={neg_level}

.ic v(xcore.xota.clp)={vdd/2} v(xcore.xota.cln)={vdd/2} v(xcore.xota.q)=0
.save v(col) v(neg) v(sump) v(sumn) v(outp) v(outn) v(dout) i(vvdd) i(vvddh)

.control
tran 10n $&stop_time 0 10n
let period = 2u
let t0 = t_zero
let t128 = t0 + 128 * period
let half = logic_level / 2

* The longest run of equal decisions shows a loop that lags the DAC. An exact first-order loop
* never repeats its rarer decision, and a run of n of them leaves a residue of up to n counts.

* count of dout high at t1 to t129, the decisions taken at t0 to t128
let count = 0
let run_length = 0
let longest_rare = 0
let k = 1
while k <= 129
  let tk = t0 + k * period
  let level = 0
  meas tran level find v(dout) at=$&tk
  let bit = 0
  if level > half
    let bit = 1
    let count = count + 1
  end
  let rare = 0
  if bit = 0
    if col_level >= neg_level
      let rare = 1
    end
  else
    if col_level < neg_level
      let rare = 1
    end
  end
  if rare = 1
    let run_length = run_length + 1
    if run_length > longest_rare
      let longest_rare = run_length
    end
  else
    let run_length = 0
  end
  let k = k + 1
end

* Ideal count from the averaged inputs and the span of 600 mV: 128 p, where p is the fraction of
* d = 1 that balances the input, so an exact loop counts 128 p + (0, 1]. An average differential
* error e at the summing nodes takes e / Rin from the input current, which is 129 e / 600 mV counts
* over the 129 DAC pulses of the phase. The average runs from t0 + 75 ns, where the first pulse starts.
let vp = 0
let vn = 0
let vfirst = 0
let smcm = 0
let smdiff = 0
let ocm = 0
let idd = 0
let iddh = 0
let t1 = t0 + period
meas tran vp avg v(col) from=$&t0 to=$&t128
meas tran vn avg v(neg) from=$&t0 to=$&t128
meas tran vfirst avg v(col) from=$&t0 to=$&t1
let sumcm = (v(sump) + v(sumn)) / 2
let sumdiff = v(sump) - v(sumn)
let outcm = (v(outp) + v(outn)) / 2
let pulses_start = t0 + 75n
let pulses_end = t0 + 129 * period + 75n
meas tran smcm avg sumcm from=$&t0 to=$&t128
meas tran smdiff avg sumdiff from=$&pulses_start to=$&pulses_end
meas tran ocm avg outcm from=$&t0 to=$&t128
meas tran idd avg i(vvdd) from=$&t0 to=$&t128
meas tran iddh avg i(vvddh) from=$&t0 to=$&t128
let p = 0.5 + (vp - vn) / 0.6
let ideal = 128 * p
let count_error = count - ideal
let sum_error_counts = 129 * smdiff / 0.6
let input_diff_mv = 1000 * (vp - vn)
let col_first_mv = 1000 * (vfirst - vp)
let sum_cm_v = smcm
let sum_diff_uv = 1e6 * smdiff
let out_cm_v = ocm
let ivdd_na = -1e9 * idd
let ivddh_na = -1e9 * iddh
let tend = t0 + 129 * period
let state_end = 1e30
let outdiff = v(outp) - v(outn)
meas tran state_end find outdiff at=$&tend
let state_end_mv = 1000 * state_end
echo "count = $&count"
echo "longest_rare_run = $&longest_rare"
echo "state_end_mv = $&state_end_mv"
echo "ideal = $&ideal"
echo "count_error = $&count_error"
echo "sum_error_counts = $&sum_error_counts"
echo "input_diff_mv = $&input_diff_mv"
echo "col_first_mv = $&col_first_mv"
echo "sum_cm_v = $&sum_cm_v"
echo "sum_diff_uv = $&sum_diff_uv"
echo "out_cm_v = $&out_cm_v"
echo "ivdd_na = $&ivdd_na"
echo "ivddh_na = $&ivddh_na"
wrdata modulator.txt v(dout) v(outp) v(outn) v(sump) v(sumn) v(col)
rusage time
.endc
.end
