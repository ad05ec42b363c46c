# fiota: floating-inverter digital OTA

fiota is the integrator's OTA. It follows the FI-DIGOTA of "Digital OTA with Floating-Inverter Input Stage and Isolation Resistor-Based Frequency Compensation for Ultra-Low Power CT-ΣΔ Modulators" (Firouzkouhi and Crovetti, PRIME 2025), Sections II and IV: a floating-inverter input stage that oscillates under the control of a C-element, a starved inverter chain that digitizes it, and a pulsed output stage that charges a load capacitor CL, with an isolation resistor Riso between CL and the output.

## Operation

The input stage is two inverters, one on inp (output x1) and one on inn (output x2). Their PMOS sources share node tp and their NMOS sources share node tn. The C-element output q drives both switches. While q is low, switch Mp connects tp to a 40 nA charge tail and x1 and x2 charge. When both have crossed, q goes high, Mp opens, and switch Mn connects tn to a 40 nA discharge tail until both have fallen, then q goes low again. The stage therefore oscillates at about 1.8 MHz (tt).

The input pair shares each tail current like a differential pair, so the charge and discharge times hardly depend on the input CM. A differential input splits the tail current unequally and skews the two crossings. With inp above inn, x2 charges faster and x1 discharges faster, so x2 is high while x1 is low in both half-cycles. The skew grows roughly as t_c·ΔV/(n·U_T), where t_c (about 100 ns) is the charge time.

Each x node drives two starved inverters in series (y = not x, z = x). The C-element takes y1 and y2, so q = C(x1, x2), and it has a weak starved keeper. Every inverter and the C-element stacks are starved at 40 nA, and the keeper at 2 nA. The PMOS of the first stage (x to y) is long and weak, so y falls while x is still well below tp. With a minimum PMOS there, a rising x had to come within about 0.2 V of vdd at ff_hot before its PMOS current fell below the 40 nA of the NMOS starve device, and by then the input PMOS were in triode and tied x1 and x2 together.

The output stage gives each CL node the current I_on·(x2 delayed by one stage − x1 delayed by two stages), and the mirror image on the other side. The source switches of the outp side are gated by z1 and y2 in series and its sink switches by the same two signals. At zero input each side therefore sees one source pulse and one sink pulse per cycle, each one stage delay long, and these cancel. A skew lengthens one and shortens the other. Gating with y and z avoids an NMOS switch in the PMOS source path, which would not turn on at ss_cold.

fiota has no common-mode control of its own. cmfb senses outp and outn and sources or sinks current on them directly, and the net CM current that the pulsed output stage needs reaches CL through Riso (see the cmfb note). From the static CM error in cm_step and the loop's transconductance, that is near 10 nA a side at tt and 25 nA at ff_hot.

## Schematic

The cell is drawn in xschem/fiota.sch, the source of its netlist, and the picture below is rendered from it by `make pictures`. The top row holds the floating-inverter input stage and the two starved chains, the middle row the C-element with its keeper and the output stage of each side with CL and Riso, and the bottom row the wire-load estimates. The chain outputs, q and the starve biases reach their gates by label.

![fiota schematic](fiota.png)

## Sizing

| Quantity | Value | Reason |
|---|---|---|
| Charge and discharge tails | 40 nA (2x the starve reference) | x slope 4 mV/ns into about 5 fF, charge time near 100 ns |
| Input PMOS | w=4u l=0.13u, bulk on tp | subthreshold at 20 nA with tp below vdd at a 0.64 V input (tt) |
| Input NMOS | w=1u l=0.13u | 20 nA at a 0.34 V input at ss_cold |
| Keep-alive devices | 10 nA, gates on pstarve and nstarve | they take tail current only when the input pair is cut off |
| First chain stage PMOS | w=0.15u l=4u | 40 nA at Vsg = 0.38 V (ff_hot), 0.47 V (tt) and 0.55 V (ss_cold), so a rising x trips the stage near 0.61 V at ff_hot and 0.43 V at tt. A 0.3 x 0.13 um device needed only 0.21 V at ff_hot |
| I_on | 13 x 20 nA = 260 nA | the average output current is at most about 120 nA (fiota_gm), so I_in,max·(1 + CL/Cint) = 25 nA x (1 + 4.06/4) = 50 nA keeps the stage near its linear range |
| CL | 4.06 pF a side (cap_cmim 52 x 52 um) | I_on·t_d/CL = 260 nA x 123 ns / 4.06 pF = 7.9 mV at tt, slightly above the 7.5 mV sizing target since the long first-stage PMOS was added (the measured overshoot is about 1%) |
| Riso | 201 kOhm (rhigh 0.5 x 62 um) | 1/(2π·Riso·CL) = 196 kHz, at the follower crossover G/(2π·CL) |

