# bias

The bias cell turns the bench reference into currents. A five-transistor amplifier (NMOS input pair Min1/Min2, PMOS mirror load, NMOS tail) drives the gate pg of a PMOS pass device, which forces vref across Rb in rarray. The current is then I_b = VREF/Rb = 50 nA at tt, and every current that the cell hands out is a copy of it, so the DAC full scale is the resistor ratio Rin/Rb. rb drives the input pair on the diode side, so a rising rb raises pg and cuts the pass current. A 0.3 pF cap_cmim from pg to rb compensates the loop.

Every PMOS on pg is degenerated: it is W/L 1 with an rhigh resistor in its source that drops 0.1 V (VREF Ru/Rb, the same at every corner because Ru and Rb are the same material). The current of a copy then follows the ratio of its resistor to Rb more than its device, and the degeneration divides the device mismatch by about four. The pass device is five units (w = 5 um, l = 5 um, gm/Id about 31) on Ru/5, made of two parallel strings of two Ru units. irefn and the feed of the irefp mirror (Mfp) are each four such devices, two in series and two in parallel, on Ru (five units in series) for 10 nA. The ncol and nstarve feeds do not set the full scale, so three small W/L 1 devices (w = l = 2 um) share one 3.33 MOhm strip for their 30 nA.

The NMOS side has two references. ncol is the gate of a w = 0.5 um, l = 40 um diode fed by Mfc, under a replica cascode diode (ncb), exactly as the column load was fitted to it. The amplifier tail and the pstarve sinks are copies on ncol. irefp has a mirror of its own, degenerated like the PMOS copies: Mfp feeds a w = 1.4 um, l = 80 um diode (nref) on Ru, under a wide replica cascode (nrb, w = 2 um, l = 4 um), and the irefp sink is the same device on its own Ru under a cascode biased from nrb. The low Vgs of the wide cascode keeps nrb, the drain of the feed copy, at 0.57 V at ss_cold.

The amplifier runs at 10 nA a side from a tail of two NMOS unit copies (20 nA), whose slew rate sets how fast pg recovers after start-up. Its load is W/L 0.05 (w = 1.4 um, l = 28 um), so its Vsg matches the degenerated pass units and da sits at pg. A 0.3 pF cap_cmim holds the tail still, so that a fast vref edge does not couple through the pair into rb. The degenerated pass device has a gm near 0.4 uS, so a Miller capacitor alone would put a right-half-plane zero near 100 kHz. Cc (0.38 pF) therefore has a nulling resistor of three Ru units (6 MOhm) in series, which moves the zero into the left half plane and, being rhigh, follows 1/gm over the corners.

| Output | Made by | Current at tt |
|---|---|---|
| irefn | four degenerated PMOS devices on Ru, sourced into the DAC's NMOS reference | 10 nA |
| irefp | cascoded copy of nref, both on Ru, sunk from the DAC's PMOS reference on vddh | 10 nA |
| nstarve | diode sg13_lv_nmos w = 0.5 um, l = 5 um, fed by two small PMOS copies | 20 nA |
| pstarve | diode sg13_lv_pmos w = 0.5 um, l = 2 um, fed by two cascoded NMOS copies of ncol | 20 nA |
| ncol | gate of the NMOS reference (w = 0.5 um, l = 40 um, 10 nA) | reference for the column load |

## Start-up

The loop has a zero-current state (no current in Rb, no tail current). While node x is low, the PMOS Msu feeds about 0.5 uA into the ncol reference. That turns on the tail, and with rb below vref the amplifier pulls pg down and the pass device conducts. x is charged only when both the pass and ncol carry current: a small copy on pg (Msense) in series with Msensen, whose gate is a sense of ncol (Mnsense, 5 nA, half an NMOS unit, into the small PMOS diode Mnsload). A fast supply edge that drags pg down before ncol is up therefore cannot end the start-up early. Once started, x sits at vdd and Msu is off, so no current flows in the start-up path apart from the 5 nA sense. A 54 fF cap_cmim (6 um by 6 um) holds x low through the supply ramp.

The start-up is armed by the supply ramp. If the loop were knocked into the zero-current state later without a ramp, x would stay high and the circuit would not restart it.

The degenerated copies are W/L 1 and their gates load pg far less than the 1.4 x 28 um units of the previous cell (1.7 pF), which had set the start-up time (36.6 us at tt). The bias now settles in about 20 us (see the figures below).

## Headroom at ss_cold

At 0.81 V and 0 C the amplifier's input devices must leave Min2 saturated below pg, which is why they are long and narrow (w = 0.5 um, l = 40 um): the common source node sits low. The pass units drop 0.1 V across their resistor on top of their Vsg, so the amplifier has that much less room than with the undegenerated units. The startup run at ss_cold still settles to I_b within 0.005% of VREF/Rb (ib_ratio in the table below), which an amplifier pushed out of saturation would not do.

## Schematic

The cell is drawn in xschem/bias.sch, the source of its netlist: the amplifier on the left with vref coming in, the pass device and Cc onto rb, the unit copies on pg, the two NMOS references with their cascode replicas and sinks, the starving references and the start-up on the right, vdd at the top and vss at the bottom. The pass units, the tail, the nstarve feeds and the pstarve sinks are instance arrays, one device a copy, and each degeneration string is a vertical chain of Ru units. The gates of the copies on pg reach it by label.

Before design/bias.spice was removed, and again after the degenerated cell was drawn, netgen with the kit's setup file matched the netlist of the drawn schematic against it uniquely and without property errors, and the device lines of the two netlists, names aside, were identical and in the same order (the order matters to a time-step stall, see the dac note).

