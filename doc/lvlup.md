# lvlup

## Design

The level shifter moves the decision d from vdd (0.81 to 0.99 V) to vddd (1.08 to 1.32 V) for the logic. An inverter at vdd makes the complement of a, and a and its complement drive two NMOS pull-downs under a cross-coupled PMOS pair at vddd. The output inverter at vddd takes the node pulled down by a, so y follows a. The PMOS pair is long and narrow (w=0.15u, l=0.5u) so that the NMOS pull-downs (w=0.5u), with only 0.81 V on their gates at ss_cold, win the fight quickly. Every node rests at a rail, so no static current flows apart from leakage. The cell is drawn in xschem/lvlup.sch, the source of its netlist.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| a | in | vdd | decision from the comparator's sampler |
| y | out | vddd | same logic value at vddd |
| vdd, vddd, vss | supply | | |

## Measured figures

Figures are from the schematic with estimated wire loads, testbench lvlup_char, hand runs with tools/sim at each corner. The input toggles at every edge of the 500 kHz clock (one transition every 2 us, the most a decision can do) through an inverter like the sampler's output stage, and y drives a logic-input stand-in and 2 fF. The current is the sum of the vdd and vddd currents of the cell.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tlvl_ns (a at vdd/2 to y at vddd/2, worst edge) | 0.63 | 1.06 | 0.45 |
| ilvl_na (average, vdd plus vddd) | 5.6 | 5.2 | 8.6 |
| plvl_nw | 6.6 | 5.4 | 11.0 |

The budget of 20 nW at tt is met with the worst-case activity.

## Crossings

lvlup_char was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. No sign-off row holds it.

| Figure | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|
| tlvl_ns | 1.06 | 0.64 | 0.81 |
| ilvl_na | 5.15 | 6.91 | 5.01 |
| plvl_nw | 5.42 | 7.19 | 5.26 |

The shifter switches at every crossing within about a nanosecond, and vddd is 1.08 V at all three.

