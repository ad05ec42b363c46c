# fiota: floating-inverter digital OTA

fiota is the integrator's OTA. It follows the FI-DIGOTA of "Digital OTA with Floating-Inverter Input Stage and Isolation Resistor-Based Frequency Compensation for Ultra-Low Power CT-ΣΔ Modulators" (Firouzkouhi and Crovetti, PRIME 2025), Sections II and IV: a floating-inverter input stage that oscillates under the control of a C-element, a starved inverter chain that digitizes it, and a pulsed output stage that charges a load capacitor CL, with an isolation resistor Riso between CL and the output.

## Operation

The input stage is two inverters, one on inp (output x1) and one on inn (output x2). Their PMOS sources share node tp and their NMOS sources share node tn. The C-element output q drives both switches. While q is low, switch Mp connects tp to a 40 nA charge tail and x1 and x2 charge. When both have crossed, q goes high, Mp opens, and switch Mn connects tn to a 40 nA discharge tail until both have fallen, then q goes low again. The stage therefore oscillates at about 1.8 MHz (tt).

The input pair shares each tail current like a differential pair, so the charge and discharge times hardly depend on the input CM. A differential input splits the tail current unequally and skews the two crossings. With inp above inn, x2 charges faster and x1 discharges faster, so x2 is high while x1 is low in both half-cycles. The skew grows roughly as t_c·ΔV/(n·U_T), where t_c (about 100 ns) is the charge time.

Each x node drives two starved inverters in series (y = not x, z = x). The C-element takes y1 and y2, so q = C(x1, x2), and it has a weak starved keeper. Every inverter and the C-element stacks are starved at 40 nA, and the keeper at 2 nA. The PMOS of the first stage (x to y) is long and weak, so y falls while x is still well below tp. With a minimum PMOS there, a rising x had to come within about 0.2 V of vdd at ff_hot before its PMOS current fell below the 40 nA of the NMOS starve device, and by then the input PMOS were in triode and tied x1 and x2 together.

The output stage gives each CL node the current I_on·(x2 delayed by one stage − x1 delayed by two stages), and the mirror image on the other side. The source switches of the outp side are gated by z1 and y2 in series and its sink switches by the same two signals. At zero input each side therefore sees one source pulse and one sink pulse per cycle, each one stage delay long, and these cancel. A skew lengthens one and shortens the other. Gating with y and z avoids an NMOS switch in the PMOS source path, which would not turn on at ss_cold.

A common-mode current is added at both CL nodes. A fixed sink on each side (15 nA at tt) is balanced by a PMOS source that mirrors the cmc diode in cmfb 1:1. A rising output CM lowers the diode current and with it the source current (see the cmfb note).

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
| cmc | in | gate of the two CM sources, driven by the cmc diode in cmfb |
| nstarve, pstarve | in | starve bias, 20 nA reference devices |
| vdd, vss | supply | 0.9 V analog supply |

In the integrator the summing node on the outp side (sump) goes to inn and sumn goes to inp.

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| overshoot_pct (worst of three CMs) | 1.09 | 3.08 | 0.55 | signoff sim ota_step at each corner, schematic |
| settled step, mV | 49.93 to 49.94 | 49.84 to 49.96 | 49.60 to 49.65 | signoff sim ota_step at each corner, schematic |
| input CM of the three cases, V | 0.32, 0.43, 0.62 | 0.30, 0.41, 0.60 | 0.35, 0.46, 0.65 | signoff sim ota_step at each corner, schematic |
| follower time constant, us | 0.6 to 0.8 | 0.9 to 2.4 | 1.9 to 3.1 | hand runs of the ota_step deck, schematic |
| tdec_ns (rising x, falling x) | 69, 123 | 89, 172 | 211, 240 | fiota_char by tools/sim, schematic |
| ifiota_na | 166 | 73 | 258 | fiota_char by tools/sim, schematic |
| fosc_mhz | 1.76 | 1.38 | 0.93 | fiota_char by tools/sim, schematic |
| verr_mv (peak), verr_avg_mv | 13.2, +0.2 | 16.3, +1.5 | 34.6, −7.5 | fiota_char by tools/sim, schematic |

