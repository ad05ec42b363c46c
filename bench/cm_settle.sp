Output common mode through the integrator reset after the row-select step and a full 400 mV transfer

.option method=gear reltol=1e-4

* supplies and the bench reference through the channel's 1 kOhm
vvdd vdd 0 {vdd}
vvddh vddh 0 {vddd}
vvpix vpix 0 1.2
vvref vref_source 0 0.5
rvref vref_source vref 1k

* bias, loaded by Rb in rarray, the dac with d = 1 and the column load
xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
xdac sump sumn d db irefn irefp vdd vddh 0 dac
rd vdd d 1k
rdb db 0 1k
xcolload col ncol 0 colload

* Row select rises at 4 us and brings the column from 0 V to its reset level. The transfer at
* 36 us steps the floating diffusion down by 0.5 V, which moves the column by at least 400 mV.
vfd fd_source 0 pwl(0 1.2 36u 1.2 36.1u 0.7)
rfd fd_source fd 10k
cfd fd 0 2f
vrs rs_source 0 pwl(0 0 4u 0 4.005u {vddd})
rrs rs_source rs 1k
xpixel fd col rs vpix 0 pixel
ccol col 0 2p

* integrator reset and Rin bypass at vddd through 1 kOhm, as the sequencer drives them: both
* start with the column step, the bypass ends after 13 cycles of 2 us and the reset after 15.
* One conversion cycle separates the two resets.
vrst rst_source 0 pwl(0 {vddd} 34u {vddd} 34.005u 0 36u 0 36.005u {vddd} 66u {vddd} 66.005u 0)
rrst rst_source rst 1k
vbyp byp_source 0 pwl(0 {vddd} 30u {vddd} 30.005u 0 36u 0 36.005u {vddd} 62u {vddd} 62.005u 0)
rbyp byp_source byp 1k

* integrator: rarray, fiota, cmfb, intcap, summing-node wiring as in integ_core
xresistors col sump vref sumn rb bypon bypb vdd 0 rarray
xdut sumn sump outp outn cmc nstarve pstarve vdd 0 fiota
xcm outp outn cmc nstarve pstarve vdd 0 cmfb
xintcap sump sumn outp outn rst byp bypon bypb nstarve pstarve vdd 0 intcap
csump sump 0 5f
csumn sumn 0 5f
coutp outp 0 5f
coutn outn 0 5f

* comparator input pair stand-in
xcompp 0 outn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcompn 0 outp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

.ic v(xdut.clp)={vdd/2} v(xdut.cln)={vdd/2} v(xdut.q)=0
.save v(col) v(outp) v(outn) v(xcm.ref)

.control
tran 2n 66u

* Output CM against the cmfb reference, averaged over the last cycle before each step and
* over the last reset cycle, which also takes out the ripple of the pulsed output stage. A
* measure that fails leaves its 1 V default, which puts cm_err_mv far outside its row.
let cm = (v(outp) + v(outn)) / 2 - v(xcm.ref)
let cm_static = 1
let cm_select = 1
let cm_transfer = 1
let col_dark = 1
let col_reset = 1
let col_signal = 1
meas tran cm_static avg cm from=2u to=4u
meas tran cm_select avg cm from=32u to=34u
meas tran cm_transfer avg cm from=64u to=66u
meas tran col_dark avg v(col) from=2u to=4u
meas tran col_reset avg v(col) from=32u to=34u
meas tran col_signal avg v(col) from=64u to=66u

let cm_static_mv = 1000 * cm_static
let cm_select_mv = 1000 * cm_select
let cm_transfer_mv = 1000 * cm_transfer
let select_step_mv = 1000 * (col_reset - col_dark)
let transfer_step_mv = 1000 * (col_reset - col_signal)

* worst error against the target, and worst change from the settled level before the steps
let cm_err_mv = cm_select_mv
if abs(cm_transfer_mv) > abs(cm_select_mv)
  let cm_err_mv = cm_transfer_mv
end
let cm_move_mv = cm_select_mv - cm_static_mv
if abs(cm_transfer_mv - cm_static_mv) > abs(cm_move_mv)
  let cm_move_mv = cm_transfer_mv - cm_static_mv
end
echo "cm_static_mv = $&cm_static_mv"
echo "cm_select_mv = $&cm_select_mv"
echo "cm_transfer_mv = $&cm_transfer_mv"
echo "select_step_mv = $&select_step_mv"
echo "transfer_step_mv = $&transfer_step_mv"
echo "cm_move_mv = $&cm_move_mv"
echo "cm_err_mv = $&cm_err_mv"
rusage time
.endc
.end
