# bias

The bias cell turns the bench reference into currents. A five-transistor amplifier (NMOS input pair Min1/Min2, PMOS mirror load, NMOS tail) drives the gate pg of a PMOS pass device, which forces vref across Rb in rarray. The current is then I_b = VREF/Rb = 50 nA at tt, and every current that the cell hands out is a copy of it, so the DAC full scale is the resistor ratio Rin/Rb. rb drives the input pair on the diode side, so a rising rb raises pg and cuts the pass current. A 0.3 pF cap_cmim from pg to rb compensates the loop.

The pass device is five PMOS units (w = 1.4 um, l = 28 um, 10 nA each, gm/Id about 20), and the outputs that set the DAC full scale are copies of the same unit on pg: irefn, the feed of the irefp mirror (Mfp) and the feed of the ncol reference (Mfc). Because the full scale follows irefn and irefp, each unit's mismatch goes straight into the column gain (see the columns note for the budget). The nstarve feeds and the start-up sense device are small (w = 0.5 um, l = 12 um), sized to carry about one unit current at the units' pg.

The NMOS side has two references. ncol is the gate of a w = 0.5 um, l = 40 um diode fed by Mfc, under a replica cascode diode (ncb), exactly as the column load was fitted to it. The amplifier tail and the pstarve sinks are copies on ncol. irefp has a mirror of its own: Mfp feeds a w = 1.4 um, l = 112 um diode (nref) under its own replica cascode (nrb), and the irefp sink is the same device under a cascode biased from nrb, so the sink sees the diode's drain voltage. Both NMOS references run at 10 nA with gm/Id near 20.

The amplifier load is half the width of a pass unit at half its current (w = 0.7 um, l = 28 um at 5 nA), so da sits within 7 mV of pg at every corner and the drains of Min1 and Min2 see the same voltage.

| Output | Made by | Current at tt |
|---|---|---|
| irefn | one PMOS unit, sourced into the DAC's NMOS reference | 10 nA |
| irefp | cascoded copy of nref, sunk from the DAC's PMOS reference on vddh | 10 nA |
| nstarve | diode sg13_lv_nmos w = 0.5 um, l = 5 um, fed by two small PMOS copies | 20 nA |
| pstarve | diode sg13_lv_pmos w = 0.5 um, l = 2 um, fed by two cascoded NMOS copies of ncol | 20 nA |
| ncol | gate of the NMOS reference (w = 0.5 um, l = 40 um, 10 nA) | reference for the column load |

## Start-up

The loop has a zero-current state (no current in Rb, no tail current). While node x is low, the PMOS Msu feeds current into the ncol reference. That turns on the tail, and with rb below vref the amplifier pulls pg down and the pass device conducts. A small PMOS copy (Msense) then charges x to vdd, which turns Msu off. Once started, x sits at vdd with Msense in triode and no current flows in the start-up path. A 54 fF cap_cmim (6 um by 6 um) holds x low through the supply ramp.

The start-up is armed by the supply ramp. If the loop were knocked into the zero-current state later without a ramp, x would stay high and the circuit would not restart it.

The gates of the eight PMOS units load pg with about 1.7 pF, and this sets the start-up time. During the ramp pg is pulled up with vdd through that capacitance, so after the ramp the amplifier has to bring pg down by about 0.3 V, and Cc drags rb down with it. rb then climbs back at the amplifier's tail current over Cc. That is why the settling time is 36.6 us at tt against 17.9 us with the first cut's 0.5 x 10 um units, and why the units cannot be larger (see the failures below).

## Headroom at ss_cold

At 0.81 V and 0 C the tail node sits at 0.24 V and pg at 0.385 V, leaving 0.15 V across Min2. The pass device has 0.31 V across it at 0.425 V of Vsg. The input devices are long (l = 40 um) on purpose, which lowers the common source node far enough for Min2 to stay saturated. A pass unit with a smaller W/L would raise Vsg and take this margin away, so the units keep the first cut's W/L of 0.05 and grow in area only.

## Schematic

The cell is drawn in xschem/bias.sch, the source of its netlist: the amplifier on the left with vref coming in, the pass device and Cc onto rb, the unit copies on pg, the two NMOS references with their cascode replicas and sinks, the starving references and the start-up on the right, vdd at the top and vss at the bottom. The pass units, the nstarve feeds and the pstarve sinks are instance arrays, one device a copy. The gates of the copies on pg reach it by label.

