# channel

The channel netlist (design/channel.spice) puts integ_core (fiota, rarray, dac) together with the
bias, the column load, cmfb, intcap, the comparator and the level shifter. The channel bench
(bench/channel.py) drives it as a pixel would: a source follower and row select (the pixel cell) on
a 2 pF column line, a floating diffusion modelled as a source of 1.2 V stepped down at the
transfer, a 0.5 V reference through 1 kOhm, and a 500 kHz clock at VDDD with 5 ns edges through
200 Ohm. The sequencer runs in d_cosim, compiled by Verilator, and reads the decision through the
level shifter. Its integrator reset and row select reach the analog through 1 kOhm.

Before the frames, the bench runs a DC sweep of pixel, column load, bias and resistor array at the
same corner to find the floating-diffusion steps that give column swings of 40, 200 and 360 mV.
Then three one-frame decks run in parallel, one ngspice thread each. Each deck releases the logic
reset at 30 us, after the bias has started (startup bench: 18 us at tt), and reads the code at the
first valid pulse. The ideal code is the difference of the column voltage averaged over the two
conversion windows, divided by 4.6875 mV. No code error is printed when the swing is more than 5%
off its target, when the reset level is outside 0.615 to 0.785 V, or when the first cycle of a
window is more than 1 mV from the window average.

The same command with `--levels 100` runs one frame at the full 400 mV swing. The configuration
runs it as the bench channel_full at ff_hot, the corner with the lowest column reset level, where a
full swing comes closest to the lower end of the span (VREF − 300 mV = 0.20 V).

## Results

Codes from the schematic, run C of the README (`.ci/run` on a clean clone of commit 4469539, which
ran `signoff run signoff/beadle.toml`; a second CI run of commit 3673a61, with the same circuits,
gave the same codes). The ideal code is the difference of the averaged column voltage over the two
windows, divided by 4.6875 mV. Every frame passed the swing, reset-level and first-cycle checks, and
none stopped, so every level ran once at the fast settings. At ss_cold the code at a level is not
repeatable to one count. The limit cycle of the reset-level phase (see Design failures met) leaves a
residue that depends on the OTA's phase when the conversion starts, so the ss_cold errors below come
from one run and move by more than one count with the start of the frame or the simulator's time
step.

| Corner | Level | Swing (mV) | Reset level (V) | Code | Ideal | Error (LSB) | CPU (s) |
|---|---|---|---|---|---|---|---|
| tt | 10% | 40.2 | 0.7052 | 8 | 8.58 | -0.58 | 1456 |
| tt | 50% | 201.5 | 0.7052 | 43 | 42.98 | +0.02 | 1471 |
| tt | 90% | 362.8 | 0.7052 | 77 | 77.41 | -0.41 | 1461 |
| ss_cold | 10% | 39.9 | 0.7001 | 9 | 8.52 | +0.48 | 1040 |
| ss_cold | 50% | 201.0 | 0.7001 | 42 | 42.88 | -0.88 | 1141 |
| ss_cold | 90% | 362.2 | 0.7001 | 77 | 77.26 | -0.26 | 1104 |
| ff_hot | 10% | 40.4 | 0.6843 | 8 | 8.61 | -0.61 | 1313 |
| ff_hot | 50% | 202.0 | 0.6843 | 43 | 43.10 | -0.10 | 1320 |
| ff_hot | 90% | 363.8 | 0.6843 | 77 | 77.60 | -0.60 | 1287 |
| ff_hot | 100% | 404.2 | 0.6843 | 85 | 86.23 | -1.23 | 1251 |

Channel power, pixel supply excluded, is 0.396 uW at tt, 0.217 uW at ss_cold and 0.785 uW at
ff_hot. The CPU times are per frame (cpuNN_s, the operating system's account of each ngspice
process), with the frames of three corners and the other benches sharing 8 cores. Before the
degenerated bias and the dac's common-mode sinks, the CI run of commit 9fdf66d gave -2.25 LSB at
90% at ss_cold, and a sign-off run of the same circuit -1.52 and -1.87 at 10 and 50% (see Design
failures met).

At a 1 MHz clock (the stretch row clock_1mhz, run C) the codes were 9, 42 and 77 against 8.44,
42.81 and 77.20, and no error was printed: the column in the first cycle of the reset window sat
3.05 mV off its window average. The reset phase and the bypass are counted in cycles, so at 1 MHz
the bypass lasts 13 us, under two of its 8 us time constants, and the column is still moving at t0.

