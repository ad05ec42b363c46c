# Beadle

Beadle is a column readout channel for an always-on CMOS vision sensor on IHP SG13G2. The pixel's
source follower drives the column line, and a first-order continuous-time incremental delta-sigma
converter turns the reset level and then the signal level into counts over 128 clock cycles each.
An up/down counter subtracts the two counts, so the code is the digitally double-sampled pixel value.
The integrator is a fully differential floating-inverter digital OTA (FI-DIGOTA) compensated by an
isolation resistor, after "Digital OTA with Floating-Inverter Input Stage and Isolation
Resistor-Based Frequency Compensation for Ultra-Low Power CT-ΣΔ Modulators" (Firouzkouhi and
Crovetti, PRIME 2025), Sections II and IV. The channel runs from 0.9 V (0.81 to 0.99 V) at 500 kHz
and aims at 1.2 uW.

```
          VPIX 1.2 V                 VDDA 0.81 to 0.99 V                               VDDD, VDDH 1.2 V
             |
  FD model--[pixel]--col--+------------------ integ_core -----------------+
             |   C_col    | rarray: Rin 6 Ru   sump  fiota: FIA, starved  |   comp: double   d --> dac
         [colload]        | VREF --Rin 6 Ru   sumn   chain, C-element,    |   tail, sampler  dout --> lvlup --> logic:
                          |  dac: +-I_D into sump/sumn  pulsed output,    |                           sequencer,
                          |                            CL, Riso -> outp/outn ------------->           up/down counter
                          +-----------------------------------------------+      ^ clk
  bias: 5T amp forces VREF on Rb  (5 Ru) -> irefn irefp ncol nstarve pstarve   intcap: 2 x Cint 4 pF, T-switch reset <-- rst
                                                                                 Rin bypass drive -> rarray  <-- byp
  cmfb: inverters sense outp/outn on rails that a replica servos to vdd/2, and source or sink on outp/outn
```

## Results

Figures from the schematic with estimated wire loads. Nothing is drawn or extracted yet, and the
model is not built. Run C made every figure below: `.ci/run` on a clean clone of commit 4469539,
which ran `signoff run signoff/beadle.toml` (verdict SIGNOFF OPEN, every open item in
signoff/pending). Later commits change only the table of analysis seconds that `make test` prints
(run again in CI at commit 3673a61, with the same figures) and the documents.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function_tt, largest code error | at most 2 LSB | 0.58 | | |
| code_10, error at 10% (code against ideal) | ±2 LSB | -0.58 (8 / 8.58) | +0.48 (9 / 8.52) | -0.61 (8 / 8.61) |
| code_50, error at 50% | ±2 LSB | +0.02 (43 / 42.98) | -0.88 (42 / 42.88) | -0.10 (43 / 43.10) |
| code_90, error at 90% | ±2 LSB | -0.41 (77 / 77.41) | -0.26 (77 / 77.26) | -0.60 (77 / 77.60) |
| full_swing (project row), error at 100% | ±2 LSB | | | -1.23 (85 / 86.23) |
| power, pixel supply excluded | at most 1.2 uW | 0.396 uW | | |
| ota_overshoot, 50 mV step, worst of three input CMs | at most 30% | 1.05% | 1.92% | 0.50% |
| cm_loop_overshoot | at most 30% | 0.93% | 2.44% | 5.24% |
| cm_settle (project row), output CM error after a column step | ±30 mV | -5.5 mV | +3.7 mV | -15.3 mV |
| bias_loop_overshoot | at most 30% | 6.90% | 2.22% | 11.46% |
| startup, bias from the supply ramp | at most 50 us | 19.8 us | 22.6 us | 18.4 us |
| channel_startup (project row), whole channel from the supply ramp | at most 30 us | 24.5 us | 27.2 us | 25.0 us |
| noise (stretch), estimate from .noise | at most 0.25 LSB rms | 0.035 | | |
| offset_before_cds (stretch, no limit), sigma of 30 seeds | | 3.16 LSB | | |
| logic_bench, failures | 0 | 0 | | |
| logic_reset, unknown outputs | 0 | 0 | | |
| flow_violations (routed sequencer) | 0 | 0 | | |
| flow_setup_slack, worst of slow and fast Liberty, 5% derate | at least 0 | 1598.23 ns | | |
| flow_hold_slack, same | at least 0 | 0.118 ns | | |
| column_offset, gain_mismatch, inl, model_agreement | | open | | |
| clock_1mhz (stretch) | at most 2 LSB | not measured | | |

The columns bench of run C gives a full-scale sigma of 0.59% over its 30 seeds at tt (columns note).
The frames took 1040 to 1470 s of CPU each, none stopped, and the whole run took 307 minutes of CPU
(the `times` line that .ci/run prints) in 47 minutes on this machine. The 1 MHz stretch run gave
codes 9, 42 and 77 against 8.44, 42.81 and 77.2, but its column sat 3.05 mV off in the first reset
cycle, so no error was printed. At ss_cold the code at a level is not repeatable to one count. The
loop's limit cycle there (channel note) leaves a residue that depends on the OTA's phase when the
conversion starts, so the ss_cold errors above come from one run and move by more than one count
with the start of the frame or the simulator's time step. The codes and reset levels behind the
errors are in the channel note. Every open item, with its reason, is in signoff/pending.

## Sign-off

The project needs the machine's sign-off command `signoff` (see `signoff help`). It runs every
bench of signoff/beadle.toml at the corners of the locked limits and holds each figure to the
specification. Only a last line of `SIGNOFF PASS` is signed off. While rows are open the run ends
`SIGNOFF OPEN`, and every open row stands in signoff/pending with its reason.

## Use

Two commands set everything up:

