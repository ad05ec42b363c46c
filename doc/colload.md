# colload

The column load is ten sg13_lv_nmos devices (w = 1 um, l = 12 um) in parallel from col to vss, with their gates on ncol. ncol is the gate of the bias cell's NMOS reference unit (w = 0.5 um, l = 40 um) carrying I_b/5, so each load device carries five reference currents and the column current is 10 I_b, 0.5 uA at tt. It follows rhigh like every other bias current. The cell is drawn in xschem/colload.sch, the source of its netlist.

A width or length ratio of these long, narrow devices does not scale current exactly. A 5x-wide copy gave 52.7 nA at tt and 42.7 nA at ff_hot for a 50 nA target, and l = 8 um gave 35 nA. w = 1 um, l = 12 um carries 50.7, 49.2 and 51.7 nA per device at tt, ss (0 C) and ff (70 C) against a 10 nA, l = 40 um reference, so it was chosen by that fit. The column current only sets the reset level and the follower's bias, so 3% is ample.

At 50 nA each device runs at gm/Id near 20, so it saturates at about 0.15 V. At ss_cold the current at a column voltage of 0.22 V is 83% of that at 0.70 V, and the slope of the current is the same between 0.14 V and 0.22 V as above 0.22 V, which shows the device is saturated there and that the change is channel-length modulation (an output resistance near 8 MOhm). That only lowers the follower gain a little, and the codes are referred to the column voltage.

## Ports

| Port | Function |
|---|---|
| col | column line |
| ncol | gate voltage from the bias |
| vss | ground |

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| Column current at the reset level (nA) | 506 | 360 | 772 | startup deck with current probes |
| I(0.22 V)/I(0.70 V) | 0.85 | 0.83 | 0.87 | DC sweep of the cell, ncol from the bias run |

## Design failures met

The first cut used w = 0.5 um, l = 8 um against the l = 40 um reference and carried 349 nA at tt instead of 500 nA, because the current of these devices is not inversely proportional to length. The size now comes from a fit at three corners.
