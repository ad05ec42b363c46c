# dac

The DAC has two cascoded unit current sources of I_D = 12.5 nA, an NMOS unit on vss and a PMOS unit on vddh, and a pair of steering switches for each. With d = 1 the NMOS unit sinks I_D from sump and the PMOS unit sources I_D into sumn. With d = 0 the two swap, so the DAC current into the summing nodes is always plus or minus 2 I_D differentially and zero in common mode.

## Current sources

Each unit is five copies of a unit device, one instance per copy, so every copy gets its own mismatch draw, and each reference is four copies of the same device fed 10 nA, so the unit carries 5/4 of the reference: 12.5 nA. I_D is a quarter of the first cut's 50 nA because Rin went up fourfold (see the channel note).

The NMOS reference is a diode of four unit-device copies (w = 0.5 um, l = 40 um, 2.5 nA a copy, deep in weak inversion) under a diode of four unit-cascode copies (w = 1 um, l = 10 um), both fed by irefn, whose top sets the cascode gate. The unit copies sit under five cascodes of the same size, with their gates on irefn. At the unit's current density the upper diode drops exactly the unit cascode's Vgs, so the unit drain nu sits at the reference's own drain nr and the mirror sees equal Vds (0.16 V at tt, 0.21 V at ss_cold, 0.11 V at ff_hot, where the cascode's drain-voltage effect leaves nu 10 mV above nr). At ss_cold with the summing node at 0.34 V the cascode drops out of saturation but still passes the unit current (see the table).

The PMOS unit is self-cascoded. Each copy is a bottom device (w = 0.5 um, l = 4 um) under a top device (w = 0.5 um, l = 20 um) with a shared gate on irefp, and the reference is four copies of the same pair connected as a diode. The top device is five times weaker, so the bottom runs with about 10 mV across it and the pair behaves as one long device with a cascode's output resistance. It needs about 0.2 V below vddh, so the unit keeps its full current with the summing node at 0.64 V and vddh at 1.08 V.

## Steering

The NMOS switches (w = 0.5 um, l = 0.5 um) are driven by minimum inverters on vdd (gnp from db, gnn from d). The PMOS switches take vddh-level gates from a cross-coupled level shifter inside the cell (ha low when d = 1, hb low when d = 0). The two halves of each driver are identical, so a rising and a falling transition inject mirror-image charge and their sum cancels. We measure that sum against ideal steps placed at the 50% crossings of d, so any delay that differs between rising and falling edges also shows up.

## Ports

| Port | Function |
|---|---|
| sump, sumn | summing nodes, 0.34 V to 0.64 V |
| d, db | decision and its complement, vdd level |
| irefn | 10 nA into the NMOS reference stack |
| irefp | 10 nA out of the PMOS reference, sits 0.36 V (ff_hot) to 0.46 V (ss_cold) below vddh |
| vdd | NMOS switch drivers |
| vddh | PMOS unit, reference, switches and level shifter |
| vss | ground |

## Measured figures (schematic, dac_glitch)

Currents are with d = 0 (ip from the PMOS unit into sump, in from the NMOS unit out of sumn), fed from the real bias. The bias delivers a reference of 10.0 nA (tt), 7.52 nA (ss_cold) and 14.7 nA (ff_hot) in each run, so the ideal unit current is 12.5, 9.40 and 18.4 nA. Runs dac_glitch_tt, dac_glitch_ss_cold and dac_glitch_ff_hot of this sizing.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ip_na at 0.34 / 0.45 / 0.64 V | 12.52 / 12.52 / 12.51 | 9.40 / 9.40 / 9.38 | 18.40 / 18.39 / 18.36 |
| in_na at 0.34 / 0.45 / 0.64 V | 12.52 / 12.53 / 12.54 | 9.40 / 9.41 / 9.41 | 18.57 / 18.64 / 18.71 |
| qglitch_fc (q_up + q_dn) | 0.006 | -0.004 | 0.007 |

The NMOS unit runs 0.2% (tt) to 1.4% (ff_hot) above the PMOS unit. The span follows the sum of the two, so it is 0.7% wide at ff_hot, about -0.5 LSB at 90%; the NMOS cascode's drain-voltage effect at 70 C is the cause, and a longer cascode is the next step. The charge rule asks for q_up + q_dn of at most 1.2 fC, and the worst is 0.007 fC.

The first cut (50 nA units, a single 10 nA reference device under a stacked cascode) gave ip 49.98 and in 50.24 nA at tt and 0.45 V, 73.31 and 73.88 nA at ff_hot, and qglitch_fc 0.012 to 0.030.

## Design failures met

The first netlist named the NMOS and PMOS reference gates vbn and vbp instead of irefn and irefp, so the references were floating and the bias fed an open port. The unit currents read zero in the first dac_glitch run, which is how it was found.

With a plain self-cascode on the NMOS side (bottom l = 8 um under top l = 40 um) the bottom sat at 12 mV and the unit moved by 4% over the summing-node range. The NMOS side now uses a true cascode with its bias made from irefn.

The first cascode-bias choice (Mncb strong, unit drain near 0.1 V at ff_hot) left the unit in its weak-inversion knee at 70 C, and the NMOS unit read 2.5% to 3% high at ff_hot. Raising the unit drain and making the reference cascode stronger brought it to 0.5%.

The first dac_glitch deck measured unit currents during the first 50 us and the transitions 10 us after a summing-node step. The NMOS reference gates carry about 2 pF on 10 nA and settle with a time constant near 12 us, so both readings were still drifting (in_na 49.16 instead of 50.0 at 0.34 V, qglitch_fc 1.5 fC from the drift alone). The deck now holds 0.45 V for 150 us, takes the transitions first and steps the summing nodes afterwards.

Scaling the unit to 12.5 nA first kept the stacked NMOS reference (cascode-bias diode, reference cascode, reference device) with four reference copies. The reference cascode then sat in triode with its drain at the reference gate (0.16 V), so the reference drain was 67 mV below the unit drain and the NMOS unit read 2.3% high at tt. The reference is now a plain diode under a diode of four unit-cascode copies, which puts the unit drain at the reference drain (0.3% at tt).
