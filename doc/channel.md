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

## Results

RESULTS_CHANNEL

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

**Gain about 5% low at tt.** With Cint at 4 pF and I_on at 260 nA, the codes at tt were 8, 41 and
75 for ideal codes of 8.5, 43.7 and 79.0 (run of the channel bench before the reset phase was
lengthened, so no error figure was printed). Counting the decisions of each phase from the
waveforms gives n_R = 105 against 128 u_R = 106.6, and n_S = 30 against 27.6 at 90%, so the
transfer is compressed towards mid-scale by about 5%. The DAC units carry 49.98 and 50.2 nA
(dac_glitch bench) and Rin and Rb come from one unit, so the ratio that sets the span is right.
The summing-node error of the OTA reaches 77 mV at the DAC edges (fiota_char bench), and the cause
is not pinned down yet. Doubling I_on to 520 nA put the follower's overshoot at ss_cold to 42% and
stopped the channel transient at 262.6 us with 'timestep too small' at tt, so I_on is back at
260 nA. The candidates left are the OTA's input offset moving with the summing-node common mode,
which follows the column, and its limited transconductance (about 5 uS) at the DAC edges.

**CPU time.** A frame takes about 1300 s of CPU at tt (three frames in parallel with other runs),
against a target of 360 s. The input stage of the OTA oscillates at about 1.8 MHz, and ngspice
resolves every edge of it.
