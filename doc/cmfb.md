# cmfb: common-mode sensing and correction

cmfb holds the integrator output CM at vdd/2, which is 0.45 V at tt. Each output drives the input of a small CMOS inverter, and the two halves of every inverter steer current sources and sinks that cmfb puts directly on outp and outn. The CM is therefore sensed by inverters and corrected both ways. What makes the inverters usable at every corner is that their trip point is the reference by construction: a replica inverter with its input on the reference sets the two rails from which all of them run. The cell is drawn in xschem/cmfb.sch, the source of its netlist, with the NMOS halves, the nrail servo and the correction devices in the top row and the PMOS halves and the prail servo as its mirror image below.

## Operation

### Reference

ref is vdd/2 from two long PMOS diodes in series, each in its own well with the bulk on its source, so equal currents give equal Vsg (0.405 V at ss_cold, 0.495 V at ff_hot). The CM target follows the supply, which keeps the output swing centred.

### Rails and replica

The NMOS halves of the inverters have their sources on nrail and the PMOS halves on prail. The replica inverter (XMrepn, XMrepp) has both gates on ref. Two servos move the rails until each replica half carries a target current of 4.5 nA at tt, a copy of pstarve (3.4 nA at ss_cold, 6.5 nA at ff_hot). Every sense half is the same device on the same rail as its replica half, so a sense inverter whose input sits at ref carries the replica current in both halves. That is its trip point, and it is ref whatever the natural current of the devices, which spreads over three decades between ss_cold and ff_hot at 0.45 V.

In each servo the replica current is mirrored twice and compared with the target at a high-impedance node (nserv, pserv), which drives the rail device. The two mirrors leave the replica's drain on a diode near the supply, like the sense halves' drains. The target of the prail servo is a copy of the nrail replica current (XMptgt), so both halves of every inverter carry the same current. A 73 fF capacitor on each servo node makes it the dominant pole of its loop. The rail devices are capped at five starve units (100 nA at tt), so a large differential output, which raises the current of one NMOS half and one PMOS half exponentially, cannot draw more than about 1.6 uA.

At tt nrail sits at 0.30 V and prail at 0.67 V. At ss_cold the PMOS halves need 0.29 V of Vsg, which leaves 0.115 V across XMprail and XMpcap. At ff_hot the long NMOS need only 0.08 V of Vgs, so nrail rises to 0.42 V.

### Push-pull correction

The two halves of each inverter feed separate mirrors. The current of the NMOS halves rises with the output CM, roughly as exp(dV/nUT), and sets the sinks. The current of the PMOS halves falls with it and sets the sources.

On the sink path XMnsub takes 1.5 replica currents away from the 2 that both NMOS halves carry at balance. The remaining 2.2 nA flows in the diode XMndrd and is mirrored 1:2 into the cmn diode and 1:2 again into the sinks XMsnkp and XMsnkn, 11 nA on each output at tt. The source path is its mirror image through cmc, with 12 nA on each output. The subtraction is what gives the loop its gain. Every change of the sense current passes in full, while only a quarter of the quiescent sense current reaches the mirrors.

For example, at tt with the output CM 10 mV above ref, the NMOS halves carry 1.33 times their balance current and the sink path gets 5.0 nA instead of 2.2 nA, so each sink carries about 25 nA. The PMOS halves drop to 0.75 times, which is exactly what XMnsub's mirror image takes away, and the sources turn off. Beyond about 10 mV the correction is therefore class B, and the active side keeps growing exponentially: at 50 mV cmfb sinks 146 nA from each output (tt), or sources 165 nA at 50 mV below.

A step of the column moves the summing-node CM with a time constant near 8 us, and the integrating capacitors carry that step to the outputs. The old NMOS-pair cmfb could push the CM up at up to 57 nA but pull it down only at its fixed sink current (15 nA at tt, 10 nA at ss_cold), so at ss_cold the row-select step left the CM 125 mV high at the start of the reset-level conversion. The present design settles both ways within the reset cycles (see cm_settle under Measured figures).

## Sizing

