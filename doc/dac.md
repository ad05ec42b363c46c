# dac

The DAC has two cascoded unit current sources of I_D = 50 nA, an NMOS unit on vss and a PMOS unit on vddh, and a pair of steering switches for each. With d = 1 the NMOS unit sinks I_D from sump and the PMOS unit sources I_D into sumn. With d = 0 the two swap, so the DAC current into the summing nodes is always plus or minus 2 I_D differentially and zero in common mode.

## Current sources

Each unit is five copies of its own 10 nA reference, one instance per copy, so every copy gets its own mismatch draw.

The NMOS reference is a diode-connected stack fed by irefn. From the top, a cascode-bias diode (Mncb, w = 0.5 um, l = 10 um) sets the cascode gate at irefn, a cascode (Mnrc) holds the reference drain, and the reference device itself (w = 0.5 um, l = 40 um, gm/Id about 20) has its gate on nr. The unit copies (same size) sit under five cascodes (w = 1 um, l = 10 um) whose gates are on irefn. The l = 40 um device has an Early voltage near 4 V at 10 nA, so the ratio is only as good as the match of the reference drain to the unit drain. Mncb is weaker than a cascode, which puts the unit drain at 0.17 V (ff_hot) to 0.29 V (ss_cold), and Mnrc is six times the W/L of a unit cascode, so that it stays saturated with its drain at the reference gate and the reference drain comes within 25 mV of the unit drain. The cascodes run at low current density so that they shield the unit at ff_hot. At ss_cold with the summing node at 0.34 V the cascode drops out of saturation but still passes the unit current (see the table).

The PMOS unit is self-cascoded. Each copy is a bottom device (w = 0.5 um, l = 4 um) under a top device (w = 0.5 um, l = 20 um) with a shared gate on irefp, and the reference is the same pair connected as a diode. The top device is five times weaker, so the bottom runs with about 10 mV across it and the pair behaves as one long device with a cascode's output resistance. It needs about 0.2 V below vddh, so the unit keeps its full current with the summing node at 0.64 V and vddh at 1.08 V.

## Steering

The NMOS switches (w = 0.5 um, l = 0.5 um) are driven by minimum inverters on vdd (gnp from db, gnn from d). The PMOS switches take vddh-level gates from a cross-coupled level shifter inside the cell (ha low when d = 1, hb low when d = 0). The two halves of each driver are identical, so a rising and a falling transition inject mirror-image charge and their sum cancels. We measure that sum against ideal steps placed at the 50% crossings of d, so any delay that differs between rising and falling edges also shows up.

## Ports

| Port | Function |
|---|---|
| sump, sumn | summing nodes, 0.34 V to 0.64 V |
| d, db | decision and its complement, vdd level |
| irefn | 10 nA into the NMOS reference stack, sits at 0.32 V (ff_hot) to 0.53 V (ss_cold) |
| irefp | 10 nA out of the PMOS reference, sits 0.36 V (ff_hot) to 0.46 V (ss_cold) below vddh |
| vdd | NMOS switch drivers |
| vddh | PMOS unit, reference, switches and level shifter |
| vss | ground |

## Measured figures (schematic, dac_glitch)

Currents are with d = 0 (ip from the PMOS unit into sump, in from the NMOS unit out of sumn), fed from the real bias. I_b/5 is the reference the bias delivers in each run (10.0 nA tt, 7.52 nA ss_cold, 14.7 nA ff_hot), so the ideal unit current is 50.0, 37.6 and 73.6 nA.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ip_na at 0.34 / 0.45 / 0.64 V | 49.98 / 49.98 / 49.91 | 37.52 / 37.52 / 37.46 | 73.33 / 73.31 / 73.22 |
| in_na at 0.34 / 0.45 / 0.64 V | 50.19 / 50.24 / 50.29 | 37.70 / 37.76 / 37.77 | 73.81 / 73.88 / 73.97 |
| qglitch_fc (q_up + q_dn) | 0.012 | 0.015 | 0.030 |
| q_up, q_dn (fC) | 1.32, -1.31 | 1.03, -1.02 | 1.97, -1.95 |

The NMOS unit runs 0.5% (tt) to 0.8% (ff_hot) above the PMOS unit, and both move by at most 0.2% over the summing-node range. The charge rule asks for q_up + q_dn of at most 1.2 fC, and the worst is 0.03 fC.

The headroom case of the PMOS unit (ff at 70 C, vdd 0.81 V, vddh 1.08 V, res_wcs) was run once with the same bench. There ip_na is 44.06, 44.03 and 43.95 at 0.34, 0.45 and 0.64 V, so the unit loses 0.2% at the top of the summing-node range, and qglitch_fc is 0.018.

## Design failures met

The first netlist named the NMOS and PMOS reference gates vbn and vbp instead of irefn and irefp, so the references were floating and the bias fed an open port. The unit currents read zero in the first dac_glitch run, which is how it was found.

With a plain self-cascode on the NMOS side (bottom l = 8 um under top l = 40 um) the bottom sat at 12 mV and the unit moved by 4% over the summing-node range. The NMOS side now uses a true cascode with its bias made from irefn.

The first cascode-bias choice (Mncb strong, unit drain near 0.1 V at ff_hot) left the unit in its weak-inversion knee at 70 C, and the NMOS unit read 2.5% to 3% high at ff_hot. Raising the unit drain and making the reference cascode stronger brought it to 0.5%.

The first dac_glitch deck measured unit currents during the first 50 us and the transitions 10 us after a summing-node step. The NMOS reference gates carry about 2 pF on 10 nA and settle with a time constant near 12 us, so both readings were still drifting (in_na 49.16 instead of 50.0 at 0.34 V, qglitch_fc 1.5 fC from the drift alone). The deck now holds 0.45 V for 150 us, takes the transitions first and steps the summing nodes afterwards.
