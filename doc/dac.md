# dac

The DAC has two cascoded unit current sources of I_D = 12.5 nA, an NMOS unit on vss and a PMOS unit on vddh, and a pair of steering switches for each. With d = 1 the NMOS unit sinks I_D from sump and the PMOS unit sources I_D into sumn. With d = 0 the two swap, so the DAC current into the summing nodes is always plus or minus 2 I_D differentially and zero in common mode.

## Current sources

Each unit is five copies of a unit device, one instance per copy, so every copy gets its own mismatch draw, and each reference is four copies of the same device fed 10 nA, so the unit carries 5/4 of the reference: 12.5 nA. I_D is a quarter of the first cut's 50 nA because Rin went up fourfold (see the channel note).

The NMOS reference is a diode of four unit-device copies (w = 1 um, l = 56 um, 2.5 nA a copy, gm/Id 27) under a diode of four unit-cascode copies (w = 1 um, l = 10 um), both fed by irefn, whose top sets the cascode gate. The unit copies sit under five cascodes of the same size, with their gates on irefn. At the unit's current density the upper diode drops exactly the unit cascode's Vgs, so the unit drain nu sits at the reference's own drain nr and the mirror sees equal Vds (0.15 V at tt, 0.19 V at ss_cold, 0.11 V at ff_hot, where the cascode's drain-voltage effect leaves nu 8 mV above nr). At ss_cold with the summing node at 0.34 V the cascode drops out of saturation but still passes the unit current (see the table).

Both sides are degenerated with rhigh, so the 5:4 ratio follows a resistor ratio. The NMOS reference copies share five Ru/2 units (1 MOhm each) in series and the unit copies four, so both drop Ru I_b/10, 0.05 V at tt. The drop is kept that small because nr must stay near 0.24 V for the cascode to pass the unit with the summing node at 0.34 V at ss_cold. The copies are 1 um wide, because the kit's width spread (4 nm a device) does not shrink with area, and 56 um long, which keeps the reference settled within 0.1% by 125 us.

The PMOS unit is self-cascoded. Each copy is a bottom device (w = 1 um, l = 4 um) under a top device (w = 1 um, l = 20 um) with a shared gate on irefp, and the reference is four copies of the same pair connected as a diode. The top device is five times weaker, so the pair behaves as one long device with a cascode's output resistance. The reference sits on Ru and the unit on 4 Ru/5 from vddh, a 0.1 V drop, for which vddh leaves room with the summing node at 0.64 V. The composite is half the area of the previous, undegenerated one (L 24 um against 48 um) and settles twice as fast.

Over the 30 seeds of the columns bench the NMOS ratio spreads by 0.44% and the PMOS ratio by 0.21%, against 0.93% and 0.59% for the undegenerated mirrors (columns note).

## Steering

The NMOS switches (w = 0.5 um, l = 0.5 um) are driven by minimum inverters on vdd (gnp from db, gnn from d). The PMOS switches take vddh-level gates from a cross-coupled level shifter inside the cell (ha low when d = 1, hb low when d = 0). The two halves of each driver are identical, so a rising and a falling transition inject mirror-image charge and their sum cancels. We measure that sum against ideal steps placed at the 50% crossings of d, so any delay that differs between rising and falling edges also shows up.

## Common-mode sinks

Each summing node also carries a steady sink of 4.05 nA at tt and 6.09 nA at ff_hot (the change of the dac_glitch currents against the dac without sinks, `tools/sim bench/dac_glitch.sp CORNER` at commit 4469539, schematic), mirrored from the NMOS reference: two reference copies on seven Ru units in series under a cascode (w = 3 um, l = 10 um) on irefn. The sinks pull both summing nodes about 50 mV below the middle of vinp and vinn (I Rin), which at ss_cold takes the reset-level phase off the input CM near 0.60 V where fiota's PMOS inputs run out of tail headroom and the loop limit-cycles (channel note). They cancel in the difference, apart from their mismatch, which is an offset that CDS removes.

