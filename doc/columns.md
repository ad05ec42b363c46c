# columns

The columns bench measures what one column's mismatch does to its full scale and to its offset before CDS. signoff runs it once for each mismatch sample at typical, with SIGNOFF_SEED set, and bench/columns.py runs three short decks of the column's analog blocks in turn, reads what they write and prints the sample's figures. A sample takes 9 to 15 s of CPU (mean 11.3 s over the 30 seeds at tt, on a machine with a load average near 7).

Mismatch comes from the header that signoff writes for a sample. It loads the kit's mismatch sections (`cornerMOSlv.lib mos_tt_mismatch`, `cornerRES.lib res_typ_mismatch`, `cornerCAP.lib cap_typ_mismatch` and the HV and HBT ones) in place of the plain ones, with `.option seed=N` for sample N. In those sections every sg13_lv instance draws its own threshold shift, mobility factor, width and length by agauss when the netlist is expanded, and every rhigh its own sheet resistance, width and length. A run without samples loads the plain sections, so the same bench then prints the nominal figures.

## Decks

| Deck | Blocks | Analysis | Figures |
|---|---|---|---|
| bench/columns_static.sp | bias, rarray, dac | DC at two input levels, d = 1 | DAC unit currents, Rin of each side, Rb, irefn, irefp, amplifier offset |
| bench/columns_ota.sp | bias, rarray, fiota, cmfb | 6 us transient of the OTA as a unity-gain follower | OTA input offset |
| bench/columns_comp.sp | bias, rarray, comp | 12 transients of 1.3 us, one decision each | comparator offset |

bench/columns_front.sp opens every deck: the supplies, the reference through 10 kOhm, the bias and rarray, the inputs (10 kOhm to a common source) and the summing nodes held at 0.45 V. The kit draws mismatch in the order in which instances are expanded, so the bias and rarray draw the same values in all three decks, and the command fails a sample whose decks disagree on the Rb current by more than 1e-5. The same ordering means that a cell which gains or loses instances changes the draws of every cell after it, so seed N of one design and seed N of another are not the same column.

The static deck reads the DAC and the resistors from the sources that hold the summing nodes. With both inputs at 0.45 V the Rin currents vanish, so the source on sump carries the NMOS unit (d = 1 steers it there) and the one on sumn the PMOS unit. Raising both inputs by 150 mV changes only the Rin currents, which gives Rin_p and Rin_n. Rb comes from a probe in rarray's vss, which carries the Rb current alone, and irefn and irefp from probes in the wires to the DAC.

The OTA deck closes fiota as a follower (outp to inn, outn to inp) with cmfb on its outputs, starting from the CM as ota_step does. Its offset is the mean of inp - inn over the whole oscillation periods of q after 2 us, because the pulsed output ripples by about 2 mV at the oscillation frequency and a part period would bias the mean.

The comparator deck drives comp through the integrator-output stand-in of comp_char (5 kOhm and 1 pF a side) and finds its threshold by successive approximation over 12 decisions, from a 64 mV step down to 62.5 uV. Each decision is a fresh transient from the operating point, in which the clock rises at 1 us and d is read 0.3 us later. The threshold is the midpoint between the highest input that gave d = 0 and the lowest that gave d = 1. The command fails a sample whose decisions disagree, end wider than 0.1 mV or never change.

## Figures

| Figure | Meaning |
|---|---|
| fullscale_err_pct | 100 ((I_n + I_p)(Rin_p + Rin_n) / 600 mV - 1) |
| offset_raw_lsb | error of one phase's count, in LSB, from the static offsets (below) |
| dac_in_na, dac_ip_na | NMOS and PMOS unit currents at 0.45 V |
| rinp_rb, rinn_rb | Rin of each side over Rb, 1.2 nominal |
| ib_na, irefn_na, irefp_na | Rb current and the two reference currents |
| vrb_offset_mv | v(rb) - v(vref), the offset of the bias amplifier |
| ota_offset_mv | the OTA's inp - inn in the follower |
| comp_offset_mv | the comparator's inp - inn at its threshold |
| cpu_s | CPU seconds of the three decks |

The raw offset follows from the charge balance of the incremental loop. Each side's average current must vanish in steady state, which puts the column input at d = 1/2 at vref + Vsum + (I_n - I_p)(Rin_p - Rin_n)/2, where Vsum = v(sump) - v(sumn) = -ota_offset because sump drives fiota's inn. The count of a phase also carries the final integrator state, which settles at the comparator threshold. The state (outn - outp) moves by 2 (I_n + I_p) T / Cint = 25 mV a count and, measured from the reset, is offset by Vsum, so the count error is