| Devices | Size | Reason |
|---|---|---|
| Sense halves XMsenpn, XMsennn, replica XMrepn | w=1u l=2u | 4.3 nA at balance, Vgs 0.20 V at ss_cold and 0.08 V at ff_hot, so nrail stays above 0.2 V at ss_cold. 2 um² for matching |
| Sense halves XMsenpp, XMsennp, replica XMrepp | w=2u l=1u | Vsg 0.29 V at ss_cold, the most that leaves the prail devices 0.1 V. 2 um² for matching |
| Target XMntgt | w=0.5u l=10u on pstarve | 4.5 nA at tt, so the sense currents follow the bias |
| Servo mirrors | PMOS 0.5u/2u, NMOS 0.5u/2u units | the pstarve reference's PMOS size, and NMOS short enough to keep their poles fast |
| Rail devices XMnrail, XMprail | w=0.5u l=1u, w=1u l=1u | 13 nA at balance, in triode when a rail needs little room |
| Rail caps XMncap, XMpcap | five nstarve or pstarve units | 100 nA at tt, about eight times the balance current of a rail |
| Subtraction XMnsub, XMpsub | three units against the replica diode's two | 1.5 replica currents |
| Correction XMsrcp, XMsrcn, XMsnkp, XMsnkn | two units each, w=1u l=2u ng=2 | 1:2 from the cmc and cmn diodes, 11 to 12 nA at balance at tt |
| Servo capacitors XCnserv, XCpserv | cap_cmim 7 x 7 um, 73 fF | dominant pole of each servo, below its mirror poles |

Note that at ff_hot the NMOS diodes (prep, pdrain, cmn) sit at 27 to 52 mV of Vgs, below 4 UT, while their copies are saturated. The copies then carry more than the diodes, so the correction at balance is 19 nA of sink and 22 nA of source per output at ff_hot. The loop takes this up, and it costs nothing but current.

cmfb draws 97 nA at tt (58 nA at ss_cold, 163 nA at ff_hot), idle in a transient (cm_step), of which about 25 nA at tt are the correction sources on the outputs. The previous cmfb drew 60 nA, and fiota's fixed sinks and mirrored sources another 30 nA, which fiota no longer has.

## Loop dynamics

The loop has one slow pole, the capacitance on the outputs. In the ota_step follower that is CL (4.06 pF a side) through Riso, and in the integrator during the reset it is CL and Cint together, about 8 pF. The transconductance gcm of one side is the change of its net correction current per volt of output CM. cmfb_loop holds both outputs on one source at vdd/2 and reads the current that cmfb pushes into it. The crossover is gcm/(2π·4.06 pF), and the phase margin is 90 degrees minus the phase that gcm has lost there. The non-dominant poles are the sense, subtraction and correction mirrors and the two servos, which take gcm down by 3 dB between 0.4 and 0.6 MHz.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gcm per side, uS | 2.58 | 1.95 | 1.99 |
| loop crossover on CL, kHz | 101 | 77 | 78 |
| 3 dB point of gcm, MHz | 0.56 | 0.40 | 0.61 |
| phase margin, degrees | 78.3 | 78.4 | 82.6 |
| sink at 50 mV above ref, nA per side | 146 | 122 | 141 |
| source at 50 mV below ref, nA per side | 165 | 130 | 149 |
| net sink at ref, both sides, nA | -2.4 | -0.7 | -6.3 |
| supply current (operating point), nA | 85.6 | 58.1 | 136.7 |

These figures are from the schematic, in hand runs of `tools/sim bench/cmfb_loop.sp CORNER` at commit 532f541. The bias comes from the bias cell with vref at 0.5 V through 1 kOhm, loaded by Rb, the dac with a fixed decision and the column load. The net sink at ref is the offset of the two paths, which the loop turns into a CM error of at most 1.6 mV (ff_hot).

Under a differential output the two sense inverters share the work. Their current grows as cosh(vd/2nUT) on both paths, so the net correction still crosses zero at the reference, but the supply current rises: 287 nA with outp and outn 50 mV either side of ref at tt, and 1.1 to 1.6 uA at 100 to 150 mV, where the rail caps take over (hand DC sweeps of cmfb on the bias cell, tt and ff_hot, commit 532f541). In the channel the integrator state stays within a few tens of millivolts, because each cycle moves it by at most (25 + 12.5) nA × 2 us / 4 pF = 19 mV. The slopes of the NMOS and PMOS halves differ slightly, so the net current at ref moves with a large differential output, by 12 nA (tt) to 49 nA (ff_hot) for both sides together at 50 mV either side.

## Ports