The sinks are kept small on purpose. The shift builds up only after the Rin bypass opens, with Rin Cint (about 48 us), so the column supplies a current that changes through the conversion window and moves through the pixel's output resistance. The channel bench allows 1 mV between the first cycle of a window and its average. Sinks of 7.4 nA at ff_hot moved the column by 1.06 mV there, and about 5.5 nA at ss_cold (I_b scaled) by 1.06 mV in the signal window (design failures below), so the sinks now carry about 55% of that: 6.1 nA at ff_hot, which by the same proportion would move the column by about 0.9 mV there. In the CI run of commit 4469539 the column moved by 0.93 mV at ff_hot and 0.81 mV at ss_cold between the first cycle of the 90% signal window and its average, inside the bench's 1 mV but with little to spare. A shift that does not build up after the bypass opens would remove this and is not designed yet.

## Schematic

The cell is drawn in xschem/dac.sch, the source of its netlist. The PMOS reference and the PMOS unit with its switches take the top half, on vddh, and the NMOS reference and unit the bottom half, on vss, with the references on the left and the units beside them, so each mirror and cascode is wired gate to gate. The degeneration strings hang from vddh above the PMOS copies and below the NMOS copies down to vss. The level shifter and the NMOS switch drivers sit on the right, and the wire-load estimates at the bottom right. The copies of each reference and unit are one instance array (Mnu[1:5] gives XMnu[1] to XMnu[5]), so every copy is still its own device with its own mismatch draw. The instances stand in the schematic file in the order of the typed netlist, for a reason given under the design failures.

Before design/dac.spice (then the undegenerated cell) was removed, netgen with the kit's setup file matched the netlist of the drawn schematic against it uniquely and without property errors, and the sorted device lines of the two netlists, names aside, were identical. dac_glitch at tt then gave the same figures as the typed netlist (qglitch_fc 0.0113, in_na at 0.64 V 12.537, schematic, `tools/sim bench/dac_glitch.sp tt`). The degenerated cell was then drawn into the same schematic, and netgen matched it against the degenerated netlist in the same way.

## Ports

| Port | Function |
|---|---|
| sump, sumn | summing nodes, 0.34 V to 0.64 V |
| d, db | decision and its complement, vdd level |
| irefn | 10 nA into the NMOS reference stack |
| irefp | 10 nA out of the PMOS reference, sits 0.28 V (ff_hot) to 0.40 V (ss_cold) below vddh |
| vdd | NMOS switch drivers |
| vddh | PMOS unit, reference, switches and level shifter |
| vss | ground |

## Measured figures (schematic, dac_glitch)

Currents are with d = 0 (ip from the PMOS unit into sump, in from the NMOS unit out of sumn), fed from the real bias, whose references are 10.01 nA (tt) and 7.53 nA (ss_cold) for irefn and irefp (bias note), so the ideal unit currents are 1.25 times these.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ip_na at 0.34 / 0.45 / 0.64 V | 12.50 / 12.50 / 12.49 | 9.41 / 9.41 / 9.41 | 18.39 / 18.38 / 18.36 |
| in_na at 0.34 / 0.45 / 0.64 V | 12.50 / 12.51 / 12.54 | 9.39 / 9.40 / 9.41 | 18.43 / 18.48 / 18.55 |
| qglitch_fc (q_up + q_dn) | 0.006 | 0.015 | 0.007 |

These come from `tools/sim bench/dac_glitch.sp CORNER` on the netlists of the degenerated bias and dac before they were drawn, whose device lines are identical, in the same order, to those of the drawn schematics. With the common-mode sinks (commit 4469539) the bench reads each sink together with the unit on its node, so ip falls and in rises by the sink: 8.44 and 16.55 nA at tt and 0.45 V, 12.29 and 24.56 nA at ff_hot, with qglitch_fc 0.056 and 0.011 fC. ss_cold was not run with the sinks. The charge rule asks for q_up + q_dn of at most 1.2 fC. The undegenerated cell gave 12.46 / 12.49 nA at tt and 0.45 V, and qglitch_fc from 0.007 to 0.088.

