# intcap

## Design

The cell holds the two integrating capacitors and their reset switches. Each Cint is a cap_cmim of 51.6 um by 51.6 um, which is 4.0 pF at the kit's 1.5 fF/um2 (4.4 pF at cap_wcs). The top plate is on the summing node (sump, sumn) and the bottom plate on the OTA output, so the bottom-plate parasitic loads the low-impedance side. The two capacitors take 5330 um2. The cell is drawn in xschem/intcap.sch, the source of its netlist.

Each reset path is a T-switch, two transmission gates in series, one from sump to sumn and one from outp to outn. Shorting the two summing nodes and the two outputs clears the differential charge of the capacitors and leaves their common-mode charge alone, so the summing nodes stay at (col + vref)/2 through the reset. A reset from each summing node to its own output would pull the summing nodes to the output common mode of 0.45 V instead, and the column load through Rin would then step at every phase start (see the channel note). While the reset is off, a small hold gate ties each middle node to vcm, so the outer gates see only the difference between their node and vcm. rst arrives at vddd level and drives two inverters at vdd (rstb, rston). A rst above vdd keeps the first inverter's PMOS off. A second pair of minimum inverters turns byp, also at vddd level, into bypon and bypb for the Rin bypass in rarray.

R_on is worst at ss_cold near 0.39 V, where neither device of a gate is far above threshold at 0.81 V of gate drive. Each switch device is 30 um wide (ng=10, l=0.13u), and the PMOS wells sit on the middle node to remove their body effect, which lowers the resistance of a gate at 0.45 V about four times at ss_cold. The NMOS bodies stay at vss.