| Command | What it does |
|---|---|
| `make` | netlists the drawn schematics with xschem, builds the Verilator library for d_cosim and runs the channel bench at tt |
| `make test` | unit tests of the measurement code, then `signoff run` on each configuration in signoff/, ending with a line `N passed, N failed` |

Other targets: `make logic` (sequencer bench and reset test in Icarus), `make netlists`,
`make cosim`, `make pictures` (the schematic picture in doc/), `make channel-fine` (one frame a
corner at the fine settings, to compare with the fast ones) and `make crossings` (each block's
shortest bench at the crossings, outside CI). `tools/sim DECK CORNER` runs one deck by hand.

## Layout of the repository

| Path | Contents |
|---|---|
| design/ | hand-written SPICE of the levels above the leaf cells, integ_core and channel |
| xschem/ | xschem schematics of the leaf cells, drawn by hand, the source of their netlists |
| rtl/ | sequencer and up/down counter, the d_cosim top, and their benches |
| bench/ | ngspice benches, the channel and columns commands and their measurement code |
| tools/ | tools/sim (one deck at a corner or crossing), the table of ngspice analysis seconds of the sign-off runs and the test command |
| signoff/ | sign-off configuration, the locked limits and the open items |
| doc/ | design notes of each block, the design review and the design failures |
| tests/ | unit tests; tests/cases holds the project's own test inputs |

## Blocks and ports

| Cell | Ports | Contents |
|---|---|---|
| pixel | fd col rs vpix vss | source follower and long-channel row select (the FD and photodiode are a bench model) |
| colload | col ncol vss | column current sink, 0.5 uA |
| bias | vref rb irefn irefp ncol nstarve pstarve vdd vss | 5T amplifier, PMOS pass device onto Rb with nulled Miller compensation, 10 nA reference copies, column and starving bias, start-up; every copy that sets the full scale degenerated with rhigh |
| rarray | vinp sump vinn sumn rb bypon bypb vdd vss | Rin pair (6 Ru each, 12 MOhm) and Rb (5 Ru, 10 MOhm) from a 2 MOhm unit, with dummies, and the reset bypass of five Rin units a side |
| dac | sump sumn d db irefn irefp vdd vddh vss | cascoded PMOS (VDDH) and NMOS units of 12.5 nA, mirrored 5:4 from 10 nA references and degenerated with rhigh, steering switches and drivers, a common-mode sink of about 4 nA on each summing node |
| fiota | inp inn outp outn cmc nstarve pstarve vdd vss | FIA input stage, starved inverter chain, C-element, pulsed output stage, CL, Riso; cmc is unused |
| cmfb | outp outn cmc nstarve pstarve vdd vss | vdd/2 reference, replica inverter that servos the sense rails, a sense inverter on each output, current sources and sinks on outp and outn (cmc is the gate of the sources) |
| intcap | sump sumn outp outn rst byp bypon bypb nstarve pstarve vdd vss | 2 x Cint (cap_cmim, 4 pF), T-switch resets and their drivers, and the drivers of rarray's bypass (bypon, bypb) |
| comp | inp inn clk d db nstarve pstarve vdd vss | double-tail comparator, delayed-edge D flip-flop sampler, clock buffer |
| lvlup | a y vdd vddd vss | VDDA to VDDD level shifter for the decision |
| integ_core | vinp vinn sump sumn outp outn cmc rb d db irefn irefp nstarve pstarve bypon bypb vdd vddh vss | fiota, rarray, dac |
| channel | col vref clk rst byp dout vdd vddh vddd vss | the whole analog channel |

The ports differ from the first plan in three places: fiota's inverting inputs are the summing
nodes (inn of outp is sump), intcap and comp take the starving biases, and Cint is 4 pF a side.
rarray, intcap and channel have more ports, for a bypass of Rin during the first 13 cycles of the
integrator reset (byp from the sequencer's rin_bypass).
The signal currents are a quarter of the plan's: Rin is 12 MOhm and I_D is 12.5 nA, so the span
4 I_D Rin is still 600 mV, and the OTA carries at most about 50 nA, inside its linear range (see
the channel note).

Polarities: Cint connects sump to outp and sumn to outn, so the integrator inverts. The decision d is
1 when outn is above outp, and d = 1 steers the NMOS unit to sink from sump and the PMOS unit to
source into sumn. The count rises with the column voltage, and the code is positive for a signal
level below the reset level.

## Logic

The sequencer and counter (rtl/beadle_seq.sv) run at VDDD from the 500 kHz clock. A frame has a
reset-level phase and a signal-level phase of 144 cycles each (a frame of 288 cycles, 576 us):
16 cycles of integrator reset (asserted in cycles 1 to 15, so that the residue decision of the
previous phase is taken first), then 128 conversion cycles from edge t0. The pixel reset is asserted in cycles 0 and 1 of the reset
phase and the transfer in cycle 1 of the signal phase. The counter adds the decision present at
edges t1 to t129 of each phase, up in the reset phase and down in the signal phase, and its
direction follows the phase one edge late. The code is valid for one cycle at the first edge of
the next frame.

| Output | Meaning |
|---|---|
| integrator_reset | resets both Cint, asserted in cycles 1 to 15 of a phase and during reset |
| rin_bypass | shortens Rin to one unit, asserted in cycles 1 to 13 of a phase and during reset |
| pixel_reset | resets the floating diffusion before the reset phase |
| transfer | moves the charge to the floating diffusion in the signal phase |
| row_select | selects the pixel row, asserted once out of reset |
| phase | 0 in the reset phase, 1 in the signal phase |
| code[8:0] | signed n_R - n_S |
| valid | high for one cycle when code is new |

For d_cosim the top rtl/beadle_cosim.sv has one input vector (clk, rst_n, decision) and one output
vector, because vlnggen reorders scalar ports.
