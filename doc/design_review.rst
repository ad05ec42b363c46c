Design review
=============

The plan of the channel was reviewed before design work by reading it against the specification
and working concrete cases through it by hand. Nothing was simulated in the review. Each finding
below has its failing case, the fix now in the design, and the test or run that covers it. No limit
of the specification was eased. Findings DR1 to DR13 come from the first review round, SR1 and
SR2 from a second reading of the plan, and RV1 to RV12 from a review of the first circuit as built,
with the plan for corners, mismatch and the drawn core.

.. list-table::
   :header-rows: 1
   :widths: 6 40 8 30 16

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR1
     - Row select driven from VDDA inverters has a V_GS of 0.22 V at tt with the column at 0.68 V, so
       the column clips between 0.35 and 0.64 V and the codes are low by up to 32 LSB.
     - serious
     - Row select and the pixel's gates are driven at VDDD (1.2 V). Row select is a long-channel
       NMOS between follower and column.
     - channel bench at every corner, with the swing and reset-level checks of DR2
   * - DR2
     - The ideal code comes from the averaged column voltage, so a clipped pixel or an unsettled
       column after the transfer passes the code rows.
     - serious
     - The channel bench prints no code error when the swing is more than 5% off 40, 200 or 360 mV,
       when the reset level is outside 0.615 to 0.785 V, or when the first cycle of a window is more
       than 1 mV from the window average.
     - channel bench; unit tests with a clipped, an unsettled and a low-reset record
   * - DR3
     - A sampler on the falling edge shifts every DAC pulse by T/2 against the integration window,
       about 2.1 LSB at tt and 10%, and the residue reaches the counter after its direction flipped.
     - serious
     - The sampler latches about 50 ns after the rising edge. The counter registers edges t1 to
       t129 of a phase and turns its direction one edge after the phase boundary.
     - logic bench (codes within 1 LSB of 128 (u_R - u_S) over 30 frames); channel bench at tt
   * - DR4
     - A cascoded PMOS DAC unit on VDDA has 0.17 V of headroom at ff, 70 C, 0.81 V with the summing
       node at 0.64 V, and its current drops by 4.3% in the reset phase only.
     - serious
     - The PMOS units, their reference and their steering drivers run from VDDH.
     - DAC bench at 0.34, 0.45 and 0.64 V; channel bench at ss_cold and ff_hot
   * - DR5
     - With the column current following rhigh, the passive-against-transistor crossings move the
       follower's V_GS by 19 to 45 mV and use up the margin of the reset-level window.
     - serious
     - The follower is sized near its zero-temperature-coefficient point and the reset level is
       held inside its window at all six transistor and passive corner pairs.
     - pixel bench at the crossings (outside CI); reset-level check of the channel bench
   * - DR6
     - Running the channel deck again for the model agreement and for faults used 188 of the 240
       core-minutes that CI has.
     - serious
     - channel is one command running three one-frame decks in parallel. Faults are aimed at short
       benches.
     - CPU seconds of each frame, printed by the channel bench
   * - DR7
     - Inverters resting near a 0.45 V trip point draw 160 to 245 nA each at tt, which puts the
       total near 1.35 uW.
     - serious
     - Every inverter that can rest near its trip point is current-starved at 20 to 40 nA.
     - power row at tt; supply currents of fiota and cmfb in their block bench
   * - DR8
     - A slow starved decision path makes a bang-bang output stage overshoot by I_on t_d / C_L,
       which asks for 6.7 to 13 pF a side.
     - serious
     - Small starved devices keep the decision path at 100 ns (tt) and 250 ns (ss_cold), and C_L is
       sized from the overshoot rule together with SR2.
     - ota_step bench at every corner
   * - DR9
     - Leakage of a plain reset switch across Cint at ff_hot adds 0.19 to 0.29 LSB at 90%, and a
       minimum transmission gate is far too slow at ss_cold.
     - serious
     - T-switch resets with the middle node held near the output common mode, R_on Cint at most
       0.3 us at ss_cold. The switches run from sump to sumn and from outp to outn, so the reset
       clears the differential charge and leaves the summing-node common mode in place.
     - intcap bench of R_on and leakage; channel bench at ff_hot and ss_cold
   * - DR10
     - The overshoot follower held the OTA input common mode at 0.45 V while the integrator runs at
       0.34 to 0.64 V.
     - minor
     - ota_step runs at 0.34, 0.45 and 0.64 V and prints the worst.
     - ota_step bench
   * - DR11
     - The bias budget had no room for its branches and left out the current drawn from VREF.
     - minor
     - Reference copies run at 10 nA with 1:5 mirrors, and the VREF current is counted in the power.
     - power row at tt
   * - DR12
     - Equal DAC glitches for both directions are not enough, because their sum grows with the
       transition count, which differs by up to 70 between phases.
     - minor
     - q_up + q_dn at most 1.2 fC.
     - DAC glitch bench
   * - DR13
     - The loop polarity was not stated, and the wrong comparator wiring gives a stable loop with a
       negative code.
     - minor
     - Cint, comparator and DAC polarities are fixed in the channel netlist and in the README.
     - channel bench at tt
   * - SR1
     - A reset level of 0.58 V passed the old window, but a full 400 mV swing from there ends at
       0.18 V, below the span's lower end of 0.20 V, so bright pixels clip while every code row
       passes.
     - serious
     - The reset-level window is 0.615 to 0.785 V at every corner, and the follower is sized to sit
       inside it.
     - reset-level check of the channel bench; the channel_full bench, a 100% swing at ff_hot
       (the corner with the lowest reset level), held by the project's row full_swing
   * - SR2
     - With Cint = 2 pF the OTA output must carry I_in (1 + C_L / Cint), 160 nA at tt and 90%,
       against 150 nA, while the overshoot rule limits I_on / C_L at ss_cold, so no choice of
       I_on and C_L meets both.
     - serious
     - Cint is 4 pF a side, and I_on, C_L and R_iso are sized together against both rules. The
       pulsed stage gives on average at most about 100 nA, well below I_on, so the signal currents
       are a quarter of the plan's (Rin 12 MOhm, I_D 12.5 nA) and the OTA carries at most about
       50 nA.
     - ota_step bench at every corner; fiota_gm bench; channel bench codes at 10, 50 and 90%
   * - RV1
     - A tt frame took about 3500 s of CPU and CI ran 11.5 frame equivalents, about 9 CPU-hours, far
       over the 3 CPU-hours that a 2-core machine gives CI.
     - serious
     - Three attempts on the simulator settings and the deck (channel note, Simulation time). The
       logic takes its clock and reset as digital stimulus, the clock pin a ramp cut into ten
       segments, and the frames run at xtrtol 7 and chgtol 1e-15, 1100 to 1600 s a frame, with a
       stopped frame run again at finer settings. Not met: the 400 s frame and the 3 CPU-hours stay
       open.
     - CPU table printed by make test; pending item cpu_time
   * - RV2
     - The bias copies and the DAC's 5:4 mirrors, all in weak inversion, gave a column gain sigma
       near 2.5% against the 1% limit.
     - serious
     - The columns bench runs 30 fixed seeds of short transistor benches of a whole column and
       prints each seed's full scale, raw offset and the figures the model will take. Every copy
       and mirror that sets the full scale is degenerated with rhigh units, which brought the
       full-scale sigma from 2.71% to 0.60% over the 30 seeds (columns note). The raw offset stays
       near 2.5 LSB, set by the OTA and the comparator, which CDS removes to first order.
     - columns bench, 30 seeds; gain_mismatch and column_offset with the model
   * - RV3
     - A shorted Riso is not caught by ota_step, whose follower output after Riso drives only about
       50 fF.
     - serious
     - The circuit fault aimed at ota_step will be one that it is shown to catch, such as the first
       chain-stage PMOS back at minimum size.
     - faults check; not built yet (pending item faults)
   * - RV4
     - A DAC unit left at 4:4 moves no model row, because the model reads the same faulty current.
     - serious
     - The model-moving fault will be shown by hand to move a model row before it is planted.
     - faults check; not built yet (pending items faults and model)
   * - RV5
     - A moved common-centroid unit leaves the netlist unchanged, so LVS cannot catch it.
     - serious
     - The layout fault will remove a substrate tie, which the project's own rule script (LU.b)
       catches.
     - faults check and rule script; nothing is drawn yet (pending items layout, rules, faults)
   * - RV6
     - cmfb sensed the CM with NMOS pairs, while the specification asks for inverter-based sensing.
     - serious
     - Two sense inverters share rails that a replica inverter with its input at vdd/2 servos, so
       their trip point is vdd/2 by construction (cmfb note).
     - cm_step, ota_step and cm_settle at every corner; cmfb_loop and cm_settle at the crossings
   * - RV7
     - The leaf schematics were typed out of the SPICE netlists as grids of labelled symbols with
       no wires.
     - serious
     - Each leaf is drawn by hand in xschem and is the source of its netlist, after a netgen match
       against the netlist it replaced. The typing script and the typed netlists are gone.
     - netgen comparison (block notes); test of the netlists' nets
   * - RV8
     - ota_step, cm_step and cmfb_loop ran on ideal 20 nA bias sources.
     - serious
     - They take their bias from the bias cell, with VREF through 1 kOhm and the bias loaded by Rb,
       the DAC and the column load.
     - ota_step, cm_step at every corner
   * - RV9
     - Start-up was shown for the bias alone.
     - serious
     - The bench channel_startup ramps the supplies with the logic in reset and holds the time until
       the OTA oscillates, the output CM and vcm settle, the comparator resolves and the bias holds to
       30 us (the project's row channel_startup). vcm comes from two diodes at vdd/2, and the
       degenerated bias, whose copies no longer load pg, holds within 19 to 25 us instead of ringing.
     - channel_startup at every corner and at the crossings
   * - RV10
     - err90 was -1.57 LSB at ff_hot and -1.17 at ss_cold against -0.33 at tt, and -2.25 at ss_cold
       after the redesign of cmfb.
     - serious
     - At ss_cold the reset-level phase put the summing nodes near 0.60 V, where fiota's input PMOS
       have no tail headroom, the OTA lags the DAC by about a cycle and the loop limit-cycles (channel
       note). The dac now sinks a small steady common-mode current from each summing node, which
       holds them about 50 mV lower. Larger sinks moved the column through the conversion window
       after the Rin bypass opens (dac note).
     - modulator bench; channel bench at every corner
   * - RV11
     - The output CM rose by 125 mV when row select brought the column up and fell back only at the
       fixed sink's rate, so the two phases saw different CM trajectories.
     - serious
     - cmfb sources and sinks current on outp and outn, so it drives the CM both ways.
     - cm_settle at every corner (the project's row cm_settle); the channel bench prints the output
       CM in the first cycle of each window
   * - RV12
     - ss_cold code errors read as repeatable, but the limit cycle moves a code by more than one
       count with the frame's start or time step.
     - minor
     - README and channel note say they come from one run.
     - channel note, Results