vcm is the midpoint of two long PMOS diodes in series from vdd to vss (w=0.15u, l=40u, the same devices as cmfb's reference). Each sits in its own well with the bulk on its source, so the two carry the same current at the same Vsg and vcm is vdd/2, the output CM target: 0.405 V at ss_cold, 0.450 V at tt and 0.495 V at ff_hot. The stack needs no bias and draws 3.0 nA at tt (0.21 nA at ss_cold, 12.8 nA at ff_hot). Its only load is the leakage that the summing nodes and outputs send through the off gates into the middle nodes. With the summing nodes at the top of their range this lifts vcm by 1 mV at tt and 6.6 mV at ff_hot. A diode stack has a single operating point at any supply, so it needs no start-up circuit.

nstarve and pstarve are no longer used inside the cell. They stay in the port list, so channel and the block benches wire intcap unchanged.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| sump, sumn | inout | 0.34 to 0.64 V | summing nodes, top plates |
| outp, outn | inout | 0.45 V common mode | OTA outputs, bottom plates |
| rst | in | vddd | reset, active high |
| byp | in | vddd | Rin bypass, active high, ends two cycles before rst |
| bypon, bypb | out | vdd | the bypass drive, bypon high and bypb low while byp is high, for rarray |
| nstarve, pstarve | in | bias | not used inside the cell |
| vdd, vss | supply | | |

## Measured figures

All figures are from the schematic with estimated wire loads, testbench intcap_char, in hand runs of `tools/sim bench/intcap_char.sp CORNER` at commit df8c56e. R_on is the resistance of the reset path with 2 mV across, swept in 10 mV steps over a node voltage of 0.34 to 0.64 V, and R_on times Cint uses the nominal 4 pF. The leakage is the current into each summing node with the reset off, the summing nodes 50 mV apart and the outputs at +-0.1 V, over the same common-mode sweep. The driver current is the vdd average over a 40 us window holding one 6 us reset pulse, and ireset_na is the supply current of a second cell held in reset, which is the vcm stack's current. vcm is read over the leakage sweep, before the pulse and after the release at 10 us.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ron_kohm (worst over 0.34 to 0.64 V) | 1.81 | 55.9 | 0.36 |
| ron_cint_us | 0.007 | 0.22 | 0.001 |
| leak_pa (worst single summing node, mostly common mode) | 9.6 | 1.06 | 146 |
| leak_diff_pa (differential part) | 3.7 | 0.39 | 52 |
| idrv_na (drivers and vcm) | 9.5 | 5.3 | 22.8 |
| ireset_na (vcm stack) | 3.04 | 0.21 | 12.8 |
| vcm_sweep_low_v, vcm_sweep_high_v | 0.450, 0.451 | 0.405, 0.406 | 0.495, 0.502 |
| vcm_v, before the pulse | 0.450 | 0.405 | 0.495 |
| vcm_low_v, vcm_high_v, after the release | 0.292, 0.457 | 0.378, 0.416 | 0.307, 0.501 |
| vcm_2us_v, vcm_5us_v, after the release | 0.378, 0.427 | 0.397, 0.398 | 0.452, 0.491 |

With the larger cap_wcs capacitance R_on times Cint is 0.25 us at ss_cold, inside the 0.3 us limit. The leakage is worst at the top of the sweep, where both summing nodes sit 0.19 V (tt) above vcm, and it flows mostly into both summing nodes alike. It shifts the summing-node common mode through Rin and leaves the differential state alone. The differential part scales with the difference of the summing nodes, which in the channel is the OTA's error of a few millivolts rather than the 50 mV of the bench.

The same bench on the previous vcm generator (commit 57d1206, same tools/sim command) gave identical R_on and, at tt, ss_cold and ff_hot, leak_pa of 6.4, 1.03 and 194, leak_diff_pa of 2.3, 0.31 and 68, idrv_na of 25.5, 14.1 and 30.5, and vcm_v of 0.499, 0.431 and 0.371. vcm now sits 49 mV lower at tt, which raises the worst tt leakage by 3 pA, and 124 mV higher at ff_hot, which lowers the worst ff_hot leakage by 48 pA. The generator saves 16 nA at tt.

When the reset is released, the gate charge of the wide switches pulls the middle nodes and vcm down to 0.29 V at tt and 0.31 V at ff_hot. The upper diode then conducts far above its idle current, so vcm is back within 23 mV of its level after 5 us at tt and within 5 mV at ff_hot. At ss_cold the injected charge is smaller and of both signs (-27 to +10 mV), and vcm is within 7 mV after 5 us. The outer gates stay off during this time, and the injected charge is common mode and the same at every release.

vcm from a supply ramp is covered by the channel's start-up bench (see the channel note). With the logic in reset it holds within 20 mV of its final level from 9 us after the start of the ramp at tt and ff_hot, which is as the ramp ends, and from 13 us at ss_cold. Before the supply is up, the PMOS gates of the T-switches and holds are on and vcm sits near the summing nodes (about 0.41 V, from vref through Rin), so at ss_cold it ends the ramp 56 mV above vdd/2 and the 0.21 nA stack takes about 3 us to pull it within 20 mV.

### Crossings

intcap_char was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. No sign-off row holds it. R_on times Cint of at most 0.3 us is its one limit, and the leakage is a line of the error budget.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| ron_kohm | | 55.9 | 0.86 | 4.37 |
| ron_cint_us (nominal 4 pF) | at most 0.3 us | 0.22 | 0.003 | 0.017 |
| leak_pa | | 1.06 | 1811 | 67 |
| leak_diff_pa, summing nodes 50 mV apart | | 0.39 | 707 | 26 |
| ireset_na | | 0.21 | 6.2 | 1.49 |
| idrv_na | | 5.3 | 14.2 | 7.0 |
| vcm_v, before the pulse | | 0.405 | 0.408 | 0.405 |
| vcm_sweep_high_v | | 0.406 | 0.556 | 0.420 |
| vcm_2us_v, vcm_5us_v, after the release | | 0.397, 0.398 | 0.370, 0.400 | 0.361, 0.384 |

These repeat the hand runs of commit df8c56e to the last digit shown, since the cell is unchanged. Two hand copies of the bench at the ff crossing (tools/sim, commit e33bce7) put the summing nodes 5 mV apart and then together, and give leak_diff_pa of 66 and 0.01 pA, with the worst single node at 954 and 886 pA. So the differential part scales with the difference of the summing nodes, about 13 pA per mV at the top of the sweep, and the outputs' ±0.1 V state adds nothing to it. In the channel that difference is the OTA's error of a few millivolts, which makes a few tens of picoamperes against 2 I_D of about 22 nA at this crossing. The OTA's error may well be larger there, because its G falls at the summing nodes' CM of this crossing (fiota note).

The ff crossing at 0.81 V is where the summing-node gates leak most. Their outer PMOS is turned off by a gate at vdd, only 0.145 V above a summing node at 0.665 V, and its well on the middle node lies below its source, which forward-biases its body. The leakage grows two to three times for every 50 mV of summing-node common mode near the top of the sweep, and at the usual reset levels (summing nodes at 0.54 to 0.59 V) it is 0.3 to 0.9 nA. It lifts vcm from 0.405 V to 0.556 V at the top of the sweep. With the previous generator, whose output impedance was far higher, the middle node floated up to 0.632 V there, closer to the summing nodes, and leaked less (the bench of commit 57d1206 with vcm added to its sweep print, same crossing). Most of this current is common mode, which Rin supplies from col and vref. The differential part is what reaches the code, and it scales with the few millivolts between the summing nodes in operation. This crossing is open. Holding the summing-side middle node above vdd/2, or turning the outer PMOS off from a gate above vdd, which would need vddd in the cell, would remove most of it. Neither is done.

## Design failures met

The first switches (10 um, PMOS wells at vdd) had an R_on of 127 kOhm per gate at 0.45 V and ss_cold, and with the wells on the middle node the series path still reached 177 kOhm at 0.39 V. Widening every switch device to 30 um brought the worst case to 56 kOhm.

The first vcm generator used equal inner devices (w=0.5u, l=0.5u). With two starving sources in series and both in saturation, the node settles where their output resistances balance, and vcm fell to 0.23 V at ff_hot. Short inner devices with a wider PMOS moved it to 0.37 to 0.50 V over the corners.

The resized generator still set its level by the balance of two small starved currents, one of which had to leave saturation. In the channel's start-up bench vcm fell to 0.19 V (tt) and 0.08 V (ff_hot) during the ramp, before its sources were biased, and then crept back for tens of microseconds after the bias started. It was still moving by 10 mV (tt) and 27 mV (ff_hot) over the last 8 us of the 44 us run (see the channel note), and in a hand run of the same deck lengthened to 100 us at tt (tools/sim, commit 57d1206) it held within 20 mV of its final 0.526 V only from 36 us and within 5 mV from 56 us. The generator was replaced by the PMOS diode stack, whose level is set by symmetry and needs no bias.

The first hand drawing of the cell left the middle nodes of both T-switches without a label, so the wire loads Cmids and Cmido sat on nets of their own. Netgen's comparison with the earlier netlist reported the mismatch before the old netlist was removed, and the labels mids and mido were added.
