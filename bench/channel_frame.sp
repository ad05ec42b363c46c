Beadle channel, one frame with the cosimulated logic
* Included by bench/channel.py after the corner header, the cells and these parameters:
* period, t_stop, fd_step, max_step and the d_cosim model 'logic'. channel.py also writes stimulus.txt and clock.sp.

* supplies and reference
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddd}
vvddd vddd 0 {vddd}
vvpix vpix 0 1.2
vvref vref_source 0 0.5
rvref vref_source vref 1k

* Clock and logic reset come from stimulus.txt, which channel.py writes, so the sequencer reads
* its clock edges as events. Sensing the analog clock through an adc_bridge instead made every
* clock edge a threshold crossing that d_cosim had to catch up with.
astimulus [clk_digital rst_n_digital] stimulus
.model stimulus d_source(input_file="stimulus.txt")

* clock at the logic level, 5 ns edges, through the buffer's source impedance; clock.sp holds the
* same edges as stimulus.txt as a PWL source
.include clock.sp
rclk clk_source clk 200

* floating diffusion: reset to vpix, stepped down by fd_step at the transfer
apullup one_digital pullup
.model pullup d_pullup
atransfer one_digital transfer_digital NULL pixel_reset_digital transferred_digital NULL fdlatch
.model fdlatch d_dff(clk_delay=1n set_delay=1n reset_delay=1n)
abridge_fd [transferred_digital] [transferred] fdbridge
.model fdbridge dac_bridge(out_low=0 out_high=1 t_rise=100n t_fall=100n)
bfd fd_source 0 v = 1.2 - {fd_step} * v(transferred)
rfd fd_source fd 10k
cfd fd 0 2f

* pixel, column line and the channel
xpixel fd col rs vpix 0 pixel
ccol col 0 2p
xchannel col vref clk integrator_reset rin_bypass decision vdd vddh vddd 0 channel

* logic in d_cosim
abridge_in [decision] [decision_digital] tologic
.model tologic adc_bridge(in_low={vddd/2} in_high={vddd/2} rise_delay=1n fall_delay=1n)
alogic [clk_digital rst_n_digital decision_digital]
+ [rin_bypass_digital integrator_reset_digital pixel_reset_digital transfer_digital row_select_digital phase_digital
+ valid_digital c8d c7d c6d c5d c4d c3d c2d c1d c0d] logic
abridge_out [rin_bypass_digital integrator_reset_digital row_select_digital valid_digital c8d c7d c6d c5d c4d c3d c2d c1d c0d]
+ [rin_bypass_logic integrator_reset_logic row_select_logic valid c8 c7 c6 c5 c4 c3 c2 c1 c0] toanalog
.model toanalog dac_bridge(out_low=0 out_high={vddd} t_rise=2n t_fall=2n)
rintegrator_reset integrator_reset_logic integrator_reset 1k
rrin_bypass rin_bypass_logic rin_bypass 1k
rrow_select row_select_logic rs 1k

* rshunt puts 1 TOhm on every node, because without it a tt run stopped at 37.5 us with
* 'timestep too small'. It draws 0.5 pA at 0.5 V, far below any current here. channel.py adds
* the charge tolerance and the truncation tolerance of the frame (see the channel note).
.option method=gear reltol=1e-4 rshunt=1e12
.save v(col) v(integrator_reset_logic) v(valid) v(c8) v(c7) v(c6) v(c5) v(c4) v(c3) v(c2) v(c1) v(c0)
+ i(vvdd) i(vvddh) i(vvddd) i(vvref) v(decision) v(xchannel.outp) v(xchannel.outn)

.csparam vdd_level={vdd}
.csparam vddd_level={vddd}
.csparam cycle={period}
.csparam stop_time={t_stop}

.control
tran 10n $&stop_time 0 $&max_step
let half = vddd_level / 2
meas tran t0_reset when v(integrator_reset_logic)=half fall=1
meas tran t0_signal when v(integrator_reset_logic)=half fall=2
meas tran t_valid when v(valid)=half rise=1
let t1_reset = t0_reset + 128 * cycle
let t1_signal = t0_signal + 128 * cycle
let t1_first_reset = t0_reset + cycle
let t1_first_signal = t0_signal + cycle
let t_code = t_valid + cycle / 2
meas tran vcol_reset avg v(col) from=$&t0_reset to=$&t1_reset
meas tran vcol_signal avg v(col) from=$&t0_signal to=$&t1_signal
meas tran vcol_reset_first avg v(col) from=$&t0_reset to=$&t1_first_reset
meas tran vcol_signal_first avg v(col) from=$&t0_signal to=$&t1_first_signal
let cmout = (v(xchannel.outp) + v(xchannel.outn)) / 2
meas tran cm_reset avg cmout from=$&t0_reset to=$&t1_first_reset
meas tran cm_signal avg cmout from=$&t0_signal to=$&t1_first_signal
meas tran ivdd avg i(vvdd) from=$&t0_reset to=$&t1_signal
meas tran ivddh avg i(vvddh) from=$&t0_reset to=$&t1_signal
meas tran ivddd avg i(vvddd) from=$&t0_reset to=$&t1_signal
meas tran ivref avg i(vvref) from=$&t0_reset to=$&t1_signal
meas tran b8 find v(c8) at=$&t_code
meas tran b7 find v(c7) at=$&t_code
meas tran b6 find v(c6) at=$&t_code
meas tran b5 find v(c5) at=$&t_code
meas tran b4 find v(c4) at=$&t_code
meas tran b3 find v(c3) at=$&t_code
meas tran b2 find v(c2) at=$&t_code
meas tran b1 find v(c1) at=$&t_code
meas tran b0 find v(c0) at=$&t_code
echo "t0_reset = $&t0_reset"
echo "t0_signal = $&t0_signal"
echo "t_valid = $&t_valid"
echo "vcol_reset = $&vcol_reset"
echo "vcol_signal = $&vcol_signal"
echo "vcol_reset_first = $&vcol_reset_first"
echo "vcol_signal_first = $&vcol_signal_first"
echo "cm_reset = $&cm_reset"
echo "cm_signal = $&cm_signal"
echo "code_bits = $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0"
echo "logic_level = $&vddd_level"
echo "supply_vdd = $&vdd_level $&ivdd"
echo "supply_vddh = $&vddd_level $&ivddh"
echo "supply_vddd = $&vddd_level $&ivddd"
echo "supply_vref = 0.5 $&ivref"
wrdata frame.txt v(col) v(decision) v(xchannel.outp) v(xchannel.outn)
rusage time
.endc
.end