Every figure comes from the schematic, with the bench's 20 nA starve references. The follower step has 20 ns edges, and its time constant is the time to 63% of the settled step, read from the ota_step waveforms. In fiota_char the DAC stand-in pattern (d = 1 in one period of five) balances the input only at tt, so the integrator state drifts slowly at the other corners.

The input CMs differ from 0.34, 0.45 and 0.64 V because the bench shifts the feedback wires by fixed amounts from the output CM, which cmfb holds near vdd/2 (0.435 V at tt, 0.406 V at ss_cold and 0.459 V at ff_hot).

The long first-stage PMOS moved the decision delay at tt from 78 and 97 ns to 69 and 123 ns (rising and falling x), because a falling x now has to pass below the stage's trip point before y rises. At ss_cold the delay is 172 ns, inside the 250 ns of the decision-path budget. ifiota at tt fell from 207 to 166 nA, mostly because the CM sources now run at the fixed-sink current and the cmc stack and its diode are gone.

## Static transfer (fiota_gm)

The bench fiota_gm holds both outputs at 0.45 V and steps the differential input in 8 us steps about a 0.5 V common mode. The average output current (half the difference of the two output currents) is, at tt (fiota_gm by tools/sim at tt, schematic):

| vd, mV | -60 | -40 | -20 | -10 | 0 | 10 | 20 | 40 | 60 |
|---|---|---|---|---|---|---|---|---|---|
| idiff, nA | -120.9 | -100.8 | -72.5 | -44.2 | 1.0 | 45.0 | 71.4 | 98.2 | 115.3 |

The small-signal G is 4.4 uS, it falls to 3.6 uS at 20 mV and to 1.9 uS at 60 mV, and the stage cannot give much more than 120 nA on average: the skew of the input stage saturates at a fraction of the oscillation period, so the average is well below I_on. Every current that the integrator asks for must stay well inside this curve, or the summing-node error no longer averages to zero over a phase and the transfer compresses (see the channel note).

## Open issues

The decision delay at tt (123 ns, falling x) is above the 100 ns that the plan gives the decision path, and I_on·t_d/CL is 7.9 mV against the 7.5 mV sizing target. The overshoot itself stays near 1% at every corner, so CL was left at 4.06 pF.

At ff_hot the follower is slower than at tt (time constants up to 3.1 us), because the oscillation slows to 0.93 MHz and the skew gain is lower there. It still settles within the bench's 20 us at every input CM.

At ss_cold the bound I_on·t_d/CL is 260 nA x 172 ns / 4.06 pF = 11 mV with the measured decision delay, and the measured overshoot there is still only a few percent.

## Design failures met

The first cmc transconductor was a single long NMOS. This process has a strong reverse short-channel effect, so a 0.15 x 8 um device carried 130 nA at cmc = 0.38 V, and the CM settled at 0.52 V. It then became a stack of two NMOS over a diode, whose current at a given cmc still changed about tenfold between corners. With the starved-inverter sense of the previous cmfb this left the output CM at 0.57 V at ff_hot, and the follower there did not settle (ota_step printed 1000). The stack is gone, and the CM sources now mirror the cmc diode in cmfb (see the cmfb note).

With the output CM back near vdd/2 at ff_hot, the follower still failed there at the highest input CM (0.66 V). The step reached only 46 mV after 20 us, and a sweep of that case gave 41.6, 43.9 and 46.0 mV at input CMs of 0.61, 0.635 and 0.66 V, against 49.4 mV at 0.37 V. At ff_hot the minimum first-stage PMOS kept y high until x came within about 0.2 V of vdd, and the input PMOS, whose gates sat near 0.6 V, were then in triode with tp equal to x. The two x nodes were tied through tp at the moment of the decision, so the skew and G collapsed over a band of input CMs around 0.6 V. A 0.15 x 4 um PMOS in the first stage fixed it. In hand runs of the follower at ff_hot with a 0.61 V input CM, the step reached 49.4 mV 9 us after the edge with 0.15 x 4 um, against 46.5 mV with 0.15 x 2 um, 43.3 mV with 0.15 x 1 um and 30.9 mV with the minimum device.

The first run at ss_cold lost the differential step at an input CM of 0.25 and 0.35 V. The input NMOS could no longer pull tn down far enough to pass the discharge tail, so the stage stopped oscillating. The NMOS keep-alive devices, mirror images of the PMOS ones, fixed it.
