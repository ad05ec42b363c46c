# fiota: floating-inverter digital OTA

fiota is the integrator's OTA. It follows the FI-DIGOTA of "Digital OTA with Floating-Inverter Input Stage and Isolation Resistor-Based Frequency Compensation for Ultra-Low Power CT-ΣΔ Modulators" (Firouzkouhi and Crovetti, PRIME 2025), Sections II and IV: a floating-inverter input stage that oscillates under the control of a C-element, a starved inverter chain that digitizes it, and a pulsed output stage that charges a load capacitor CL, with an isolation resistor Riso between CL and the output.

## Operation

The input stage is two inverters, one on inp (output x1) and one on inn (output x2). Their PMOS sources share node tp and their NMOS sources share node tn. The C-element output q drives both switches. While q is low, switch Mp connects tp to a 40 nA charge tail and x1 and x2 charge. When both have crossed, q goes high, Mp opens, and switch Mn connects tn to a 40 nA discharge tail until both have fallen, then q goes low again. The stage therefore oscillates at about 1.8 MHz (tt).

The input pair shares each tail current like a differential pair, so the charge and discharge times hardly depend on the input CM. A differential input splits the tail current unequally and skews the two crossings. With inp above inn, x2 charges faster and x1 discharges faster, so x2 is high while x1 is low in both half-cycles. The skew grows roughly as t_c·ΔV/(n·U_T), where t_c (about 100 ns) is the charge time.

Each x node drives two starved inverters in series (y = not x, z = x). The C-element takes y1 and y2, so q = C(x1, x2), and it has a weak starved keeper. Every inverter and the C-element stacks are starved at 40 nA, and the keeper at 2 nA.

The output stage gives each CL node the current I_on·(x2 delayed by one stage − x1 delayed by two stages), and the mirror image on the other side. The source switches of the outp side are gated by z1 and y2 in series and its sink switches by the same two signals. At zero input each side therefore sees one source pulse and one sink pulse per cycle, each one stage delay long, and these cancel. A skew lengthens one and shortens the other. Gating with y and z avoids an NMOS switch in the PMOS source path, which would not turn on at ss_cold.

A common-mode current is added at both CL nodes. A fixed 10 nA sink on each side is balanced by a PMOS source mirrored from a diode, whose current comes from an NMOS stack driven by cmc from cmfb. A rising output CM lowers cmc, which lowers the source current.

## Sizing

| Quantity | Value | Reason |
|---|---|---|
| Charge and discharge tails | 40 nA (2x the starve reference) | x slope 4 mV/ns into about 5 fF, charge time near 100 ns |
| Input PMOS | w=4u l=0.13u, bulk on tp | subthreshold at 20 nA with tp below vdd at a 0.64 V input (tt) |
| Input NMOS | w=1u l=0.13u | 20 nA at a 0.34 V input at ss_cold |
| Keep-alive devices | 10 nA, gates on pstarve and nstarve | they take tail current only when the input pair is cut off |
| I_on | 13 x 20 nA = 260 nA | the average output current is at most about 100 nA (fiota_gm), so I_in,max·(1 + CL/Cint) = 25 nA x (1 + 4.06/4) = 50 nA keeps the stage near its linear range |
| CL | 4.06 pF a side (cap_cmim 52 x 52 um) | I_on·t_d/CL = 260 nA x 97 ns / 4.06 pF = 6.2 mV at tt, below 7.5 mV |
| Riso | 201 kOhm (rhigh 0.5 x 62 um) | 1/(2π·Riso·CL) = 196 kHz, at the follower crossover G/(2π·CL) |

The follower settles with a time constant near 0.8 us, so G = CL/τ is about 5 uS and the crossover is near 190 kHz. The loop sees an effective delay of the decision delay plus half an oscillation period, about 0.4 us, which costs about 27 degrees, so the follower keeps a phase margin near 60 degrees at tt and the measured overshoot stays below 1%.

Note that with CL on the pulsed node and Cint beyond Riso, Riso·CL does not put a zero into the integrator loop. The loop gain from output current to the summing node is G·Rin / ((1 + CL/Cint) + s·CL·(Riso + Rin)), a single pole. In the paper's eq. (1) the feedback is taken at the output-stage node, with Riso and CL in series to ground, and there the zero appears. In this wiring Riso separates the pulsed node from Cint, and the loop is stable because CL alone dominates it.

## Ports

| Port | Direction | Description |
|---|---|---|
| inp, inn | in | inputs, outp − outn = +A·(inp − inn) |
| outp, outn | out | outputs after Riso, where Cint connects |
| cmc | in | CM control voltage from cmfb (gate of the NMOS stack) |
| nstarve, pstarve | in | starve bias, 20 nA reference devices |
| vdd, vss | supply | 0.9 V analog supply |

