* Beadle column channel: integrator core, bias, common-mode loop, reset, comparator and level shifter
.subckt channel col vref clk rst byp dout vdd vddh vddd vss
xcore col vref sump sumn outp outn cmc rb d db irefn irefp nstarve pstarve bypon bypb vdd vddh vss integ_core
xbias vref rb irefn irefp ncol nstarve pstarve vdd vss bias
xcolload col ncol vss colload
xcmfb outp outn cmc nstarve pstarve vdd vss cmfb
xintcap sump sumn outp outn rst byp bypon bypb nstarve pstarve vdd vss intcap

* d is high when outn is above outp
xcomp outn outp clk d db nstarve pstarve vdd vss comp
xlvlup d dout vdd vddd vss lvlup

* wire-load estimates of the nets between blocks
ccol col vss 10f
coutp outp vss 5f
coutn outn vss 5f
cd d vss 3f
cclk clk vss 3f
.ends channel