| Port | Direction | Description |
|---|---|---|
| outp, outn | in and out | integrator outputs. cmfb senses them with one NMOS and one PMOS gate each and sources or sinks the correction current on them |
| cmc | out | gate of the correction sources. fiota no longer uses it, and it is kept so that integ_core and channel wire cmfb and fiota unchanged |
| nstarve, pstarve | in | starve references, for the target, the rail caps and nothing else |
| vdd, vss | supply | 0.9 V analog supply |

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| cm_step overshoot_pct | 0.90 | 2.35 | 5.28 | A |
| cm_step cm_step_mv (20 mV applied) | 19.95 | 19.81 | 19.60 | A |
| cm_step cm_out_v (ref 0.450, 0.405, 0.495) | 0.4465 | 0.4051 | 0.4817 | A |
| cm_step icmfb_na, idle from the transient | 96.6 | 57.9 | 163.4 | B |
| cm_settle cm_static_mv, before the steps | -2.2 | +0.1 | -7.6 | A |
| cm_settle cm_select_mv, end of reset after row select | -1.6 | +4.5 | -12.6 | A |
| cm_settle cm_transfer_mv, end of reset after the transfer | -4.5 | -2.4 | -13.7 | A |
| cm_settle cm_move_mv | -2.3 | +4.3 | -6.1 | A |
| cm_settle cm_err_mv (project row, within ±30 mV) | -4.5 | +4.5 | -13.7 | A |
| cm_settle select_step_mv, transfer_step_mv | 691, 425 | 687, 425 | 665, 421 | A |

Run A is `signoff sim signoff/beadle.toml BENCH --corner CORNER` at commit 532f541 for cm_step and cm_settle. Run B is the same command for cm_step at commit 5abafde, which adds the idle-current print, with the same cmfb. cm_step costs 87 to 96 s of CPU a corner. The ota_step figures are in the fiota note.

cm_step applies a 20 mV step with 20 ns edges in series with both sense inputs, which the loop answers by moving the output CM 20 mV down. It filters the CM with a 0.5 us RC against the ripple of the pulsed output stage. At ff_hot the 5.3% is that ripple, as in the previous design. In a hand run of the same deck at ff_hot with the waveforms written out, the filtered CM still carries 2 mV peak to peak at rest and moves monotonically after both edges, and the peak that the bench reads lies at the end of its window (59.5 us).

cm_settle is the channel's reset sequence on a block bench: pixel, column load and 2 pF column line, rarray with the Rin bypass, fiota, cmfb, intcap with its resets, the bias on vref through 1 kOhm and the dac with a fixed decision. Row select rises at 4 us with the integrator reset and the bypass already on, and brings the column from 0 V to its reset level. The bypass ends 26 us later and the reset 30 us later, where the first conversion would start. After one conversion cycle the reset and bypass return together with a transfer that steps the column down by at least 400 mV, and the same timing follows. The bench prints the output CM against ref, averaged over the last cycle before the first step and over the last reset cycle after each step. The largest move from the level before the steps is 6.1 mV (ff_hot), against 125 mV with the old cmfb in the ss_cold channel frames. It costs 125 to 144 s of CPU a corner (run A, on a machine shared with other jobs).

### Drawn schematic against the typed netlist

Before design/cmfb.spice was removed, netgen with the kit's setup file matched the netlist of the drawn schematic against it uniquely and without property errors, and the sorted device lines of the two netlists were identical. cm_step at tt then gave the same figures from both (schematic, `signoff sim signoff/beadle.toml cm_step --corner tt`, the typed netlist of commit 57d1206 against the drawn schematic of commit 45fee6a):

| Figure | typed, 57d1206 | drawn, 45fee6a |
|---|---|---|
| overshoot_pct | 0.9409 | 0.9409 |
| cm_step_mv | 19.949 | 19.949 |
| cm_out_v | 0.44648 | 0.44648 |
| icmfb_na | 96.859 | 96.859 |
| analysis time, s | 129 | 120 |

The overshoot at tt is 0.94% here against 0.90% in run A, which predates the resizing of the bias cell and the dac (commit 1f30204). The other corners were not rerun.

### Crossings

cmfb_loop and cm_settle were run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. cm_settle's row is the project's own (within ±30 mV). cmfb_loop has no row.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| cm_settle cm_err_mv | within ±30 mV | +0.6 | -23.7 | -2.9 |
| cm_settle cm_move_mv | | -0.5 | -19.5 | -1.9 |
| cm_settle cm_static_mv, cm_select_mv, cm_transfer_mv | | +0.2, +0.6, -0.3 | -4.1, +2.0, -23.7 | -1.1, +0.2, -2.9 |
| cmfb_loop gcm per side, uS | | 3.12 | 0.93 | 2.46 |
| cmfb_loop phase margin, degrees | | 78.3 | 83.2 | 78.6 |
| cmfb_loop sink, source at 50 mV, nA per side | | 190, 202 | 68, 65 | 141, 155 |
| cmfb_loop supply current (operating point), nA | | 94.1 | 80.0 | 81.7 |

With the degenerated bias (`make crossings` on the schematic of commit 25aa283) cm_settle gave +0.77, -24.3 and -2.8 mV at the ss, ff and tt crossings, within 1 mV of the figures above, and channel_startup at the ff crossing ended with the output CM 18 mV below vdd/2 and still rising (channel note, Crossings).