In the integrator the summing node on the outp side (sump) goes to inn and sumn goes to inp.

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| overshoot_pct (worst of three CMs) | 0.23 | 0.27 | 6.1 | ota_step |
| settled step, mV | 49.9 | 49.7 to 49.9 | 40.2 to 48.5 | ota_step |
| input CM of the three cases, V | 0.32, 0.43, 0.62 | 0.26, 0.37, 0.55 | 0.47, 0.57, 0.74 | ota_step |
| tdec_ns (rising x, falling x) | 78, 97 | 81, 108 | 253, 191 | fiota_char |
| ifiota_na | 207 | 83 | 299 | fiota_char |
| fosc_mhz | 1.78 | 1.36 | 0.95 | fiota_char |
| verr_mv (peak), verr_avg_mv | 77, −4.0 | 65, +7.3 | 136, −32 | fiota_char |

Every figure comes from the schematic, with the bench's 20 nA starve references, in runs ota_step_tt, ota_step_ss_cold, ota_step_ff_hot, fiota_char_tt, fiota_char_ss_cold and fiota_char_ff_hot. In fiota_char the DAC stand-in pattern (d = 1 in one period of five) balances the input only at tt, so the integrator state drifts slowly at the other corners. The follower step has 20 ns edges.

The input CMs differ from 0.34, 0.45 and 0.64 V because the bench shifts the feedback wires by fixed amounts from a 0.45 V output CM, and the output CM settles at 0.434 V (tt), 0.37 V (ss_cold) and 0.57 V (ff_hot).

## Static transfer (fiota_gm)

The bench fiota_gm holds both outputs at 0.45 V and steps the differential input in 8 us steps about a 0.5 V common mode. The average output current (half the difference of the two output currents) is, at tt (run fiota_gm_tt, schematic):

| vd, mV | -60 | -40 | -20 | -10 | 0 | 10 | 20 | 40 | 60 |
|---|---|---|---|---|---|---|---|---|---|
| idiff, nA | -100.4 | -78.1 | -51.5 | -29.2 | 0.2 | 29.3 | 51.0 | 77.2 | 91.9 |

The small-signal G is 2.9 uS, it falls to 2.5 uS at 20 mV and to 1.5 uS at 60 mV, and the stage cannot give much more than 100 nA on average: the skew of the input stage saturates at a fraction of the oscillation period, so the average is well below I_on. Every current that the integrator asks for must stay well inside this curve, or the summing-node error no longer averages to zero over a phase and the transfer compresses (see the channel note).

## Open issues

At ff_hot the follower does not settle. The output CM sits at 0.57 V, because the cmc stack is about ten times stronger than at tt and the cmfb sense inverters run fully starved there, with almost no gain. At a 0.57 V input CM the input NMOS pair stays on during the charge phase and ties x1 and x2 together through tn, so the skew and the gain collapse. The step reached only 40 mV after 20 us, and the 6.1% overshoot figure of that case is not a stability result. In the integrator at ff_hot the oscillation slows to 0.95 MHz, the decision delay reaches 253 ns and the summing-node error averages −32 mV.

The root of both faults is the CM reference. The cmc stack is a plain NMOS, so its current at a given cmc changes about tenfold between corners, and the CM moves to where cmfb corrects for that. A replica of the cmfb load inverter in fiota, compared with cmc in a small differential pair, would make the CM track the sense inverter trip point, but at ff_hot that trip point itself is poorly defined (see the cmfb note).

The summing-node error reaches 77 mV at the DAC edges, because the output current needed right after an edge, up to 160 nA a side with the CL term, divided by G near 5 uS, is close to that. Its average over the DAC pattern is −4.0 mV at tt.

At ss_cold the bound I_on·t_d/CL is 260 nA x 108 ns / 4.06 pF = 6.9 mV, inside 7.5 mV, with the measured decision delay.

## Design failures met

The first cmc transconductor was a single long NMOS. This process has a strong reverse short-channel effect, so a 0.15 x 8 um device carried 130 nA at cmc = 0.38 V, and the CM settled at 0.52 V. It is now a stack of two NMOS over a diode, sized for the current needed at cmc = 0.35 V.

The first run at ss_cold lost the differential step at an input CM of 0.25 and 0.35 V. The input NMOS could no longer pull tn down far enough to pass the discharge tail, so the stage stopped oscillating. The NMOS keep-alive devices, mirror images of the PMOS ones, fixed it.