offset_raw_lsb = -(Vsum + (I_n - I_p)(Rin_p - Rin_n)/2) / 4.6875 mV - (Vsum + comp_offset) / 25 mV.

For example, an OTA offset of +4.6875 mV puts sump 1 LSB below sumn, so the column reads 1 LSB high and the state term adds 0.19 LSB: +1.19 LSB. A comparator offset of +25 mV alone gives -1 LSB. These figures are static estimates for a first look. The channel model will compute the offset after CDS (offset_cds_lsb) and the gain error (gain_err_pct) from the same per-seed figures, and this bench does not print them.

## Matching budget

The kit's mismatch models give these one-sigma spreads for a single device. Width and length spreads are absolute, so they do not shrink with area.

| Device | Threshold | Mobility | Width | Length |
|---|---|---|---|---|
| sg13_lv_nmos | 3.9 mV um / sqrt(WL) | 0.5 % um / sqrt(WL) | 4 nm | 2 nm |
| sg13_lv_pmos | 2.2 mV um / sqrt(WL) | 0.33 % um / sqrt(WL) | 4 nm | 2 nm |
| rhigh | sheet 5 % um / sqrt(WL) | | 10 nm | 10 nm |

A device's current then spreads by s = sqrt((gm/Id sigma_Vt)^2 + (sigma_W/W)^2 + sigma_mu^2), with gm/Id from the operating point. A 0.5 um wide device gets 0.8% from its width alone, whatever its length, which is why the resized mirrors are 1 to 1.4 um wide. A 2 MOhm rhigh unit (0.5 x 617.6 um) spreads by about 0.29%.

The full scale is 4 I_D Rin, and I_D is a chain of copies from VREF/Rb. A copy enters the gain with half its spread, because the span follows the sum of the NMOS and PMOS units, while the pass device's average and the amplifier enter both units alike. The OTA and comparator offsets set the raw offset and leave the gain alone. The table gives the undegenerated resizing, which the results below compare with. In the degenerated cells a copy's current follows the ratio of its rhigh string to Rb (0.29% a 2 MOhm unit) plus about a quarter of its device spread, which is what brought the full scale to 0.60%.

| Source | Devices | sigma of the source | Gain, % FS | Raw offset, LSB |
|---|---|---|---|---|
| Rin_p + Rin_n against Rb | 12 and 5 rhigh units | 0.29% a unit | 0.16 | 0 |
| bias amplifier offset | input 0.5 x 40 um (gm/Id 23), load 0.7 x 28 um | 1.5 mV | 0.30 | 0 |
| average of the 5 pass units | PMOS 1.4 x 28 um at 10 nA, gm/Id 20 | 0.76% a unit | 0.34 | 0 |
| irefn copy | one PMOS unit | 0.76% | 0.38 | 0 |
| irefp feed copy | one PMOS unit | 0.76% | 0.38 | 0 |
| irefp mirror | NMOS 1.4 x 112 um pair at 10 nA, gm/Id 20 | 0.96% | 0.48 | 0 |
| NMOS DAC 5:4 | NMOS 1 x 80 um copies at 2.5 nA, gm/Id 27 | 0.82% | 0.41 | 0 |
| PMOS DAC 5:4 | PMOS 1 x 8 under 1 x 40 um composites at 2.5 nA | 0.59% (bench) | 0.30 | 0 |
| OTA offset | fiota's input pair, 0.13 um long | 11.3 mV (bench) | 0 | 2.87 |
| comparator offset | comp's input pair and latch | 18.2 mV (bench) | 0 | 0.73 |
| unit difference times Rin difference | | 0.3 nA times 20 kOhm | 0 | under 0.001 |
| root sum of squares | | | 1.00 | 2.96 |

The columns bench over seeds 1 to 30 gives 1.16% and 3.06 LSB. With 30 samples a sigma is known to about 13%, and the largest seed (+3.1%) has both units 2.8% high from three copies that drew high together.

## Results (schematic, 30 seeds at tt)