## Start-up from a supply ramp

The bench channel_startup (bench/channel_startup.sp) checks that the whole channel starts by itself
before the logic does anything. It holds the same netlist as the channel bench, with every block as
transistors, the pixel and the 2 pF column line. vdd, vddh and vddd ramp from 0 in 10 us after 1 us
through 100 Ohm each, while VPIX stays at 1.2 V. The logic is held in reset as its bridges would
hold it: rst and byp are tied through 1 kOhm to the VDDD source and row select through 1 kOhm to
ground. VREF is 0.5 V through 1 kOhm, and the 500 kHz clock runs at full VDDD level with 5 ns edges
through 200 Ohm from the start. No node gets an initial condition and no XSPICE device is used.

The run is 60 us long, with the time step bounded at 10 ns, chgtol at 1e-16 C and gmin at 1e-15 S
(see Time-step stalls of the start-up bench under Design failures met). It costs 190 s of CPU at
tt, 138 s at ss_cold and 157 s at ff_hot (the analysis time in each run's log, commit bf4834c).

The deck reads five parts and prints, for each, the time from the start of the ramp after which it
holds. A level is averaged over every 2 us clock period and holds once every later period stays in
its band around the last one. If the periods of the last 10 us spread over more than a quarter of
the band, the level gets 1000, because its final value is not known then. The spread catches a
ringing level that happens to end in phase with itself 10 us earlier. The run is long enough that
an exponential which enters its band at 25 us moves by no more than about an eighth of the band
over the last 10 us, whatever its time constant, so a level settling at 25 us is read as settled.

Each band is what the channel needs when the logic reset is released. The sequencer then holds the
integrator in reset for 16 cycles before the first conversion.

| Part | Holds when | What the channel needs at the release |
|---|---|---|
| OTA (settle_ota_us) | every period of fiota's C-element output q, timed at vdd/2, lies within 20% of the mean period of the last 4 us, and q still toggles at the end | a running integrator, so that the reset cycles bring the outputs and summing nodes to their conversion levels. The period follows the input CM, while a stall or a lost cycle doubles a period |
| Output CM (settle_cm_us) | (outp + outn)/2 stays within 10 mV of its final value | the reset cycles are there for the column step at row select, which moves the CM by up to 14 mV (cm_settle), so the start-up may leave no more than another 10 mV |
| vcm (settle_vcm_us) | intcap's vcm stays within 20 mV of its final value | vcm holds the middle nodes from the end of the first integrator reset. Within 20 mV the outer gates leak as they do in every later phase (intcap note), so both phases of the first frame see the same leakage |
| Comparator (settle_comp_us) | at each rising clk edge d and dout are within 10% of a rail, and sclk rises exactly once in the next period | the sequencer samples dout at every edge from the release on |
| Bias (settle_bias_us) | rb stays within 10 mV (2%) of its final value and ends within 5 mV of vref | every current of the channel copies the bias (column load, starving currents, DAC references), and 2% is the band of the bias's own start-up row |

settle_us is the latest of the five. The project's own row channel_startup holds it to 30 us,
because the channel bench releases the logic reset at 30 us.

### Results

`signoff sim signoff/beadle.toml channel_startup --corner CORNER` on the schematic of commit
c1efdda (degenerated bias and dac, the dac's first common-mode sinks of 7.3 nA), vcm from
intcap's diode stack and the replica-biased cmfb. Levels marked final are the average over 58 to 60
us, and the drifts are the last window against the one 10 us earlier. With the smaller sinks of
the present dac, run C gave settle_us of 24.5, 27.2 and 25.0 us at tt, ss_cold and ff_hot.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| settle_us (limit 30 us) | 24.5 | 27.2 | 25 |
| settle_ota_us | 24.5 | 27.2 | 20.7 |
| fosc_mhz at the end | 1.63 | 0.97 | 1.35 |
| settle_comp_us | 11.5 | 15.5 | 7.5 |
| valid_instants (of 29) | 23 | 21 | 25 |
| settle_bias_us | 21 | 25 | 19 |
| rb_v, final | 0.4998 | 0.4994 | 0.5003 |
| settle_cm_us | 17 | 15 | 25 |
| cm_v, final | 0.4458 | 0.4032 | 0.4823 |
| cm_drift_mv | +0.38 | +1.96 | +1.56 |
| settle_vcm_us | 9 | 13 | 9 |
| vcm_v, final | 0.4500 | 0.4049 | 0.4950 |

Every part holds within 30 us at every corner. The latest is the OTA at ss_cold (27.2 us), whose
period follows the input CM as the summing nodes settle. The bias holds from 19 to 25 us after the
start of the ramp, where the previous, undegenerated bias rang with a period of 20 to 30 us at tt and
ss_cold and never held within 60 us (commit bf4834c: settle_bias_us 1000, 1000 and 29, settle_us
1000, 1000 and 31). The degenerated copies load pg far less, and the bias cell's own start-up fell
from 36.6, 42.6 and 28.7 us to 19.8, 22.7 and 18.4 us (bias note).

### Crossings

channel_startup was run at the three crossings of the specification's ranges by `make crossings` on the schematic of commit 25aa283 (degenerated bias), outside CI. Its row is the project's own (at most 30 us). Every run went to 60 us without a stall, and each took 131 to 160 s of CPU.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| settle_us | at most 30 us | 25 | 1000 | 24.5 |
| settle_ota_us | | 22.6 | 26.3 | 24.5 |
| fosc_mhz at the end | | 1.44 | 1.14 | 1.77 |
| settle_comp_us | | 15.5 | 7.5 | 13.5 |
| valid_instants (of 29) | | 21 | 25 | 22 |
| settle_bias_us | | 25 | 23 | 23 |
| rb_v, final | | 0.4999 | 0.5000 | 0.4998 |
| settle_cm_us | | 19 | 1000 | 15 |
| cm_v, final | | 0.4052 | 0.3865 | 0.4029 |
| cm_drift_mv | | +0.12 | +2.53 | +0.47 |
| settle_vcm_us | | 13 | 9 | 9 |
| vcm_v, final | | 0.4049 | 0.4050 | 0.4050 |

The row is met at ss and tt. At ff, 70 C and 0.81 V the output CM ends 18 mV below vdd/2 and still rises by 2.5 mV over the last 10 us: that is the crossing where cmfb's sources are weakest (cmfb note), and cm_settle shows the same slow rise there. With the undegenerated bias (`make crossings` at commit e33bce7) the row was missed at all three crossings, because the bias never held within its 10 mV band.

## Simulation time

A frame costs what its Newton iterations cost. Every iteration evaluates all of the channel's
transistors and rhigh units through OSDI, about 1.45 ms an iteration for some 300 instances on this
machine (5.5 to 7 us a device), and a frame takes 3 to 4 iterations a time point and rejects a third
of its time points. Two parts of the circuit set the time points. fiota's input stage oscillates at
1.7 MHz at tt, and each period holds about ten starved transitions in a row (x, y and z of both
chains, the C-element and its keeper, the output switches), which take 70 to 150 points a period
with the charge tolerances below. The comparator's clock edges add the clock buffer, the precharge,
the latch, the SR latch, the starved delay line and the flip-flop, 95 to 220 points a clock cycle. So
a clock cycle holds 400 to 600 accepted points, of which the OTA gives about 300. These counts come
from hand decks at tt that hold the comparator and lvlup alone, and fiota, cmfb and intcap alone,
with every time point saved.

ngspice stops with 'timestep too small' when a step lands in the middle of a regenerative flip: the
comparator's slave latch at the sampling edge, its clock buffer or fiota's C-element with its
keeper. The next Newton solve fails, and since ngspice hands the OSDI models the last Newton iterate
instead of a prediction from the accepted point, the retries at shorter steps start from that
failed iterate and never converge. The node that the message names (vref, clk, tailp) is only the
first free node of the matrix. A small charge tolerance keeps the steps short through these flips,
which is why the first sign-off runs used chgtol at 1e-16 C. For example, the comparator and lvlup
alone with the time step bounded at 10 ns stop at the sampling edge 108.5 us into the run with
chgtol at 1e-13 C, where a 3.7 ns step had carried the slave latch halfway through its flip, and
they run 300 clock cycles whole at the default 1e-14 C.

### What was tried

The aim was a tt frame near 400 s of CPU. All runs below are one frame at tt and 50% unless noted,
hand runs of bench/channel.py's decks with the circuits of commit 6f23dc6 (the same devices as
1a30691), on a machine shared with other runs, so the CPU times compare only roughly.

| Attempt | Settings | Outcome | CPU (s) |
|---|---|---|---|
| CI settings before | gear, reltol 1e-4, chgtol 1e-16, trtol 1 (XSPICE), clock sensed through an adc_bridge | whole (CI run of 95f8a0d) | about 3500 |
| same, logic clock from stimulus.txt (fine settings) | as above, clock and reset to the logic as digital stimulus | whole, code 43 | 3789 |
| 1, options | xtrtol 7, chgtol 1e-15 | whole at tt (code 43); stopped at 444.6 us in a later tt run | 1510 |
| 1, options | xtrtol 7, chgtol 3e-15 | whole at tt (codes 8, 42, 77) and ff_hot; stopped at 243.5 us at ss_cold | 1158 to 1201 |
| 1, options | xtrtol 7, default chgtol | stopped at 12.8 us (tt), 37.7 us (ff_hot), 8.4 us (ss_cold) | |
| 1, options | reltol 1e-3 with chgtol 1e-16, 1e-15 or the default | stopped before 5 us | |
| 1, options | maxord 1 (backward Euler), default chgtol | slower than chgtol 1e-15 over 40 us | |
| 2, deck | digital stimulus for the logic's clock and reset, default chgtol, trtol 1, ff_hot | ran past 39.5 us, where the adc_bridge clock had stopped the frame | |
| 2, deck | xtrtol 7, default chgtol, time step at most 10 ns | stopped at 277.5 us (tt), 303.5 us (ff_hot), 311.5 us (ss_cold), all at clock edges | about 890 projected |
| 2, deck | xtrtol 7, chgtol 1e-13, time step at most 10 ns | stopped at 168.5 us (clock edge) | about 560 projected |
| 3, deck | as the line above, with breakpoints every 0.2 ns over 6.4 ns after each clock edge | passed the clock edges, stopped at 386.55 us at the sampling edge | about 770 projected |
| 3, deck | xtrtol 7, chgtol 1e-15, time step at most 10 ns | whole (code 42) | 1596 |

The first attempt varied the simulator's tolerances alone. It gained a factor of about 2.5 over the
CI settings, and every looser setting stopped somewhere in a frame. The second took the logic's
clock and reset off the analog clock and bounded the time step, which ended the stalls at the
adc_bridge's threshold crossing and inside fiota, but not at the comparator's edges. The third
forced short steps near the clock edges with a comb of breakpoints, which carried the clock edges but
not the sampling edge, whose time moves with the corner. None of the three came near 400 s.

### Settings kept

The frames run with gear integration, reltol 1e-4, xtrtol 7 and chgtol 1e-15. The logic takes its
clock and reset as digital stimulus (stimulus.txt), and the channel's clock pin gets the same edges
from a PWL source (clock.sp) whose 5 ns ramps are cut into ten straight segments. Each corner of a
segment is a breakpoint, after which ngspice starts again with a short step, so the steps stay short
while the comparator's clock buffer switches. With a single ramp per edge, the three frames at ff_hot
stopped at the same clock edge (180.5 us), and with the cut ramp that frame ran whole.

A frame at these settings still stops now and then, at the sampling edge or near a clock edge (one of
two test frames at tt with the cut ramp, at 484.5 us). bench/channel.py therefore runs a stopped
level again at the fine settings of the first sign-off runs (chgtol 1e-16 and ngspice's trtol of 1
for XSPICE circuits), and once more with the time step bounded at 10 ns if that stops too. It keeps
the log of each stopped run as run_SETTINGS.log and prints runsNN, the number of runs a level took.
The table of analysis seconds that `make test` prints counts the stopped runs as well. A run at the fine settings also stopped
once (ss_cold, 222.5 us, with the single-ramp clock), which is why the ladder has a third step.

`make channel-fine` runs one frame a corner (50%) at the fine settings alone. The code of a level
can differ by one between two settings at tt, because the OTA's oscillation reaches the sampling
edges at another phase when the step sequence changes. At ss_cold it can differ by more than one,
because the limit cycle (see Limit cycle at ss_cold in the reset-level phase, under Design failures
met) sets the residue at the end of each phase, and a different start of the frame moves it in the
same way. In the tt frame above, the reset phase ended with the integrator state 0.7 mV apart
between the fine and fast settings, and the signal phase with the count one apart and the state 14
mV apart, against 25 mV a count.

A frame at the fast settings takes 1100 to 1600 s of CPU, and a stopped level costs its partial run
on top of a fine one (3500 to 3800 s at tt). The frame's own cpuNN_s comes from the operating
system's account of the ngspice process. The table that `make test` prints is built from ngspice's
'Total analysis time', which is elapsed time and overstates the CPU when the machine is loaded (it
summed to 30 000 s in a CI run that took 18 400 s of CPU). The target of about 400 s is not reached,
and the whole .ci/run stays above 3 CPU-hours: 307 CPU-minutes in the CI run of commit 4469539, by
the `times` line that .ci/run prints.

## Design failures met

**OTA inputs swapped.** The first channel run had integ_core's summing nodes on fiota's
non-inverting inputs. The loop through Cint was positive, the outputs sat at 0.03 and 0.89 V from
the first microsecond and every decision was 1. fiota's outp follows inp, so sump (the side of
outp's capacitor) must drive inn. integ_core now wires sump to inn and sumn to inp.

**Column drift after each phase start.** With the reset switches from each summing node to its
output, the reset pulled the summing nodes to the output common mode of 0.45 V. After the release
they moved to (col + vref)/2 with the time constant Rin Cint (12 us), and the change of the
current through Rin moved the column by the follower's output resistance (about 70 kOhm). The first
cycle of the reset window sat 10.5 mV below the window average at tt, so no code error was printed.
Resetting from sump to sumn and from outp to outn instead left the common mode in place, but the
column then drifted by 15 mV in the reset window and 2 to 8 mV in the signal window: after every
column step the summing-node common mode still has to follow the column through the same 12 us time
constant. The reset phase was lengthened from 4 to 16 cycles (32 us, about 2.7 time constants), so
a phase now takes 144 cycles and a frame 288 cycles (576 us).

**Gain about 5% low at tt.** With Cint at 4 pF, I_on at 260 nA, Rin at 3 MOhm and I_D at 50 nA,
the codes at tt were 8, 42 and 75 for ideal codes of 8.7, 43.9 and 79.2 (full sign-off run of the
first cut with 16 reset cycles, schematic). The transfer was compressed towards mid-scale by about
5%, while the span 4 I_D Rin was right (601 mV at tt in an operating-point deck of bias, rarray and
dac). The cause is the OTA's static transfer (fiota_gm bench): its average output current is linear
only to about 30 nA (G = 2.9 uS) and saturates near 100 nA, because the skew of the input stage
saturates at a fraction of the oscillation period, and I_on is only the peak. During the rare DAC
state at a 0.7 V column the OTA must carry (I_in + I_D)(1 + CL/Cint), about 170 nA. The summing-node
error then no longer averages to zero over a phase, and it grows with the input. A modulator deck
with the column held at 0.70 V counted 210 decisions of 256 against 213.3 to 214.3.

We cut every signal current by four: Rin is 12 MOhm (six 2 MOhm units) and I_D is 12.5 nA, so the
span stays 600 mV and the OTA carries at most about 50 nA. The same deck then counted 213. Doubling
I_on instead (520 nA) had put the follower's overshoot at ss_cold at 42% and stopped the channel
transient at 262.6 us with 'timestep too small', because the overshoot rule ties I_on to CL and
the delay.

**Column drift after the reset.** With Rin at 12 MOhm the summing-node common mode would follow a
column step with Rin Cint = 48 us, four times slower than before, and the column would drift into
the window. rarray now bypasses five of the six Rin units on each side while the integrator is
reset, so the common mode settles with 8 us and is already at its conversion value at the release.

**Column step at the end of the bypass.** With the Rin bypass held for the whole integrator reset,
an ss_cold run (`signoff sim channel --corner ss_cold`, schematic, first version of the bypass)
gave codes 7, 42 and 76 against 8.4, 42.8 and 77.2, but no error at 90%: the column in the first
cycle of the signal window sat 1.77 mV above its window average. The waveform showed the cause. When
the bypass opened with the reset, the current through Rin fell from about 40 nA to 7 nA, and the
column stepped down by 7 mV through the follower's output resistance (about 220 kOhm at ss_cold)
within the first cycle. The sequencer now gives a separate rin_bypass, which ends two cycles before
the integrator reset, so the column has settled on its conversion load when the window starts.

**Time-step stalls.** With ngspice's default chgtol (1e-14 C), a 100% swing frame at ff_hot
stopped at 21.5 us with 'timestep too small', and the tt frames of a later run at 188.6 us, so the
first sign-off runs used chgtol 1e-16 C at tt and ff_hot, at more than twice the CPU time. The cause
and the present settings are under Simulation time.

**CPU time.** A frame took about 3500 s of CPU at tt and 3150 s at ff_hot with chgtol at 1e-16 C,
against a target of about 400 s. See Simulation time for what sets the time points and what was
tried.

**No start-up within 30 us.** The first runs of channel_startup (commit f455476, 44 us runs) printed
1000 at tt, ss_cold and ff_hot, for two reasons. The output CM sat near 0.3 V when the bias came up,
because nothing set it during the ramp, and the NMOS-pair cmfb could lift it only by the tail
current of its pairs above fiota's fixed sinks (about 28 nA a side at ss_cold), at 2.6 to 5.9 mV/us.
In hand runs lengthened to 150 us it came within 10 mV of its final value at 73 us (tt) and 39 us
(ff_hot), and was still rising at 116.5 us at ss_cold. vcm, then a self-biased inverter between
starving copies, fell to 0.19 V (tt) and 0.08 V (ff_hot) during the ramp and crept back for tens
of microseconds after the bias started. The replica-biased cmfb, which sources and sinks on the
outputs, brought the CM to within 10 mV by 21 us (tt), and vcm is now a PMOS diode stack at vdd/2
that holds by the end of the ramp (intcap note). The bias, which now rings after the ramp, is what
remains late (see Start-up from a supply ramp).

**Time-step stalls of the start-up bench.** With the default chgtol and gmin every corner stopped
with 'timestep too small' before 15 us. With chgtol and gmin at 1e-15 and the step bounded at 50
ns, ss_cold still stopped at 8.2 us, where the sampler latch in comp (s1 to s3) flips by itself
while vdd passes about 0.58 V and steps of 20 ns were accepted in the middle of the flip. With the
step bounded at 10 ns it ran past that point and stopped at 20.5 us instead, at a clock edge where
the double-tail stage resolves two equal inputs before the bias is up. With chgtol at 1e-16 C every
corner runs whole. With the default gmin and chgtol at 1e-15 the ss_cold run stopped at 40.5 us,
and abstol at 1e-14 A brought the 8.2 us stall back, so both tight settings stay. The stall
reports node vdd each time, which is only the first free node.

**Limit cycle at ss_cold in the reset-level phase.** A sign-off run of the circuit before commit
e02ab67 at ss_cold gave codes 7, 41 and
75 (errors -1.52, -1.87 and -2.25 LSB), against -0.58, +0.02 and -0.40 at tt. We ran the 50% frame
again (`BEADLE_LEVELS=50 signoff sim signoff/beadle.toml channel --corner ss_cold`, commit a4816f6,
schematic) and counted its decisions from the frame's record by hand: the reset-level phase counted
105 against an ideal of 106.54, and the signal phase 64 against 63.67. An exact first-order loop
counts between 0 and 1 above its ideal.

The modulator bench (bench/modulator.sp, one phase with the column, the bench VREF and no logic)
showed the cause. At ss_cold with the column at 0.70 V the decisions come in runs of up to four
zeros, and the integrator output at the clock edges spans about 60 mV against 22 mV at tt. The OTA lags the DAC by about a cycle, because at a 0.60 V input CM its PMOS inputs have no
headroom (G near 1 uS, fiota note), so the loop sees each DAC step late. The phase then ends with a
residue of up to about three counts, and where in its cycle it ends depends on the start. With the
column held from the operating point the phase counted 107, and with the column brought up 30 us
before the conversion as row select does, 105, as in the frame. At tt the same case runs in single
zeros. Hand variants of the bench of commit a4816f6, schematic (longest run of the rarer decision,
span of outp - outn at the clock edges):

| Case | Corner | Count | Ideal | Longest run | Span, mV |
|---|---|---|---|---|---|
| column 0.70 V, held | ss_cold | 107 | 106.53 | 4 | 59.9 |
| column 0.70 V, brought up at 2 us | ss_cold | 105 | 106.51 | 4 | 58.7 |
| same, with a faster Rin bypass (0.44 Ru) | ss_cold | 105 | 106.53 | 4 | 60.1 |
| column 0.70 V, brought up at 2 us | tt | 107 | 106.48 | 1 | 22.5 |
| column 0.50 V (summing nodes at 0.50 V) | ss_cold | 65 | 64.00 | 2 | 16.8 |
| column 0.34 V (summing nodes at 0.42 V) | ss_cold | 31 | 29.97 | 2 | 26.3 |
| column 0.60 V, negative input 0.40 V (summing nodes at 0.50 V) | ss_cold | | | 2 | 28.5 |
| column 0.70 V, 1 x 27 um sinks, brought up at 2 us | ss_cold | | | 2 | 34.8 |

The 0.60/0.40 V case and the last one stopped with 'timestep too small' at 282.5 us and 198.5 us
(the step was bounded at 50 ns then), so only their first 125 and 83 cycles are counted. A faster
Rin bypass, which settled the summing-node CM before the conversion, did not help, so the slow CM
tail after row select is not the cause. Moving the input CM from 0.60 to 0.50 V at the same input
difference shortened the runs to two.

We tried common-mode sinks in the dac that hold both summing nodes below (vinp + vinn)/2 (dac note).
Frames at 90%, schematic, by hand runs of `BEADLE_LEVELS=90 signoff sim signoff/beadle.toml channel
--corner CORNER`, with the decision counts worked out from each frame's record:

| Corner, circuit | Code | Ideal | Error, LSB | Counts R / S (ideal) | Column, first cycle against window, mV | CPU, s |
|---|---|---|---|---|---|---|
| ss_cold, no sinks (the sign-off run above) | 75 | 77.25 | -2.25 | | | |
| ss_cold, 1 x 27 um sinks (e02ab67) | 77 | 77.264 | -0.26 by hand | 107 (106.43) / 30 (29.17) | -0.52 / +0.76 | 2556, 2 runs |
| ss_cold, unit-copy sinks (9cb872b) | 76 | 77.269 | -1.27 | 106 (106.40) / 30 (29.13) | -0.43 / +0.85 | 952 |
| tt, 1 x 27 um sinks (e02ab67) | 77 | 77.409 | -0.41 | 108 (107.64) / 31 (30.23) | | 1186 |
| ff_hot, 1 x 27 um sinks (e02ab67) | 77 | 77.611 | none printed | 103 (103.49) / 26 (25.88) | +0.59 / +1.20 | 1110 |
| ff_hot, unit-copy sinks (9cb872b) | 78 | 77.609 | none printed | 104 (103.54) / 26 (25.93) | +0.45 / +1.06 | 1133 |

The ss_cold error of e02ab67 was worked out by hand from code90 and ideal90_lsb, because the 10%
frame of the same command was stopped by hand to free a processor, and the command then printed no
combined figure. At ff_hot the bench printed no error with either sink, because the column in the
first cycle of the signal window sat more than 1 mV above its window average. The sinks move the
summing-node CM only after the Rin bypass opens, and the changing current moves the column through
the window (dac note). Power at tt was 0.379 uW and cm_settle stayed within 15 mV at every corner
with the sinks. These sinks were taken out again at the time. With the unit-copy sinks of 9cb872b, the modulator bench as now
committed (column brought up at 2 us) counted at ss_cold 106 against 106.45 with runs of at most two zeros, so
a CM shift that does not move when the bypass opens, or a fiota that keeps its PMOS headroom up to
a 0.60 V input CM, looked like the next step. The 10% and 50% levels were not run with those sinks.

The sinks came back in the degenerated dac (dac note). Three reference copies on seven Ru/2 units
(7.3 nA at tt) gave codes 8, 43 and 77 against 8.52, 42.89 and 77.27 at ss_cold (commit c1efdda),
but the column moved by 1.06 mV in the first cycle of the 90% signal window there. Bypass sinks in
intcap, meant to keep the summing-node CM from moving when the bypass opens, moved the column by
1.11 mV in the reset window at tt, because the bypass switches' resistance upset their balance
(commit 6ca5b35), and were taken out. The sinks now in the dac carry 4.05 nA at tt and 6.09 nA at
ff_hot, and run C met every code row with the column inside its 1 mV (0.81 mV at ss_cold and 0.93
mV at ff_hot in the 90% signal window, the closest cases).