The follower settles with a time constant of 0.6 to 0.8 us at tt, so G = CL/τ is 5 to 7 uS and the crossover is near 200 to 260 kHz. The loop sees an effective delay of the decision delay plus half an oscillation period, about 0.4 us, which costs 30 to 37 degrees there, so the follower keeps a phase margin above 50 degrees at tt and the measured overshoot stays near 1%.

Note that with CL on the pulsed node and Cint beyond Riso, Riso·CL does not put a zero into the integrator loop. The loop gain from output current to the summing node is G·Rin / ((1 + CL/Cint) + s·CL·(Riso + Rin)), a single pole. In the paper's eq. (1) the feedback is taken at the output-stage node, with Riso and CL in series to ground, and there the zero appears. In this wiring Riso separates the pulsed node from Cint, and the loop is stable because CL alone dominates it.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | inputs, outp − outn = +A·(inp − inn) |
| outp, outn | out | outputs after Riso, where Cint connects |
| cmc | in | unused, kept so that integ_core and channel wire fiota unchanged |
| nstarve, pstarve | in | starve bias, 20 nA reference devices |
| vdd, vss | supply | 0.9 V analog supply |

In the integrator the summing node on the outp side (sump) goes to inn and sumn goes to inp.

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| overshoot_pct (worst of three CMs) | 0.29 | 0.37 | 0.70 | A |
| settled step, mV | 49.88 to 49.92 | 49.63 to 49.90 | 49.40 to 49.85 | A |
| input CM of the three cases, V | 0.34, 0.45, 0.64 | 0.30, 0.41, 0.59 | 0.37, 0.48, 0.67 | A |
| tdec_ns (rising x, falling x) | 83, 123 | 115, 168 | 142, 160 | B |
| ifiota_na | 117 | 49 | 247 | B |
| fosc_mhz | 1.75 | 1.24 | 1.46 | B |
| verr_mv (peak), verr_avg_mv | 12.6, +0.7 | 12.8, +0.7 | 36.3, +1.8 | B |
| follower time constant, us | 0.6 to 0.8 | 0.9 to 2.4 | 1.9 to 3.1 | C |

Every figure comes from the schematic. Run A is `signoff sim signoff/beadle.toml ota_step --corner CORNER` at commit 532f541, run B is `tools/sim bench/fiota_char.sp CORNER` at commit 5abafde, and run C is the hand runs of the ota_step deck with the previous cmfb and 20 nA bias stand-ins, which were not repeated. In runs A and B the bias comes from the bias cell on vref (0.5 V through 1 kOhm), loaded by Rb, the dac and the column load, so the starve currents follow I_b (0.75 times typical at ss_cold, 1.47 times at ff_hot). ota_step shares one bias among its three followers. The follower step has 20 ns edges, and its time constant is the time to 63% of the settled step. ota_step costs 220 to 294 s of CPU a corner in run A.

The input CMs now sit within 5 mV of 0.34, 0.45 and 0.64 V at tt, because cmfb holds the output CM within a few millivolts of vdd/2 (0.4465 V at tt, 0.4051 V at ss_cold and 0.4817 V at ff_hot in cm_step).

In fiota_char the dac runs a fixed pattern (d = 1 in one period of five), which does not balance the input exactly, and the integrator state settles at -0.10 to -0.13 V at every corner. The decision delay is measured from the first x1 crossing after 30 us to the next z1 crossing. Counting the 20th edge of each from the start, as the bench did before, paired edges one period apart at ff_hot (812 and 846 ns).

With the bias cell the decision path at ff_hot takes 142 and 160 ns instead of 211 and 240 ns with the 20 nA stand-ins, because the starve currents there are 1.47 times typical. ifiota at tt is 117 nA, against 166 nA before, because fiota no longer carries CM sources and sinks, and cmfb now supplies the net CM current of the output stage.

### Drawn schematic against the typed netlist

Before design/fiota.spice was removed, netgen with the kit's setup file matched the netlist of the drawn schematic against it uniquely and without property errors, and the sorted device lines of the two netlists were identical. ota_step at tt then gave the same figures from both (schematic, `signoff sim signoff/beadle.toml ota_step --corner tt`, the typed netlist of commit 57d1206 against the drawn schematic of commit 23df1ff):

