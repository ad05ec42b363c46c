* supplies and the bench reference through its source impedance
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddd}
vvref vref_source 0 0.5
rvref vref_source vref 10k

* bias and the resistor array, bypass off
* Every deck of a sample starts with these two instances, so they draw the same mismatch in each.
* The probe in rarray's vss carries the current of Rb alone, because the Rin pair ends at the
* summing nodes.
xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
xrarray vinp sump vinn sumn rb 0 vdd vdd rarray_vss rarray
vrarray rarray_vss 0 0

* column and reference inputs through 10 kOhm, stepped together to read Rin
vvin vin_source 0 0.45
rvinp vin_source vinp 10k
rvinn vin_source vinn 10k

* summing nodes held at 0.45 V; their sources carry the Rin and DAC currents
vsump sump 0 0.45
vsumn sumn 0 0.45