Without mismatch, the columns bench gives a full scale of +0.05% (tt) and +0.04% (ss_cold) with the degenerated cells (`--samples 0`, the drawn schematics; ff_hot stopped at the bench's own check, see the columns note). The undegenerated cells gave -0.20% (tt), -0.08% (ss_cold) and -0.47% (ff_hot) against 600 mV, where the first cut gave +0.15%, -0.01% and +0.54% (`signoff sim signoff/beadle.toml columns --corner tt,ss_cold,ff_hot --samples 0`, commit b2ae3e6 and the first cut's cells in a scratch clone). At 90% of a 400 mV swing a span 1% smaller raises the code by about 0.8 LSB, so these shifts move err90 by about +0.3 LSB at tt and +0.8 LSB at ff_hot. This is an estimate; the channel frames were not run.

The first cut (50 nA units, a single 10 nA reference device under a stacked cascode) gave ip 49.98 and in 50.24 nA at tt and 0.45 V, 73.31 and 73.88 nA at ff_hot, and qglitch_fc 0.012 to 0.030.

## Crossings

dac_glitch was run at the three crossings of the specification's ranges by `make crossings` on the schematic of commit 25aa283 (the degenerated cell), outside CI. No sign-off row holds it. The charge rule q_up + q_dn of at most 1.2 fC is the one limit.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| qglitch_fc | at most 1.2 fC | -0.004 | 0.018 | 0.006 |
| ip_na at 0.34 / 0.45 / 0.64 V | | 15.67 / 15.67 / 15.66 | 11.03 / 11.02 / 11.01 | 12.51 / 12.51 / 12.50 |
| in_na at 0.34 / 0.45 / 0.64 V | | 15.66 / 15.67 / 15.68 | 11.13 / 11.16 / 11.22 | 12.49 / 12.51 / 12.53 |
| idiff_na | | 62.67 | 44.37 | 50.03 |

The charge rule holds with a wide margin at every crossing. The unit currents follow I_b, which the startup bench puts at 62.7, 44.2 and 50.0 nA at the three crossings (bias note), so the ideal unit currents are about 15.7, 11.1 and 12.5 nA.

The ff crossing at 0.81 V is still where the two units differ most: the NMOS unit runs 1.3% above the PMOS unit at 0.45 V and grows by 0.8% from 0.34 V to 0.64 V on the summing node, against 3.8% and 1.2% with the undegenerated cell (`make crossings` at commit e33bce7). This is the drain-voltage effect of the NMOS unit's cascode at a low reference current and a low supply. The span follows the sum of the two units, which is within 0.3% of 2.5 times I_b/5 there.

## Design failures met

The first netlist named the NMOS and PMOS reference gates vbn and vbp instead of irefn and irefp, so the references were floating and the bias fed an open port. The unit currents read zero in the first dac_glitch run, which is how it was found.

With a plain self-cascode on the NMOS side (bottom l = 8 um under top l = 40 um) the bottom sat at 12 mV and the unit moved by 4% over the summing-node range. The NMOS side now uses a true cascode with its bias made from irefn.

The first cascode-bias choice (Mncb strong, unit drain near 0.1 V at ff_hot) left the unit in its weak-inversion knee at 70 C, and the NMOS unit read 2.5% to 3% high at ff_hot. Raising the unit drain and making the reference cascode stronger brought it to 0.5%.

The first dac_glitch deck measured unit currents during the first 50 us and the transitions 10 us after a summing-node step. The NMOS reference gates carry about 2 pF on 10 nA and settle with a time constant near 12 us, so both readings were still drifting (in_na 49.16 instead of 50.0 at 0.34 V, qglitch_fc 1.5 fC from the drift alone). The deck now holds 0.45 V for 150 us, takes the transitions first and steps the summing nodes afterwards.

Scaling the unit to 12.5 nA first kept the stacked NMOS reference (cascode-bias diode, reference cascode, reference device) with four reference copies. The reference cascode then sat in triode with its drain at the reference gate (0.16 V), so the reference drain was 67 mV below the unit drain and the NMOS unit read 2.3% high at tt. The reference is now a plain diode under a diode of four unit-cascode copies, which puts the unit drain at the reference drain (0.3% at tt).