| Figure | typed, 57d1206 | drawn, 23df1ff |
|---|---|---|
| overshoot_pct, worst of three CMs | 0.50227 | 0.50228 |
| overshoot_pct at 0.336, 0.446 and 0.636 V input CM | 0.267, 0.502, 0.242 | 0.267, 0.502, 0.242 |
| step_mv at the same CMs | 49.882, 49.903, 49.871 | 49.882, 49.903, 49.871 |
| analysis time, s | 270 | 247 |

The worst overshoot moves in its fifth digit because xschem lists the devices in another order. The worst overshoot at tt is 0.50% here against 0.29% in run A, which predates the resizing of the bias cell and the dac (commit 1f30204) that feeds this bench. The cause of the difference was not looked into, and the other corners were not rerun.

## Static transfer (fiota_gm)

The bench fiota_gm holds both outputs at 0.45 V and steps the differential input in 8 us steps about a 0.5 V common mode. The average output current (half the difference of the two output currents) is, at tt (fiota_gm by tools/sim at tt, schematic):

| vd, mV | -60 | -40 | -20 | -10 | 0 | 10 | 20 | 40 | 60 |
|---|---|---|---|---|---|---|---|---|---|
| idiff, nA | -120.9 | -100.8 | -72.5 | -44.2 | 1.0 | 45.0 | 71.4 | 98.2 | 115.3 |

The small-signal G is 4.4 uS, it falls to 3.6 uS at 20 mV and to 1.9 uS at 60 mV, and the stage cannot give much more than 120 nA on average: the skew of the input stage saturates at a fraction of the oscillation period, so the average is well below I_on. Every current that the integrator asks for must stay well inside this curve, or the summing-node error no longer averages to zero over a phase and the transfer compresses (see the channel note).

### Input common mode

fiota_gm now steps the input CM through eight levels with the bias cell feeding the starve currents, and the outputs held at vdd/2. At tt the curve hardly moves with the CM. At ss_cold the stage is strong only between about 0.40 and 0.50 V. Above that the PMOS inputs, with their gates near 0.6 V and vdd at 0.81 V, leave the charge tail no headroom on tp, and below it the NMOS inputs run short of gate drive. Average output current in nA (`tools/sim bench/fiota_gm.sp CORNER` at commit a4816f6, schematic):

| Input CM, V | tt, vd = 20 mV | tt, vd = 60 mV | ss_cold, vd = 10 mV | ss_cold, vd = 20 mV | ss_cold, vd = 60 mV |
|---|---|---|---|---|---|
| 0.30 | 58.2 | 126.6 | 10.7 | 20.3 | 65.3 |
| 0.34 | 68.3 | 129.8 | 17.8 | 38.7 | 107.8 |
| 0.40 | 73.8 | 121.3 | 26.3 | 61.5 | 123.1 |
| 0.45 | 73.7 | 116.3 | 33.1 | 63.6 | 122.5 |
| 0.50 | 70.0 | 112.8 | 31.0 | 58.2 | 120.9 |
| 0.55 | 64.6 | 110.3 | 14.9 | 28.1 | 86.3 |
| 0.60 | 61.7 | 111.0 | 9.3 | 15.9 | 40.4 |
| 0.64 | 59.3 | 113.7 | 7.2 | 12.5 | 27.4 |

At ss_cold and 0.60 V, where the summing nodes sat in the reset-level phase, G is near 1 uS against 3 uS at 0.45 V. The integrator then lags the DAC by about a cycle, which the channel note describes under Design failures met. Moving the summing nodes down with common-mode sinks in the dac helped at ss_cold but moved the column at ff_hot (dac note), so it was taken out again.

## Crossings

ota_step was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. Its row is the specification's overshoot limit.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| overshoot_pct, worst of three CMs | at most 30% | 7.93 | 2.10 | 0.26 |
| overshoot_pct at the low, middle and high CM | | 0.22, 7.93, 0.26 | 0.32, 0.19, 2.10 | 0.23, 0.26, 0.15 |
| step_mv at the same CMs (the bench needs 47.5 to 52.5) | | 49.51, 49.87, 49.55 | 49.66, 49.82, 47.50 | 49.86, 49.89, 49.85 |
| input CM of the three cases, V | | 0.295, 0.405, 0.595 | 0.280, 0.389, 0.578 | 0.293, 0.403, 0.593 |

The row holds at every crossing, but the ff crossing is not sound. There the follower at the high CM reached 47.503 mV, 3 uV inside the bench's 5% settling test. The same case read 47.26 mV and failed the test in a hand run that put the other two followers at higher CMs, and from 0.60 V on it fails every time.

