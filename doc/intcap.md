# intcap

## Design

The cell holds the two integrating capacitors and their reset switches. Each Cint is a cap_cmim of 51.6 um by 51.6 um, which is 4.0 pF at the kit's 1.5 fF/um2 (4.4 pF at cap_wcs). The top plate is on the summing node (sump, sumn) and the bottom plate on the OTA output, so the bottom-plate parasitic loads the low-impedance side. The two capacitors take 5330 um2. The cell is drawn in xschem/intcap.sch, the source of its netlist.

Each reset path is a T-switch, two transmission gates in series, one from sump to sumn and one from outp to outn. Shorting the two summing nodes and the two outputs clears the differential charge of the capacitors and leaves their common-mode charge alone, so the summing nodes stay at (col + vref)/2 through the reset. A reset from each summing node to its own output would pull the summing nodes to the output common mode of 0.45 V instead, and the column load through Rin would then step at every phase start (see the channel note). While the reset is off, a small hold gate ties each middle node to vcm, so the outer gates see only the difference between their node and vcm. rst arrives at vddd level and drives two inverters at vdd (rstb, rston). A rst above vdd keeps the first inverter's PMOS off. A second pair of minimum inverters turns byp, also at vddd level, into bypon and bypb for the Rin bypass in rarray.

R_on is worst at ss_cold near 0.39 V, where neither device of a gate is far above threshold at 0.81 V of gate drive. Each switch device is 30 um wide (ng=10, l=0.13u), and the PMOS wells sit on the middle node to remove their body effect, which lowers the resistance of a gate at 0.45 V about four times at ss_cold. The NMOS bodies stay at vss.

vcm comes from a self-biased inverter starved by copies of the nstarve and pstarve references (20 nA). Its short inner devices, with the PMOS three times wider, keep vcm between 0.37 V (ff_hot) and 0.50 V (tt), near the 0.45 V output common mode. The level only has to keep the switches off and the common-mode leakage small, so this spread is acceptable.

## Ports

| Port | Direction | Level | Function |
|---|---|---|---|
| sump, sumn | inout | 0.34 to 0.64 V | summing nodes, top plates |
| outp, outn | inout | 0.45 V common mode | OTA outputs, bottom plates |
| rst | in | vddd | reset, active high |
| byp | in | vddd | Rin bypass, active high, ends two cycles before rst |
| bypon, bypb | out | vdd | the bypass drive, bypon high and bypb low while byp is high, for rarray |
| nstarve | in | bias | gate voltage of the 20 nA NMOS reference (w=0.5u, l=5u) |
| pstarve | in | bias | gate voltage of the 20 nA PMOS reference (w=0.5u, l=2u) |
| vdd, vss | supply | | |

## Measured figures

Figures are from the schematic with estimated wire loads, testbench intcap_char, hand runs with tools/sim. The tt column was run again on the present arrangement (summing node to summing node). The ss_cold and ff_hot columns come from the first arrangement (summing node to output), whose reset path holds the same two transmission gates, so R_on and the driver current carry over but the leakage does not. R_on is the resistance of the reset path with 2 mV across, swept in 10 mV steps over a node voltage of 0.34 to 0.64 V, and R_on times Cint uses the nominal 4 pF. In the present bench the leakage is the current into each summing node with the reset off, the summing nodes 50 mV apart and the outputs at +-0.1 V, over the same common-mode sweep. The driver current is the vdd average over a 40 us window holding one 6 us reset pulse.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| ron_kohm (worst over 0.34 to 0.64 V) | 1.81 | 55.9 | 0.36 |
| ron_cint_us | 0.007 | 0.22 | 0.001 |
| leak_pa (worst single summing node, mostly common mode) | 6.4 | 0.93 (first arrangement) | 110 (first arrangement) |
| leak_diff_pa (differential part; tt with 50 mV between the summing nodes) | 2.3 | 0.0009 (first arrangement, +-0.1 V state) | 0.014 (first arrangement, +-0.1 V state) |
| idrv_na (drivers and vcm) | 24.9 | 13.6 | 28.6 |
| vcm_v | 0.50 | 0.43 | 0.37 |

With the larger cap_wcs capacitance R_on times Cint is 0.25 us at ss_cold, inside the 0.3 us limit. The 110 pA at ff_hot flows equally into both summing nodes when their common mode is 0.64 V and vcm is 0.37 V, so it shifts the summing-node common mode by well under a millivolt through Rin and leaves the differential state alone.

When the reset is released, the gate charge of the wide switches pulls the middle nodes and vcm down to about 0.29 V at tt. The starved generator restores them within about 10 us. The outer gates stay off during this time, and the injected charge is common mode and the same in both phases.

## Design failures met

The first switches (10 um, PMOS wells at vdd) had an R_on of 127 kOhm per gate at 0.45 V and ss_cold, and with the wells on the middle node the series path still reached 177 kOhm at 0.39 V. Widening every switch device to 30 um brought the worst case to 56 kOhm.

The first vcm generator used equal inner devices (w=0.5u, l=0.5u). With two starving sources in series and both in saturation, the node settles where their output resistances balance, and vcm fell to 0.23 V at ff_hot. Short inner devices with a wider PMOS moved it to 0.37 to 0.50 V over the corners.

The first hand drawing of the cell left the middle nodes of both T-switches without a label, so the wire loads Cmids and Cmido sat on nets of their own. Netgen's comparison with the earlier netlist reported the mismatch before the old netlist was removed, and the labels mids and mido were added.