Before design/bias.spice was removed, netgen with the kit's setup file matched the netlist of the drawn schematic against it uniquely and without property errors, and the device lines of the two netlists, names aside, were identical and in the same order (the order matters to a time-step stall, see the dac note).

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
| bias_step overshoot_pct | 19.7 | 19.2 | 17.6 | A |
| startup settle_us | 36.6 | 42.6 | 28.7 | A |
| startup ib_na | 49.94 | 37.59 | 73.48 | A |
| startup ib_ratio | 0.9989 | 0.9995 | 0.9976 | A |
| irefn, irefp (nA) | 10.01, 9.98 | 7.53, 7.51 | 14.73, 14.61 | B |
| supply current from vdd (nA) | 129.2 | 96.0 | 192.7 | B |
| amplifier offset v(rb) - v(vref) without mismatch (mV) | -0.54 | -0.28 | -1.21 | C |

Runs, all on the schematic of commit 1f30204 (cells unchanged since):
- A: `signoff sim signoff/beadle.toml startup --corner CORNER` and the same for bias_step, one corner a run;
- B: a hand copy of the startup deck with zero-volt probes in the bias supply and in the irefn and irefp wires, averages over 140 to 150 us;
- C: `signoff sim signoff/beadle.toml columns --corner tt,ss_cold,ff_hot --samples 0` (commit b2ae3e6).

At tt the supply current comes to 116 nW at 0.9 V, against 108 nW before the resizing, because the separate irefp mirror needs its own 10 nA feed. Current drawn from vref is gate leakage only. I_b follows rhigh (0.75 times typical at ss_cold, 1.47 times at ff_hot), and so does every output. The bias_step bench steps vref by 10 mV through its 10 kOhm source with a 100 ns edge and reads the overshoot of the pass current against its settled step.

The small nstarve feeds carry a unit current only approximately. Against the first cut, where they were pass units, the nstarve diode sits 1.7 mV lower at tt, 4.0 mV lower at ss_cold and 1.8 mV higher at ff_hot (run B), which is about 5% less, 12% less and 5% more starving current. The blocks that fiota, cmfb and comp benches drive from their own 20 nA sources do not see this, so it shows only in the channel bench.

With mismatch, the columns bench (30 seeds at tt, commit b2ae3e6) gives a sigma of 1.08% for irefn against I_b/5, 1.33% for irefp and 1.34 mV for the amplifier offset, against 3.12%, 3.94% and 1.99 mV with the first cut. The columns note has the budget behind these figures.

## Crossings

The startup bench was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. Its row is the specification's bias start-up limit.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| settle_us | at most 50 us | 39.18 | 38.48 | 38.78 |
| ib_na | | 62.64 | 44.09 | 49.95 |
| ib_ratio | within 10% of 1 | 0.9994 | 0.9977 | 0.9990 |

The bias starts within the limit at every crossing, with 11 us to spare. I_b follows rhigh the other way from the corners here: low R at ss and 0 C gives 1.25 times the typical current, and high R at ff and 70 C gives 0.88 times. The bias_step bench was not run at the crossings. Inside the whole channel the bias does not hold within 30 us at any crossing (see the channel note), as at tt and ss_cold.

## Design failures met

The irefp sink without a cascode ran 11% high, because the l = 40 um NMOS has an Early voltage near 4 V at 10 nA. A replica cascode diode now sets the sink's drain.

The first resizing put w = 2 um, l = 40 um units on pg together with a larger amplifier (input pair 1 x 80 um, load 1 x 40 um). With Cc at 0.2 pF the bias_step overshoot rose to 46% and the start-up took 113 us at tt. Hand runs of the two bias benches with variants of the cell showed three causes. The larger input pair adds capacitance on rb and alone raised the overshoot of the first cut's loop from 12% to 90%. The larger load lowers the mirror pole at da. The units' gates on pg make pg follow vdd during the ramp, as described under start-up, and with the Miller capacitor this drags rb down after the ramp. A larger Cc calmed the loop but slowed the start-up further, since rb then climbs at I_tail/Cc. A series resistor with Cc, a clamp of pg during the ramp and a device from pg to rb that conducts while rb is low were tried and dropped: the resistor raised the overshoot above 100%, and the other two left the start-up at 42 to 101 us at tt or 58 to 64 us at ss_cold. With the first cut's amplifier and Cc near 0.1 to 0.2 pF, units of 1.4 x 28 um settled in 35 us at ss_cold, 2 x 40 um in 46 to 48 us and 1.7 x 34 um in 41 to 46 us. The cell keeps 1.4 x 28 um for the margin to the 50 us row.

Making the ncol diode itself the large precision device (w = 2 um, l = 160 um, same W/L as before) lowered ncol by 20 mV at tt through the narrow-width effect, which would change the column current that colload was fitted to. irefp now has its own reference, and ncol keeps its 0.5 x 40 um diode.

With the first cut's load (0.5 x 10 um) against the larger units, da sat 39 mV (tt) to 53 mV (ff_hot) above pg and the amplifier kept a systematic offset of -1.6 to -3.3 mV, a full-scale error of up to -0.66% at ff_hot. A 0.7 x 28 um load, half a unit, brought it to -0.54 mV at tt and -1.21 mV at ff_hot.