## Ports

| Port | Direction | Function |
|---|---|---|
| vref | in | bench reference, 0.5 V, drives only a gate |
| rb | out | top of Rb |
| irefn | out | 10 nA sourced from vdd |
| irefp | out | 10 nA sunk to vss |
| ncol | out | column-load gate voltage |
| nstarve | out | NMOS starving bias |
| pstarve | out | PMOS starving bias |
| vdd, vss | supply | |

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| bias_step overshoot_pct | 6.89 | 2.22 | 11.45 | A |
| startup settle_us | 19.8 | 22.7 | 18.4 | A |
| startup ib_na | 50.02 | 37.61 | 73.73 | A |
| startup ib_ratio | 1.0003 | 1.0000 | 1.0010 | A |
| irefn, irefp (nA) | 10.01, 10.01 | 7.53, 7.53 | | B |
| amplifier offset v(rb) - v(vref) without mismatch (mV) | 0.13 | -0.06 | | B |

Runs, all on the schematic:
- A: `signoff sim signoff/beadle.toml startup bias_step --corner tt,ss_cold,ff_hot -j 1` on the netlist of the degenerated cell before it was drawn, whose device lines are identical, in the same order, to those of the drawn schematic;
- B: `signoff sim signoff/beadle.toml columns --corner tt,ss_cold,ff_hot --samples 0` on the drawn schematic. At ff_hot this run failed its own consistency check (see the columns note), so it gave no figures there.

The previous cell (undegenerated 1.4 x 28 um units on pg) gave a bias_step overshoot of 19.7, 19.2 and 17.6% and a start-up of 36.6, 42.6 and 28.7 us at tt, ss_cold and ff_hot. I_b follows rhigh (0.75 times typical at ss_cold, 1.47 times at ff_hot), and so does every output. The bias_step bench steps vref by 10 mV through its 10 kOhm source with a 100 ns edge and reads the overshoot of the pass current against its settled step.

With mismatch, the columns bench (30 seeds at tt) gives a sigma of 0.35% for irefn against I_b/5 and 0.43% for irefp, against 1.08% and 1.33% with the previous cell (columns note).

## Crossings

The startup bench was run at the three crossings of the specification's ranges by `make crossings` on the schematic of commit 25aa283 (the degenerated cell), outside CI. Its row is the specification's bias start-up limit.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| settle_us | at most 50 us | 22.5 | 22.2 | 22.1 |
| ib_na | | 62.68 | 44.23 | 50.01 |
| ib_ratio | within 10% of 1 | 1.0002 | 1.0007 | 1.0003 |

I_b follows rhigh the other way from the corners here: low R at ss and 0 C gives 1.25 times the typical current, and high R at ff and 70 C gives 0.88 times. The undegenerated cell started in 38.5 to 39.2 us at the crossings (`make crossings` at commit e33bce7). The bias_step bench was not run at the crossings.

## Design failures met

The irefp sink without a cascode ran 11% high, because the l = 40 um NMOS has an Early voltage near 4 V at 10 nA. A replica cascode diode now sets the sink's drain.

The first resizing put w = 2 um, l = 40 um units on pg together with a larger amplifier (input pair 1 x 80 um, load 1 x 40 um). With Cc at 0.2 pF the bias_step overshoot rose to 46% and the start-up took 113 us at tt. Hand runs of the two bias benches with variants of the cell showed three causes. The larger input pair adds capacitance on rb and alone raised the overshoot of the first cut's loop from 12% to 90%. The larger load lowers the mirror pole at da. The units' gates on pg make pg follow vdd during the ramp, as described under start-up, and with the Miller capacitor this drags rb down after the ramp. A larger Cc calmed the loop but slowed the start-up further, since rb then climbs at I_tail/Cc. A series resistor with Cc, a clamp of pg during the ramp and a device from pg to rb that conducts while rb is low were tried and dropped: the resistor raised the overshoot above 100%, and the other two left the start-up at 42 to 101 us at tt or 58 to 64 us at ss_cold. With the first cut's amplifier and Cc near 0.1 to 0.2 pF, units of 1.4 x 28 um settled in 35 us at ss_cold, 2 x 40 um in 46 to 48 us and 1.7 x 34 um in 41 to 46 us. The cell keeps 1.4 x 28 um for the margin to the 50 us row.

Making the ncol diode itself the large precision device (w = 2 um, l = 160 um, same W/L as before) lowered ncol by 20 mV at tt through the narrow-width effect, which would change the column current that colload was fitted to. irefp now has its own reference, and ncol keeps its 0.5 x 40 um diode.

With the first cut's load (0.5 x 10 um) against the larger units, da sat 39 mV (tt) to 53 mV (ff_hot) above pg and the amplifier kept a systematic offset of -1.6 to -3.3 mV, a full-scale error of up to -0.66% at ff_hot. A 0.7 x 28 um load, half a unit, brought it to -0.54 mV at tt and -1.21 mV at ff_hot.

The undegenerated copies held the column's full-scale sigma at 1.16% against the 0.7% aimed for, because the units' gate capacitance on pg set the loop's second pole and the start-up, so they could not grow further. Degenerating every copy with rhigh turns the copies' ratio into a resistor ratio and shrinks the devices to W/L 1, which also unloads pg. The lower gm of the degenerated pass device put a right-half-plane zero near 100 kHz with a plain Miller capacitor, hence the nulling resistor.