The ff crossing meets the cm_settle row with 6.3 mV to spare, and these figures are within 1 mV of the hand runs of commit 532f541. A hand copy of cm_settle that writes the CM and the column (tools/sim at ff, 70 C, 0.81 V, commit e33bce7) shows what the margin is made of. After row select the CM rises to +42 mV and the sinks bring it back to +3 mV by the end of the reset. After the transfer it falls to -37 mV at 45 us and climbs back at only about 0.6 mV/us, to -28.7 mV at 60 us and -24 mV at the end of the reset, still moving. With CL and Cint (about 8 pF a side) that rate is a net source current near 5 nA a side. The weak PMOS side described under Open issues is the cause. The conversion would therefore start with the CM still rising by about 1 mV a cycle, which is the case that the cm_settle row was written against. The sources should be made as strong as the sinks at this crossing.

## Open issues

The CM target moves with the supply (0.405 to 0.495 V over the corners), as before.

fiota's cmc port is unused since the correction moved onto outp and outn. It can go from fiota, integ_core and channel at the next port change.

At ff_hot the static CM error is the largest, -7.6 mV before the steps and up to -13.7 mV with the column at its levels, because the pulsed output stage needs more net source current there. It stays well inside 30 mV.

At ff_hot the long NMOS have almost no threshold, and the NMOS mirror diodes (prep, pdrain, cmn, nmid) run at 10 to 50 mV of Vgs, in triode, while their copies are saturated. The copies then carry more than the diodes. The loop takes up the larger correction currents, but the prail servo then holds the PMOS replica at about half the NMOS replica's current at the ff, 70 C, 0.81 V crossing, where gcm falls to 0.93 uS. Short NMOS would keep their diodes saturated but match far worse at these areas.

No mismatch run has been made.

## Design failures met

The first cmfb sensed the CM with two inverters starved at 30 nA and a self-biased replica inverter on cmc. Its trip point and gain came from the starving current against the natural current of the sense devices, which spreads over about three decades from ss_cold to ff_hot at 0.45 V. At ff_hot all three inverters ran fully starved from 0.3 to 0.6 V and the CM stayed near 0.57 V (cm_step and ota_step printed 1000). At ss_cold a 20 mV disturbance moved the CM by 72 mV.

The second cmfb sensed with two NMOS pairs against vdd/2 and drove a cmc diode that fiota mirrored into its CM sources, against fixed 10 to 21 nA sinks. It could pull the CM down only at the fixed sink current, which in the ss_cold channel frames left the CM 125 mV high at the start of the reset-level conversion.

Several versions of the present design failed on the way, all in hand runs on the schematic:

- Sense inverters with their outputs tied to a diode-connected load inverter, and the correction mirrored from copies of the load, latched at tt and ff_hot while the rails had a shared current ceiling. With the tied node low, the load and copy PMOS took the whole prail ceiling, the PMOS sense halves starved, and the node stayed low. Rails without a ceiling removed the latch.
- The same tied version had almost no output window at ff_hot, where Vgs plus Vsg of the inverter at 5 nA is about 0.2 V. The sense NMOS had 64 mV across them at balance, and the sink drive saturated near 40 nA per side at 100 mV. Split outputs, each half on its own mirror, have no such window.
- A flipped follower on each rail left the replica in triode (8 mV across it at tt, under 1 mV at ff_hot), because the rail device's gate sits at its own Vgs and long NMOS have almost no threshold at ff_hot. A source follower as level shift gave only 85 mV at ff_hot, which still left 2 mV across the replica. A level shifter with its gate on the rail had a zero-current state, and the operating point found it at ss_cold (prail at 0.2 V). The servos now mirror the replica current twice, which has no such state and leaves the replica's drain near the supply.
- Split outputs without the subtraction gave 0.65 uS per side. After the transfer step the CM was still 17 mV off at the end of the reset at tt, and 22 mV after row select at ss_cold. The subtraction raised gcm about four times at the same quiescent correction current.
- Four nstarve units in series as the prail target carried only 2 nA at ff_hot, against 5 nA for the nrail target, because of body effect in the stack. The prail target is now a copy of the nrail replica current.
- Wire-load capacitors on the inner nodes of that series stack, which touch no other device, made the operating point singular. They are gone.
- Without the rail caps, a differential output of ±0.15 V drew 3.7 uA and ±0.3 V drew 16 uA at tt.
- Two units in the nmid diode and in XMptgt, so that both replica halves see NMOS diodes at the same current density, balanced the replicas at every corner but weakened the sink at ff_hot (99 nA at 50 mV, and 33 nA at the ff, 70 C, 0.81 V crossing, in cmfb_loop). The single-unit version stays.