At ss with low R and C the middle case overshoots by 7.9%. Its waveform (a hand copy of the deck that writes the outputs, tools/sim at the same crossing and commit) is a clean step: 63% at 0.67 us, a peak of 53.8 mV 1.1 us after the edge, and 49.9 mV from 2 us on, with the falling edge the mirror image. The low R and C and the bias at 1.25 times typical make the stage faster than anywhere else, and the 3.9 mV excess stays inside the 7.5 mV of I_on·t_d/CL that CL was sized for.

At ff, 70 C and 0.81 V the follower slows down as the input CM rises. Hand copies of the deck at that crossing and commit, with the two other followers moved to higher CMs, gave:

| Input CM, V | 0.389 | 0.578 | 0.604 | 0.629 |
|---|---|---|---|---|
| step_mv (average 15 to 20 us after the edge) | 49.8 | 47.26 to 47.72 | 44.7 | 42.4 |
| overshoot_pct | 0.19 | 1.76, 2.10, or 1000 at 47.26 mV | 1000 | 1000 |

The output reaches 63% of the step 4.2 to 5.0 us after the edge at 0.578 V, 7.0 us at 0.604 V and 8.7 us at 0.629 V, against 1.5 us at 0.389 V, and it is still rising when the bench reads it. Hand copies of fiota_gm (20 nA stand-ins replaced by 17.6 nA, the starve current of the bias at this crossing, and the outputs at vdd/2) give the average output current in nA at 10 mV and 60 mV of differential input:

| Case | CM 0.40 V | CM 0.50 V | CM 0.60 V |
|---|---|---|---|
| ff, 70 C, 0.81 V, high R and C | 13.5, 69.7 | 9.2, 48.4 | 4.4, 27.7 |
| same, starve at 20 nA / 29.4 nA | | | 5.1, 32.4 / 8.4, 53.7 |
| ff_hot (0.99 V), starve at 17.6 nA | | | 5.8, 29.7 |
| tt, 27 C, 0.81 V, starve at 17.6 nA | | | 25.3, 94.9 |

So at ff and 70 C the stage loses most of its G at a high input CM whatever the supply, and its current grows with the starve current. ff_hot probably passes because rhigh is low there and the bias starves the stage at 1.47 times typical. At this crossing rhigh is high and the bias gives 0.88 times. The integrator at this crossing runs its summing nodes near (col + vref)/2 = 0.62 V at the reset level (pixel note), where the stage gives under 30 nA at 60 mV against the 50 nA of the sizing rule above. We expect the transfer to compress at the reset level there, but no channel frame was run at the crossings to show it. The ota_step bench does not see this case, because its high CM is 0.19 V above vdd/2 and so falls with the supply, while the column reset level rises at ff with high R.

The cause lies in the input NMOS. A third hand copy of the deck at the same crossing and commit put zero-volt probes in the sources of the input devices of a copy of the cell (the cell itself was not changed). At a 0.578 V input CM the gates of Minn1 and Minn2 sit 0.35 to 0.4 V above x at the start of the charge phase, so the two devices stay on while tn floats. tn then follows x1 and x2 to within 5 mV up to about 0.39 V, and the two devices carry currents of opposite sign (-2.4 and +5.9 nA at the worst), a path from one x node to the other through tn, against 10 to 19 nA of charge in the input PMOS. This takes away the skew where it should build up: x1 and x2 are less than 5 ns apart at 0.2 to 0.3 V, against 20 to 70 ns at a 0.389 V CM in the same run, where tn falls behind x from 0.23 V on and the input NMOS carry under 2 nA, falling to 0.1 nA. At ff and 70 C the NMOS threshold is lowest, which is why the crossing shows it first. The same path probably exists at ff_hot (fiota_gm gives much the same currents there at the same starve current), where the larger starve current covers it.

Three mends are open, none tried. The top of the summing-node range could be brought down at ff with high R, where the pixel's reset level is highest. tn could be kept from following x during the charge phase, for example by a weak device that holds it near the discharge tail's level. Or the input NMOS could be made weaker against the PMOS, which must keep their own margin at ss_cold (see Design failures met). No circuit was changed.

The second mend was tried once in a copy of the cell inside the fiota_gm hand decks above: a sink on tn of the keep-alive size (w = 0.25 um, l = 5 um on nstarve, about 10 nA at typical), so that tn is held down while q is low and the input NMOS act as a pair into it instead of a path between the x nodes. The average output current in nA at 10 mV and 60 mV rose as follows (tools/sim, commit ce5251b, starve stand-ins at 17.6 nA):

