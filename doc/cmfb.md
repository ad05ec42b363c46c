# cmfb: common-mode sensing

cmfb holds the integrator output CM near 0.45 V. Two starved inverters, one on outp and one on outn, drive the common node cmc. A third inverter of the same size, with its input tied to its output, loads cmc. Near the trip point cmc therefore moves by about −2 times the CM error, and the load keeps the cmc pole above a few MHz. cmc drives the NMOS stack in fiota, whose current is mirrored into both CL nodes against fixed sinks. The loop has one slow pole, CL at the output-stage nodes, so it behaves as a first-order loop.

The sense devices are long (PMOS 0.3 x 2 um, NMOS 0.15 x 10 um), so at tt they carry about 15 nA at a 0.45 V input, below the 30 nA starve ceiling. The outputs see only their gate capacitance, about 10 fF a side. At ff_hot the natural currents exceed the ceiling, the three inverters run fully starved, and the gain falls.

## Ports

| Port | Direction | Description |
|---|---|---|
| outp, outn | in | integrator outputs, gate load only |
| cmc | out | CM control voltage, falls as the output CM rises |
| nstarve, pstarve | in | starve bias, 20 nA reference devices |
| vdd, vss | supply | 0.9 V analog supply |

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| overshoot_pct | 1.0 | 6.0 | no response | cm_step |
| cm_step_mv (20 mV applied) | 19.7 | 71.8 | −3.0 | cm_step |
| cm_out_v | 0.434 | 0.370 | 0.566 | cm_step |
| icmfb_na | 80.6 | 48.4 | 79.2 | fiota_char |

The figures come from the schematic in runs cm_step_tt, cm_step_ss_cold, cm_step_ff_hot, fiota_char_tt, fiota_char_ss_cold and fiota_char_ff_hot. cm_step applies a 20 mV step with 20 ns edges in series with both sense inputs, which the loop answers by moving the output CM 20 mV down. It filters the measured CM with a 0.5 us RC to remove the ripple of the pulsed output stage at the oscillation frequency. When the CM moves less than 5 mV the bench prints 1000.

## Open issues

The loop works at tt only. At ss_cold the CM sits at 0.37 V on a steep part of the sense curve, next to a flat one, and the 20 mV disturbance moved it by 72 mV. At ff_hot the sense inverters run fully starved from 0.3 to 0.6 V, cmc hardly moves, and the CM stays near 0.57 V whatever the disturbance.

Starving at 20 to 40 nA and a trip point near 0.45 V conflict at the corners. The natural current of a sense device at 0.45 V spreads over about three decades from ss_cold to ff_hot. A device that is below the ceiling at ff_hot, and so keeps its gain, carries picoamps at ss_cold. A CM reference that does not rest on an inverter trip point (for example a divider of two long rhigh resistors compared in a starved differential pair) would remove the conflict.

## Design failures met

A first version used sense input devices that were far stronger than the starve ceiling. All three inverters then ran starved over 0.4 to 0.5 V, the sense current stopped depending on the CM, and cmc moved only 0.1 V over that range. The sense devices were made long enough that their natural current sits below the ceiling at tt.

A current-mode version, with the sense inverters feeding a diode that fiota mirrors, did not work. The sense NMOS devices sat in triode at the low diode voltage and took the sense current themselves, so the diode current hardly changed with the CM.
