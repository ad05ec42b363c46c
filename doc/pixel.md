# pixel

The pixel is a source follower (Msf, sg13_lv_nmos, w = 1 um, l = 16 um, drain at vpix, gate fd) and a row select (Mrs, w = 10 um, l = 1 um) between the follower's source and the column, with its gate rs at vddd. The photodiode and floating diffusion are a bench model, a capacitor on fd reset to vpix (1.2 V) and stepped down by the transfer. The cell is drawn in xschem/pixel.sch, the source of its netlist.

## Sizing

The reset level must stay inside 0.615 V to 0.785 V at every corner and crossing, so that a full 400 mV swing stays inside the span. The column current follows rhigh (0.36 uA at ss_cold, 0.77 uA at ff_hot), and the crossings with the passives run the other way (ss at 0 C with low R gives about 0.63 uA, ff at 70 C with high R about 0.44 uA). We swept the follower's W/L with an ideal sink of 0.5 uA scaled by the rhigh value of each case. A narrow, long device (W/L = 1/16) puts V_GS at 0.49 V at tt, close to the zero-temperature-coefficient point, where the fall of the threshold with temperature cancels the fall of mobility. Its reset level then moves only 15 mV between ss_cold and ff_hot. Wider devices sit in weaker inversion and move by up to 220 mV over the same cases.

The row select carries the column current with its gate at vddd, 1.08 V at the slow corners, and its source at about 0.7 V. It then has only 0.38 V of V_GS with body effect, so it is made wide. With w = 10 um it drops under 5 mV. Narrower devices (w = 4 um) act as a second follower at ss_cold and clip the reset level near 0.70 V.

The follower's gate area (16 um2) is large for a pixel and adds to the floating-diffusion capacitance. Here the area buys the zero-temperature-coefficient point and low 1/f noise.

## Ports

| Port | Function |
|---|---|
| fd | floating diffusion, the follower's gate |
| col | column line |
| rs | row select gate, vddd level |
| vpix | pixel supply, 1.2 V |
| vss | ground and bodies |

## Measured figures (schematic, pixel_dc)

The pixel_dc bench runs the pixel with the colload, bias, rarray and DAC cells, the column line loaded by 2 pF and by the two Rin strings to a joined summing node. fd is held at 1.2 V and then swept slowly to 0.7 V. sf_gain is the column change over fd from 1.15 V to 0.80 V.

| Case | vreset_v | sf_gain | Column at fd = 0.8 V |
|---|---|---|---|
| tt | 0.700 | 0.833 | 0.369 |
| ss_cold | 0.697 | 0.837 | 0.364 |
| ff_hot | 0.682 | 0.818 | 0.354 |

The gain is below 1 because of body effect, and it is taken out by referring the codes to the column voltage.

## Crossings

pixel_dc was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. No sign-off row holds pixel_dc, so the reset level is judged against the window given under Sizing.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| vreset_v | 0.615 to 0.785 V | 0.649 | 0.746 | 0.702 |
| sf_gain | | 0.846 | 0.850 | 0.850 |
| Column at fd = 0.8 V, V | | 0.312 | 0.411 | 0.365 |

The reset level stays inside the window at every crossing. The smallest margins are 34 mV at ss with low R, where the column load sinks the most current, and 39 mV at ff with high R. `tools/sim bench/pixel_dc.sp tt` at the same commit gives 0.702 V and a gain of 0.852, so the gains of the table under Measured figures (0.818 to 0.837) come from an earlier state of the bench or cells and were not rerun at the three corners.

## Noise estimate

The noise bench is an estimate from .noise at the operating point, because ngspice has no periodic noise analysis and its devices are silent in transient. It holds the pixel at its reset level with the column load and bias, both Rin strings and the DAC units (d static) into summing nodes held at a virtual ground of 0.6 V, and reads the differential summing-node current. The density is referred to fd by .noise and to the column by the follower's small-signal gain, then integrated from 10 Hz to the converter's noise bandwidth 1/(2 N T) = 1953 Hz (N = 128, T = 2 us). The two CDS phases add their variances. The 10 Hz lower limit ignores the high-pass action of CDS, so the 1/f part is overstated.

| Corner | noise_lsb (estimate) | Column-referred rms |
|---|---|---|
| tt | 0.069 | 324 uV |
| ss_cold | 0.075 | 351 uV |
| ff_hot | 0.063 | 295 uV |

The density is 27 uV/rtHz at 10 Hz and falls to a floor of 3.6 uV/rtHz at 2 kHz. The largest share comes from the bias cell, then the DAC units and the Rin strings, with the follower and column load well below them. With d held static the bias noise reaches the summing nodes through both DAC units at once, which is the worst case. In operation it is weighted by the mean of the bit stream, like a gain error. The sparse solver is used because KLU gives wrong .noise results.
