# comp

## Design

The comparator is a double-tail design that decides at every rising edge of clk. The vddd-level clock is buffered at vdd by two inverters (clkb, clkv). While clk is low, the first stage is precharged (fp and fn at vdd) and the second stage is held in reset, because fp and fn keep the latch outputs op and on at vss through the reset devices. When clk rises, the tail switch pulls the input pair's sources low and fp and fn fall at rates set by inp and inn. The faster node releases its side of the latch first, so op rises when inp is above inn. The PMOS tail of the latch is switched by clkb. After the decision both fp and fn discharge completely and no static current flows in either phase. The cell is drawn in xschem/comp.sch, the source of its netlist.

The input pair (w=2u, l=0.5u) runs near 1 uA at the 0.45 V common mode, which gives a decision within about 2 ns at tt. The inn device is drawn 1% wider than the inp device. This sets a systematic offset of about 0.3 mV, so an exactly zero input (at the start of a phase both integrator outputs are equal) resolves to d = 0 within a few nanoseconds instead of resting at the latch's metastable point. Mismatch offset is larger than this skew and is cancelled by the digital CDS.

A NOR set-reset latch after op and on holds the decision (q) through the reset phase. The sampler is a transmission-gate master-slave flip-flop clocked by sclk, a copy of clkv whose rising edge is delayed by two current-starved inverters (an NMOS starved at 40 nA from nstarve, then a PMOS starved at 30 nA from pstarve) and restored by two inverters. The falling edge of sclk is fast. Because q only changes after the next decision, the flip-flop sees a stable input around both edges of sclk, and the race between the master opening and the slave closing at the falling edge of sclk cannot corrupt d. The outputs d and db come from separate inverters on the two slave nodes and drive the level shifter and the DAC's steering drivers.

Every latch has a defined start. The comparator latch is reset while clk is low. The set-reset latch is forced by the first decision, and the master of the flip-flop is transparent while sclk is low, so d is defined from the first delayed edge on, whatever the operating point left in the slave.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| inp | in | 0.45 V common mode | positive input (wired to outn of the integrator) |
| inn | in | 0.45 V common mode | negative input (wired to outp of the integrator) |
| clk | in | vddd | decision at each rising edge |
| d | out | vdd | decision, 1 when inp is above inn, updated about 50 ns after the clk edge |
| db | out | vdd | complement of d |
| nstarve | in | bias | gate voltage of the 20 nA NMOS reference (w=0.5u, l=5u) |
| pstarve | in | bias | gate voltage of the 20 nA PMOS reference (w=0.5u, l=2u) |
| vdd, vss | supply | | |

## Measured figures

Figures are from the schematic with estimated wire loads, testbench comp_char, hand runs with tools/sim at each corner. The testbench drives the inputs through 5 kOhm and 1 pF at 0.45 V common mode with a stepped differential input (+1, -1, +1, 0, +150, -150, +1, -1 mV at successive edges) and loads d with the real lvlup and two inverter stand-ins of the steering drivers. The starving biases come from 20 nA testbench sources into the reference devices.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| tdec_ns (clk edge to latch split of 0.8 vdd, worst of the nonzero inputs) | 1.54 | 11.6 | 0.68 |
| tdec_zero_ns (same, exactly zero input) | 1.46 | 10.4 | 0.64 |
| zero_full_level (latch at full level at the sampler edge, d at full level) | 1 | 1 | 1 |
| tsample_ns (clk edge to d at vdd/2) | 45.2 | 45.7 | 74.0 |
| resolve_ok (+1 mV gives d = 1, -1 mV gives d = 0, and the 150 mV steps) | 1 | 1 | 1 |
| icomp_na (comparator, sampler and clock buffer, average from vdd) | 37.8 | 28.2 | 100.4 |

At tt the comparator takes 34 nW. With the reset drivers and middle-node level of intcap (24.9 nA at tt, testbench intcap_char) the total is 56 nW, within the 100 nW budget. Noise is not simulated (ngspice's transient is noiseless). A hand estimate (kT/C on fp and fn divided by the first-stage gain of about 10) gives a few hundred microvolts rms at the input. It has not been confirmed by a noise analysis.

## Crossings

comp_char was run at the three crossings of the specification's ranges by `make crossings` at commit e33bce7, on the schematic, outside CI. No sign-off row holds it. The comparator must resolve every input of the sequence and bring its latch to a full level at the sampler edge.

| Figure | Limit | ss, 0 C, 0.81 V, low R and C | ff, 70 C, 0.81 V, high R and C | tt, 27 C, 0.81 V |
|---|---|---|---|---|
| resolve_ok | 1 | 1 | 1 | 1 |
| zero_full_level | 1 | 1 | 1 | 1 |
| tdec_ns | | 14.4 | 1.22 | 2.68 |
| tdec_zero_ns | | 10.4 | 1.15 | 2.51 |
| tsample_ns | | 45.7 | 54.2 | 39.7 |
| icomp_na | | 28.2 | 58.3 | 31.6 |

The comparator works at every crossing. The slowest decision, 14.4 ns at ss with low R and C, is still far inside the sampler's 40 to 54 ns. Note that this bench starves the comparator from fixed 20 nA sources, so the crossings move process, temperature and supply here but not the bias current, which follows rhigh (1.25 times typical at ss with low R, 0.88 times at ff with high R). In the whole channel's start-up bench, which has the real bias, the comparator resolves at every edge from 21.5 us at the latest (channel note).

## Design failures met

The first delay line starved both stages at 20 nA and put the sampler edge 92 ns after the clk edge at tt. The NMOS stage was widened to twice the reference (40 nA) and the PMOS stage to 1.5 times (30 nA), which gives 45 ns.

At ff_hot the supply current is 100 nA, against 38 nA at tt. About 100 fC a period flows as crossover current in the long-channel inverter that follows the slow ramp of the second delay stage. A shorter channel there raised the current to 109 nA, and a longer one (l=3u) raised it to 121 nA and pushed the sampler edge to 153 ns. The power row is at tt alone, so this is left open. A regenerative (Schmitt) stage in place of that inverter should remove most of it.
