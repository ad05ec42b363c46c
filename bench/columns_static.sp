Beadle column matching: DAC unit currents, Rin and Rb
* Included by bench/columns.py after the corner header, the cells and bench/columns_front.sp.

* DAC with d = 1: the NMOS unit sinks from sump and the PMOS unit sources into sumn
xdac sump sumn d db dac_irefn dac_irefp vdd vddh 0 dac
rd vdd d 1k
rdb db 0 1k

* probes in the reference wires
virefn irefn dac_irefn 0
virefp dac_irefp irefp 0

.option abstol=1e-15
.save v(vinp) v(vinn) v(sump) v(sumn) i(vsump) i(vsumn) v(rb) i(vrarray) v(vref) i(virefn) i(virefp)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
dc vvin 0.45 0.6 0.15
wrdata static.txt v(vinp) v(vinn) v(sump) v(sumn) i(vsump) i(vsumn) v(rb) i(vrarray) v(vref) i(virefn) i(virefp)
.endc
.end