Four times the copies' area was not free of trouble. NMOS copies of w = 1 um, l = 160 um put about 6 pF on nr, and in the dac_glitch bench the NMOS unit was still settling at 140 to 150 us (in_na 12.21 at 0.45 V against 12.49 later, qglitch_fc 1.5 fC at tt and 3.2 fC at ss_cold). Copies of w = 0.5 um, l = 160 um reach moderate inversion with the area of the final 1 x 80 um copies, but their 5:4 ratio fell 1.8% short at ff_hot. The final copies are 1 x 80 um.

In two trial sizings (1 x 80 um NMOS copies with the 2 x 40 um bias units, and 0.5 x 100 um copies) the dac_glitch deck stopped at tt with 'timestep too small' on the summing-node source, near 11 us into the supply ramp. The final sizing did not stop at any corner, but the stall is numerical and may come back with other sizes.

The first drawing of the schematic listed its devices in another order than the typed netlist, and dac_glitch then stopped at tt 13.1 us into the supply ramp with 'timestep too small' on the summing-node source, with chgtol at 1e-15 as well. The circuit was the same, and the typed netlist ran through in the same checkout, so the order of the matrix alone decided whether a Newton step failed (see the channel note on stalls). The instances now stand in the typed order.

The undegenerated mirrors (1 x 80 um NMOS copies, 1 x 8 under 1 x 40 um PMOS composites) spread by 0.93% and 0.59% over the 30 seeds, and larger copies settled too slowly for the dac_glitch bench. Degenerating both mirrors with rhigh units brought the spreads to 0.44% and 0.21% with shorter copies.

Common-mode sinks on the summing nodes were first tried in the undegenerated dac and taken out again. They were meant to hold both summing nodes below (vinp + vinn)/2, so that fiota keeps its PMOS headroom at ss_cold in the reset-level phase (channel note, limit cycle at ss_cold). Each side sank a steady current through Rin from the column and VREF, mirrored from nr under cascodes on irefn. The sink currents, against the dac without sinks, in a hand operating-point deck of bias, rarray and dac with both summing nodes on 0.60 V sources (schematic):

| Sink a side, nA | tt | ss_cold | ff_hot |
|---|---|---|---|
| one 1 x 27 um device under a 3 x 10 um cascode (commit e02ab67) | 4.92 | 2.94 | 8.76 |
| two unit copies under two unit cascodes (commit 9cb872b) | 5.00 | 3.77 | 7.38 |

The single device was meant to carry three copies' current, but because of the reverse short-channel effect its ratio to a copy moved from 1.6 (ss_cold) to 2.4 (ff_hot). Two unit copies give 2/5 of I_D at every corner, a shift of 60 mV. With both summing nodes held at 0.33 V the current out of sump (unit and sink) changed by 0.1% against 0.60 V at ss_cold and 0.6% at ff_hot, so the NMOS cascodes kept their headroom.

The sinks failed at ff_hot. The summing nodes reach their shifted level only when the Rin bypass opens, and then with Rin Cint (about 48 us), so the current that the column supplies keeps changing through the conversion window and the column follows it through the pixel's output resistance. In the 90% frame at ff_hot the column in the first cycle of the signal window sat 1.20 mV (e02ab67) and 1.06 mV (9cb872b) above its window average, past the 1 mV that the channel bench allows, so no code error was printed. A sink that does not move the CM when the bypass opens (a larger sink during the bypass, or the shift made inside fiota) was the next step then.

A first version of the common-mode sinks (three reference copies on seven Ru/2 units, 7.3 nA at tt) gave good codes at ss_cold (8, 43 and 77 against 8.52, 42.89 and 77.27, `signoff sim signoff/beadle.toml channel --corner ss_cold` at commit c1efdda) but moved the column by 1.06 mV in the first cycle of the 90% signal window, so no code error was printed there. Bypass sinks in intcap, five times the steady sink while the Rin bypass was on, were meant to keep the summing-node CM from moving when the bypass opens, but the bypass switches' own resistance upset the 1:5 balance, and at tt the column moved by 1.11 mV in the first cycle of the reset window (commit 6ca5b35, 90% frame, `BEADLE_LEVELS=90`). They were taken out again, and the steady sinks were halved instead.
