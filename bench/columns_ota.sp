Beadle column matching: integrator OTA offset
* Included by bench/columns.py after the corner header, the cells and bench/columns_front.sp.

* DAC reference loads
rirefn irefn 0 10meg
rirefp vddh irefp 10meg

* OTA as a unity-gain follower (outp to inn, outn to inp), with its CM loop and comparator input stand-ins
xota outn outp outp outn cmc nstarve pstarve vdd 0 fiota
xcmfb outp outn cmc nstarve pstarve vdd 0 cmfb
xcompp 0 outn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcompn 0 outp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* start the CL nodes at the CM and the C-element low, to skip a long start-up
.ic v(xota.clp)=0.45 v(xota.cln)=0.45 v(xota.q)=0

.option method=gear abstol=1e-15
.save v(outp) v(outn) v(xota.q) v(rb) i(vrarray) v(vref)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
tran 5n 6u
wrdata ota.txt v(outn)-v(outp) v(xota.q)
wrdata ota_bias.txt v(rb) i(vrarray) v(vref)
.endc
.end
