# rarray

The resistor array holds the two input resistors (Rin = 3 Ru, vinp to sump and vinn to sumn) and the bias resistor (Rb = 10 Ru, rb to vss). Every resistor is a series string of one rhigh unit, w = 0.5 um and l = 308.7 um, so the full scale, set by the ratio Rin/Rb, does not depend on the sheet resistance or its temperature coefficient. Resistor bodies are tied to vss.

We found the unit length from the kit's rhigh model at tt and 27 C. Two lengths (100 um and 338 um) give 3238 Ohm per um plus about 300 Ohm of heads, so 1 MOhm needs 308.7 um. The model then gives 0.99992 MOhm at tt, independent of the applied voltage within 0.01% between 0.1 V and 0.5 V.

## Ports

| Port | Connects |
|---|---|
| vinp | column line |
| sump | positive summing node |
| vinn | bench reference (VREF) |
| sumn | negative summing node |
| rb | drain of the bias pass device |
| vss | ground and resistor bodies |

## Placement order

The netlist lists the 19 units in their row order, one dummy at each end and one in the middle:

`D B B B N P B B P D N B B N P B B B D`

With positions 0 to 18, the Rin units of the positive side (P) sit at 5, 8 and 14, those of the negative side (N) at 4, 10 and 13, and the ten Rb units (B) at 1, 2, 3, 6, 7, 11, 12, 15, 16 and 17. All three groups have their centroid at position 9, so a linear gradient along the row cancels in both Rin/Rb and the Rin pair. The three-unit strings cannot be mirror-symmetric on their own, so a second row (or a 2-D arrangement) drawn later should repeat this order reversed.

## Measured figures

| Figure | Value | Run (schematic) |
|---|---|---|
| Ru, tt, 27 C | 0.99992 MOhm | single-unit deck at 0.5 V |
| Ru, ss_cold (res_wcs, 0 C) | 1.329 MOhm | single-unit deck |
| Ru, ff_hot (res_bcs, 70 C) | 0.679 MOhm | single-unit deck |
| Ru, ss at 0 C with low R | 0.798 MOhm | single-unit deck |
| Ru, ff at 70 C with high R | 1.131 MOhm | single-unit deck |
| Thermal noise of two units in parallel | 91.04 nV/rtHz (4kTR gives 91.02) | .noise of a unit pair, tt |
| I_b against VREF/Rb, Rb measured in the same run | 0.9991 tt, 0.9992 ss_cold, 0.9987 ff_hot | startup, schematic |

rhigh is a poly resistor in an OSDI model, so we checked that it makes noise in .noise. It does, and the value matches 4kTR to 0.02%.
