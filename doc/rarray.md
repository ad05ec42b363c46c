# rarray

The resistor array holds the two input resistors (Rin = 6 Ru = 12 MOhm, vinp to sump and vinn to sumn) and the bias resistor (Rb = 5 Ru = 10 MOhm, rb to vss). Every resistor is a series string of one rhigh unit, w = 0.5 um and l = 617.6 um (2 MOhm), so the full scale, set by the ratio Rin/Rb, does not depend on the sheet resistance or its temperature coefficient. Resistor bodies are tied to vss.

Rin is four times the first cut's 3 MOhm. With I_D at 12.5 nA the span 4 I_D Rin stays 600 mV, while every current that the OTA must carry falls by four; the channel note gives the reason. Rb keeps I_b = VREF/Rb = 50 nA.

We found the unit length from the kit's rhigh model at tt and 27 C. Two lengths (100 um and 338 um) give 3238 Ohm per um plus about 300 Ohm of heads, so 1 MOhm needs 308.7 um and 2 MOhm needs 617.6 um. The first cut's 1 MOhm unit gave 0.99992 MOhm at tt, independent of the applied voltage within 0.01% between 0.1 V and 0.5 V. The 2 MOhm string of six units reads 12.001 MOhm at tt with 0.1 V across it (an operating-point deck of bias, rarray and dac).

## Reset bypass

For the first 13 cycles of the integrator reset, a transmission gate on each side shorts five of the six Rin units (vinp to p5, vinn to n5), so each input resistor is one unit. The summing nodes are tied together by the reset, and their common mode must follow every column step through Rin and the two Cint. With the full 12 MOhm that takes Rin Cint = 48 us, and the column, loaded by the changing current, drifts into the conversion window. With the bypass the time constant is 8 us. Both sides are bypassed, so the common mode that the reset leaves is (vinp + vinn)/2, the same as in conversion. When the bypass opens only the column's load current steps, by 30 to 40 nA, and the follower settles that within a microsecond. The bypass therefore opens two cycles (4 us) before the integrator reset ends, so the step is over before the conversion window starts. The gates are long (l = 2 um) so their off leakage at ff_hot stays far below the 8 nA of signal current, and their gates come from drivers in intcap (bypon high and bypb low while byp is high).

## Ports

| Port | Connects |
|---|---|
| vinp | column line |
| sump | positive summing node |
| vinn | bench reference (VREF) |
| sumn | negative summing node |
| rb | drain of the bias pass device |
| bypon, bypb | bypass drive from intcap, vdd level, bypon high while the bypass is on |
| vdd | well of the bypass PMOS |
| vss | ground and resistor bodies |

## Placement order

The schematic (xschem/rarray.sch, the source of the netlist) lists the 19 units in their row order, one dummy at each end, so the netlist does too:

`D B P N P B N P N B N P N B P N P B D`

With positions 0 to 18, the Rin units of the positive side (P) sit at 2, 4, 7, 11, 14 and 16, those of the negative side (N) at 3, 6, 8, 10, 12 and 15, and the five Rb units (B) at 1, 5, 9, 13 and 17. All three groups have their centroid at position 9, so a linear gradient along the row cancels in both Rin/Rb and the Rin pair.

## Measured figures

| Figure | Value | Run (schematic) |
|---|---|---|
| Rin (six 2 MOhm units), tt | 12.001 MOhm | operating-point deck of bias, rarray and dac |
| Ru (first cut's 1 MOhm unit), tt, 27 C | 0.99992 MOhm | single-unit deck at 0.5 V |
| Ru, ss_cold (res_wcs, 0 C) | 1.329 MOhm | single-unit deck |
| Ru, ff_hot (res_bcs, 70 C) | 0.679 MOhm | single-unit deck |
| Ru, ss at 0 C with low R | 0.798 MOhm | single-unit deck |
| Ru, ff at 70 C with high R | 1.131 MOhm | single-unit deck |
| Thermal noise of two 1 MOhm units in parallel | 91.04 nV/rtHz (4kTR gives 91.02) | .noise of a unit pair, tt |
| I_b against VREF/Rb, Rb measured in the same run (first cut, Rb of ten 1 MOhm units) | 0.9991 tt, 0.9992 ss_cold, 0.9987 ff_hot | startup, schematic |

The corner rows of Ru are the first cut's 1 MOhm unit; the 2 MOhm unit is the same strip twice as long, so its corner ratios are the same.

rhigh is a poly resistor in an OSDI model, so we checked that it makes noise in .noise. It does, and the value matches 4kTR to 0.02%.
