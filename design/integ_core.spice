* Beadle integrator core: the FI-DIGOTA, the resistor array and the DAC, drawn together
.subckt integ_core vinp vinn sump sumn outp outn cmc rb d db irefn irefp nstarve pstarve bypon bypb vdd vddh vss
* sump drives the inverting input of outp, so the loop through Cint is negative
xota sumn sump outp outn cmc nstarve pstarve vdd vss fiota
xresistors vinp sump vinn sumn rb bypon bypb vdd vss rarray
xdac sump sumn d db irefn irefp vdd vddh vss dac

* wire-load estimates of the summing nodes, which run across the core
csump sump vss 5f
csumn sumn vss 5f
.ends integ_core
