# flow

## Design

The sequencer and up/down counter (top beadle_seq) go through the stock OpenROAD-flow-scripts flow on the ihp-sg13g2 platform, from the SystemVerilog to a routed and filled GDS. One script, `sh bench/flow.sh` from the repository root, runs the flow, checks the result and prints the three figures that the sign-off rows of the stock flow read. Everything it writes lies under build/flow, which it empties first.

The flow runs synthesis (Yosys with the slang front end, ABC mapped for area), floorplan, placement, clock tree synthesis, global and detailed routing, filler insertion and the final report, and then the kit's minimal KLayout DRC deck on the final GDS. The flow's own `make lvs` is not used. After the flow, the script runs check_antennas on the final database and a timing session of its own at each Liberty corner on the routed netlist with the flow's extracted parasitics.

| Step | Tool | Output read for the figures |
|---|---|---|
| synthesis to finish | ORFS make, 2 threads | detailed router's DRC report and log, final metrics |
| KLayout DRC | sg13g2_minimal deck, 1 thread | DRC report database |
| antenna check | OpenROAD check_antennas | its log |
| routed timing | OpenSTA, one session a corner | its log |

## Floorplan

The core is sized for 30% utilisation with a 20 um margin to the die edge, and placement aims at a density of 0.60. The margin is wider than the platform's 17.5 um because the core ring then sits 1 um from the Metal3 pins on the east and west edges. Fillers are sg13g2_fill_1 and sg13g2_fill_2 only, without the decap cells. The clock tree is built with leaf clusters of 8 sinks and a buffer distance of 100 um, since the cells' fanout limit of 8 holds on the clock too.

## Constraints

The clock clk has a period of 2000 ns (the 500 kHz sequencer clock), with 0.2 ns of setup and 0.05 ns of hold uncertainty. Every input is driven by an sg13g2_buf_4 and every output drives 10 fF. The input and output delays are 20% of the period (400 ns) at most and zero at least. The zero minimum keeps a hold check on every port, although the decision reaches the sequencer about 50 ns after the edge.

On-chip variation is a derate of 0.95 on early and 1.05 on late delays, on cells and nets, clock and data alike. A setup check thus sees late data against an early capture clock, and a hold check early data against a late capture clock. The SDC carries the derate for the flow's own repair, and the timing session sets it again after reading the SDC.

The flow repairs at both Liberty corners (CORNERS = slow fast) with a hold margin of 0.1 ns, because the stock flow repairs at the typical corner alone and the figures are judged at the other two. A trial with the stock typical repair also met timing here (worst hold slack 0.1222 ns at the fast corner), so the two corners are a safeguard rather than a fix for this design.

## Corners

| Corner | Liberty | Supply | Temperature |
|---|---|---|---|
| slow | sg13g2_stdcell_slow_1p08V_125C | 1.08 V | 125 C |
| fast | sg13g2_stdcell_fast_1p32V_m40C | 1.32 V | -40 C |

Each corner is timed in a session of its own, with propagated clocks and the parasitics of 6_final.spef. The figures are the worst setup and worst hold slack over the two corners.

## Figures

| Figure | Definition |
|---|---|
| flow.violations | detailed-route DRC markers + KLayout DRC markers + nets that break the antenna rule + max slew, capacitance and fanout violators (the flow's final report and each corner) |
| flow.setup_slack_ns | worst setup or recovery slack over both corners, derated |
| flow.hold_slack_ns | worst hold or removal slack over both corners, derated |

Note that the KLayout markers of the global density rules and of the 800 um window coverage rules (AFil.g/g1, AFil.g2/g3, GFil.g, M1.j/k to M5.j/k, M1Fil.h/k to M5Fil.h/k, TM1.c/d, TM2.c/d) are not counted. They are judged on the whole chip after its fill, and a block of 141 um square breaks them whatever is drawn in it. The sign-off tool likewise runs the kit's density rules on a block only when asked. The script prints their count on its error output.

The figures are refused (non-zero exit, no figure printed) when any input is missing or does not parse, when the detailed router's last count disagrees with its DRC report, when a timing log loaded another library, when check_setup reports anything, when a driven net has no parasitics, when the derate read back from write_sdc is not exactly 0.95 early and 1.05 late, or when the derate does not lower both worst slacks against a run without it.

Figures from the routed layout of the sequencer, run `sh bench/flow.sh`, and the same again through `signoff sim signoff/beadle.toml flow`, where all three rows were met:

| Figure | Value | Corner |
|---|---|---|
| flow.violations | 0 | both |
| flow.setup_slack_ns | 1598.1659 | slow_1p08V_125C |
| flow.hold_slack_ns | 0.1256 | fast_1p32V_m40C |

Without the derate, the same layout has a worst setup slack of 1598.2695 ns at the slow corner and a worst hold slack of 0.1339 ns at the fast corner. The worst setup path runs from the decision input to the counter register count[3] at the slow corner, and the worst hold path from cycle[0] back to its own input at the fast corner.

| Result | Value |
|---|---|
| die | 141.1 um x 141.1 um (19918 um2) |
| core area | 9907 um2 |
| standard cells | 244 (3402 um2), of which 33 registers |
| utilisation | 34.3% |
| run time of `sh bench/flow.sh` | 2.5 minutes on 2 threads |

The KLayout deck left 15 density markers, one for each rule listed above, and no other.

## Design failures met

The first cut of the script, constraints and figures ran end to end on its first run, with the figures above.

The first run of the tests under pytest stopped before any test because pytest was not installed for the Python on the path. It was installed from PyPI. The project's own test command runs the same tests under unittest and does not need it.

KLayout created its own folder in HOME during the DRC step, outside build/flow. The script now sets KLAYOUT_HOME to a folder under build/flow.

A trial at the platform's 17.5 um core margin routed clean only after 28 detailed-route iterations and 5.8 minutes of routing, against 3 iterations at 20 um. Two violations stayed from the fourth iteration on. The ring of TopMetal1 and TopMetal2 reaches 16.5 um out from the core, so at 17.5 um its via stacks end 1 um from the pins. The margin was set to 20 um.