| Figure, sigma | First cut | Resized | Degenerated |
|---|---|---|---|
| fullscale_err_pct | 2.71% | 1.16% | 0.60% |
| irefn against I_b/5 | 3.12% | 1.08% | 0.35% |
| irefp against I_b/5 | 3.94% | 1.33% | 0.43% |
| NMOS DAC ratio, dac_in / irefn | 1.40% | 0.93% | 0.44% |
| PMOS DAC ratio, dac_ip / irefp | 1.02% | 0.59% | 0.21% |
| vrb_offset_mv | 1.99 | 1.34 | 1.29 |
| (rinp_rb + rinn_rb) / 2 | 0.19% | 0.15% | 0.17% |
| offset_raw_lsb (offset_before_cds) | 2.50 | 3.06 | 2.50 |
| ota_offset_mv | 10.1 | 11.3 | 9.1 |
| comp_offset_mv | 28.0 | 18.2 | 23.7 |

The degenerated column comes from `signoff sim signoff/beadle.toml columns --corner tt -j 1` on the netlists of the degenerated bias and dac before they were drawn (their device lines are identical, in the same order, to the drawn schematics'). Its largest seed is +1.07% and its smallest -1.20%. The first two columns come from `signoff sim signoff/beadle.toml columns --corner tt -j 3` with the bench of commit b2ae3e6: the resized cells are those of that commit (unchanged since 1f30204), and the first cut's cells (commit 08e7295) were run in a scratch clone. The ratios are computed per seed from the printed currents. The OTA and comparator are the same cells in both runs, and their figures differ only because the bias now has more instances, so they draw other values (see Decks).

Without mismatch the bench gives a full scale of -0.20%, -0.08% and -0.47% at tt, ss_cold and ff_hot, and a raw offset of -0.06, -0.05 and -0.19 LSB (`--corner tt,ss_cold,ff_hot --samples 0`, commit b2ae3e6).

## What was reached

The target for the resizing was a full-scale sigma near 0.7% and a raw offset near 0.25 LSB. The full scale is now at 0.60% over the 30 seeds, with every copy that sets it degenerated by rhigh (bias note, dac note). With 30 samples a sigma is known to about 13%.

The raw offset is not set by bias or dac at all: the OTA contributes about 2.3 LSB and the comparator about 0.9 LSB, and it stays at 2.5 LSB (3.16 LSB in the CI run of commit 4469539, where the dac's common-mode sinks add instances and so change every later draw, with an OTA offset sigma of 12.3 mV). About 0.25 LSB would need an OTA offset near 1 mV and a comparator offset near 6 mV. CDS removes both to first order, and the model will show what is left after it (offset_cds_lsb).

The degenerated cells were reached in three steps: the first cut (2.71%), larger undegenerated copies (1.16%), where the copies' gate capacitance on pg held the bias loop's start-up near the startup row and the copies could not grow further, and the degenerated copies (0.60%).

## With the common-mode sinks

The dac now sinks a steady current of about 4 nA from each summing node (dac note). The static deck reads the units from the sources that hold the summing nodes, so since then dac_in_na carries the NMOS unit plus one sink and dac_ip_na the PMOS unit less the other (16.63 and 8.39 nA in seed 1 of the CI run of commit 4469539). The full scale takes their sum, in which the two sinks cancel apart from their mismatch, and the 30 seeds of that run gave 0.59%. The deck must read the units alone before the model takes these figures, which is listed as open.

## Design failures met

The first comparator deck stepped the input within one transient, stopping it after each decision with `stop when` and continuing with `resume`. In one seed of 30 the transient ran past a stop, ended, and the next `resume` started a new analysis, so two decisions read the same input and the search ended 0.125 mV wide. The command failed that sample, as it should. Each decision is now a transient of its own from the operating point, which costs the same CPU. On the three seeds compared, the two methods agree within 0.2 mV.

With the degenerated bias, a run without mismatch at ff_hot (`signoff sim signoff/beadle.toml columns --corner tt,ss_cold,ff_hot --samples 0`) stopped at the command's own check: the Rb current of the three decks differed by 1.7e-5 of its value (7.37291e-08 against 7.37279e-08 A) against the allowed 1e-5. Nothing was drawn differently there. The decks load the bias differently (the OTA deck with fiota and cmfb on the starving references), and the degenerated pass device gives the loop less gain, so the load reaches I_b by that much. The check is meant to catch decks that drew different mismatch, which moves I_b by a few tenths of a percent. It was left as it is, and the signed-off columns rows run at tt, where all 30 seeds passed it.