| Case | cell as drawn | with the tn sink |
|---|---|---|
| ff, 70 C, 0.81 V, high R and C, CM 0.60 V | 4.4, 27.7 | 13.7, 97.2 |
| ff, 70 C, 0.81 V, high R and C, CM 0.40 V | 13.5, 69.7 | 31.0, 105.0 |
| ss_cold, CM 0.40 V | 32.9, 152.4 | 41.8, 165.9 |
| ss_cold, CM 0.30 V | 11.5, 76.0 | 13.1, 86.5 |

This is a static transfer with ideal starve sources and nothing more. The follower, the supply current, the remaining corners and the crossings other than ff were not run with the sink.

## Open issues

The decision delay at tt (123 ns, falling x) is above the 100 ns that the plan gives the decision path, and I_on·t_d/CL is 7.9 mV against the 7.5 mV sizing target. The overshoot itself stays below 1% at every corner, so CL was left at 4.06 pF.

With the 20 nA stand-ins the follower at ff_hot was slower than at tt (time constants up to 3.1 us), because the oscillation slowed to 0.93 MHz there. With the bias cell it oscillates at 1.46 MHz at ff_hot. The time constants were not measured again, and the follower settles within the bench's 20 us at every input CM.

At ss_cold the bound I_on·t_d/CL is 13 x 15 nA x 168 ns / 4.06 pF = 8 mV with the measured decision delay and the bias cell's starve current, and the measured overshoot there is 0.4%.

## Design failures met

The first cmc transconductor was a single long NMOS. This process has a strong reverse short-channel effect, so a 0.15 x 8 um device carried 130 nA at cmc = 0.38 V, and the CM settled at 0.52 V. It then became a stack of two NMOS over a diode, whose current at a given cmc still changed about tenfold between corners. With the starved-inverter sense of the previous cmfb this left the output CM at 0.57 V at ff_hot, and the follower there did not settle (ota_step printed 1000). The stack was replaced by CM sources that mirrored a cmc diode in cmfb, against fixed sinks. Those could pull the CM down only at the fixed sink current, which left the CM 125 mV high at the start of the reset-level conversion in the ss_cold channel frames, so fiota now has no CM devices and cmfb corrects on outp and outn (see the cmfb note).

With the output CM back near vdd/2 at ff_hot, the follower still failed there at the highest input CM (0.66 V). The step reached only 46 mV after 20 us, and a sweep of that case gave 41.6, 43.9 and 46.0 mV at input CMs of 0.61, 0.635 and 0.66 V, against 49.4 mV at 0.37 V. At ff_hot the minimum first-stage PMOS kept y high until x came within about 0.2 V of vdd, and the input PMOS, whose gates sat near 0.6 V, were then in triode with tp equal to x. The two x nodes were tied through tp at the moment of the decision, so the skew and G collapsed over a band of input CMs around 0.6 V. A 0.15 x 4 um PMOS in the first stage fixed it. In hand runs of the follower at ff_hot with a 0.61 V input CM, the step reached 49.4 mV 9 us after the edge with 0.15 x 4 um, against 46.5 mV with 0.15 x 2 um, 43.3 mV with 0.15 x 1 um and 30.9 mV with the minimum device.

The first run at ss_cold lost the differential step at an input CM of 0.25 and 0.35 V. The input NMOS could no longer pull tn down far enough to pass the discharge tail, so the stage stopped oscillating. The NMOS keep-alive devices, mirror images of the PMOS ones, fixed it.

When fiota was first drawn in xschem, its internal nodes had no labels. xschem named them net1 to net26, and the wire-load capacitors, whose labels (tailp, s1p1 and so on) then matched no device pin, sat on nets of their own. The sorted device lines of the new netlist differed from the typed one, which caught it before anything was simulated. Every internal node now carries a label, and the schematic tests fail on an unnamed net or on a net with a single terminal.

At the crossing of ff, 70 C and 0.81 V with high R and C, the follower slows down above an input CM of about 0.57 V and fails the ota_step settling test from 0.60 V on, while the integrator's summing nodes reach about 0.62 V there at the reset level (see Crossings). The stage's G and its average current fall with the input CM at ff and 70 C at either supply, and the bias at this crossing starves it at 0.88 times typical. The input NMOS stay on at that CM and tie x1 and x2 through the floating tn while the stage charges, and the failure is not fixed.
