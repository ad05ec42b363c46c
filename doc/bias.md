# bias

The bias cell turns the bench reference into currents. A five-transistor amplifier (NMOS input pair Min1/Min2, PMOS mirror load, NMOS tail) drives the gate pg of a PMOS pass device, which forces vref across Rb in rarray. The current is then I_b = VREF/Rb = 50 nA at tt, and every current that the cell hands out is a copy of it, so the DAC full scale is the resistor ratio Rin/Rb. rb drives the input pair on the diode side, so a rising rb raises pg and cuts the pass current. A 0.2 pF cap_cmim from pg to rb splits the poles (gain-bandwidth gm_in/Cc near 85 kHz, right-half-plane zero gm_pass/Cc near 0.8 MHz).

The pass device is five PMOS units (w = 0.5 um, l = 10 um, 10 nA each, gm/Id about 21), and every PMOS output is a copy of that unit on pg. An NMOS reference unit (w = 0.5 um, l = 40 um, 10 nA, gm/Id about 20) is fed by one PMOS unit and is the master of the NMOS side. Its gate is ncol. A replica cascode diode sits on top of it (ncb), so the cascoded NMOS sinks see the same drain voltage as the reference. We added those cascodes after the first run, because an uncascoded l = 40 um copy with its drain at 0.78 V carried 11% more than the reference. Both mirror units run in moderate inversion, because at these currents a weak-inversion mirror would turn threshold mismatch directly into current error.

| Output | Made by | Current at tt |
|---|---|---|
| irefn | one PMOS unit, sourced into the DAC's NMOS reference | 10 nA |
| irefp | one cascoded NMOS unit, sunk from the DAC's PMOS reference on vddh | 10 nA |
| nstarve | diode sg13_lv_nmos w = 0.5 um, l = 5 um, fed by two PMOS units | 20 nA |
| pstarve | diode sg13_lv_pmos w = 0.5 um, l = 2 um, fed by two cascoded NMOS units | 20 nA |
| ncol | gate of the NMOS reference unit (w = 0.5 um, l = 40 um, 10 nA) | reference for the column load |

The ncol reference that the column load mirrors is the gate of a diode-connected sg13_lv_nmos, w = 0.5 um, l = 40 um, source at vss, carrying I_b/5 (10 nA at tt). The amplifier tail is also a copy on ncol. The cascoded irefp sink needs its drain above ncol + 0.1 V (about 0.32 V at tt and 0.36 V at ss_cold), which covers the irefp node, held by the DAC reference 0.36 V to 0.46 V below vddh (0.62 V at ss_cold in the startup run).

## Start-up

The loop has a zero-current state (no current in Rb, no tail current). While node x is low, the PMOS Msu feeds current into the ncol reference. That turns on the tail, and with rb below vref the amplifier pulls pg down and the pass device conducts. A PMOS unit copy (Msense) then charges x to vdd, which turns Msu off. Once started, x sits at vdd with Msense in triode and no current flows in the start-up path. A 54 fF cap_cmim (6 um by 6 um) holds x low through the supply ramp.

The start-up is armed by the supply ramp. If the loop were knocked into the zero-current state later without a ramp, x would stay high and the circuit would not restart it. In the supply-ramp runs the loop also starts without Msu (45 us instead of 18 us at tt), because pg stays low through the ramp, so the start-up mainly shortens settling and covers slow or unusual ramps.

## Headroom at ss_cold

At 0.81 V and 0 C the input pair's sources sit at 0.24 V and pg at 0.39 V, leaving 0.15 V across Min2. The pass device has 0.31 V across it at 0.42 V of Vsg. The input devices are long (l = 40 um) on purpose, which lowers the common source node far enough for Min2 to stay saturated at pg = 0.39 V.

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

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| bias_step overshoot_pct | 13.1 | 11.1 | 13.6 | bias_step |
| startup settle_us | 17.9 | 23.1 | 16.1 | startup |
| startup ib_na | 49.96 | 37.59 | 73.57 | startup |
| startup ib_ratio | 0.9991 | 0.9992 | 0.9987 | startup |
| irefn, irefp (nA) | 10.01, 9.98 | 7.51, 7.49 | 14.75, 14.64 | startup deck with current probes |
| supply current from vdd (nA) | 120.1 | 90.2 | 177.0 | startup deck with current probes |

At tt the supply current comes to 108 nW at 0.9 V, against a budget of about 110 nW. Current drawn from vref is gate leakage only. I_b follows rhigh (0.75 times typical at ss_cold, 1.47 times at ff_hot), and so does every output. The bias_step bench steps vref by 10 mV through its 10 kOhm source with a 100 ns edge and reads the overshoot of the pass current against its settled step.

## Design failures met

The irefp sink without a cascode ran 11% high, because the l = 40 um NMOS has an Early voltage near 4 V at 10 nA. A replica cascode diode now sets the sink's drain.
