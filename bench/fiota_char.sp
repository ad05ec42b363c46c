Integrator OTA in the integrator at a 90% level: decision delay, supply current, oscillation, summing-node error

.option method=gear reltol=1e-4

vsup vdd 0 {vdd}
vsuph vddh 0 {vddd}

* bias from vref through the channel's 1 kOhm, loaded by Rb in rarray and the column load; the
* dac below is its other load
vref_source vref_source 0 0.5
rvref vref_source vrefb 1k
xbias vrefb rb irefn irefp ncol nstarve pstarve vdd 0 bias
xrb vrefb vrefb vrefb vrefb rb 0 vdd vdd 0 rarray
xcolload colhold ncol 0 colload
vcolhold colhold 0 0.7

* input sources at the 90% level, 10 kOhm source impedance
vcol col 0 0.32
vref ref 0 0.5
rcol col colr 10k
rref ref refr 10k
xrinp colr sump 0 rhigh w=0.5u l=3705.9u m=1 b=0
xrinn refr sumn 0 rhigh w=0.5u l=3705.9u m=1 b=0

* integrating capacitors, 4 pF a side
xcintp sump outp cap_cmim w=52u l=52u m=1
xcintn sumn outn cap_cmim w=52u l=52u m=1

* fiota and cmfb on their own supply probes; the summing nodes drive the inverting inputs
vmeasf vdd vddf 0
vmeasc vdd vddc 0
xdut sumn sump outp outn cmc nstarve pstarve vddf 0 fiota
xcm outp outn cmc nstarve pstarve vddc 0 cmfb

* comparator input stand-in
xcompp 0 outn 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1
xcompn 0 outp 0 0 sg13_lv_nmos w=2u l=0.5u ng=1 m=1

* dac with d = 1 in one period of five, which balances the 7.5 nA that Rin (12 MOhm) draws at
* this level; d = 1 sinks I_D from sump and sources it into sumn. 20 ns edges through 1 kOhm.
vd dsource 0 pulse(0 {vdd} 1.05u 20n 20n 1.98u 10u)
vdb dbsource 0 pulse({vdd} 0 1.05u 20n 20n 1.98u 10u)
rd dsource d 1k
rdb dbsource db 1k
xdac sump sumn d db irefn irefp vdd vddh 0 dac
.ic v(xdut.clp)={vdd/2} v(xdut.cln)={vdd/2} v(xdut.q)=0 v(outp)={vdd/2} v(outn)={vdd/2}

.save v(vdd) v(sump) v(sumn) v(outp) v(outn) v(xdut.x1) v(xdut.z1) v(xdut.q) i(vmeasf) i(vmeasc)

.control
tran 2n 60u
let half = v(vdd)[1] / 2

* supply currents, transient averages over five DAC periods
let ifiota = 0
let icmfb = 0
meas tran ifiota avg i(vmeasf) from=30u to=50u
meas tran icmfb avg i(vmeasc) from=30u to=50u
let ifiota_na = 1e9 * ifiota
let icmfb_na = 1e9 * icmfb
echo "ifiota_na = $&ifiota_na"
echo "icmfb_na = $&icmfb_na"

* input-stage oscillation frequency
let t1 = 0
let t2 = 0
meas tran t1 when v(xdut.q)=$&half rise=5 from=30u
meas tran t2 when v(xdut.q)=$&half rise=15 from=30u
let fosc_mhz = -1
if t2 > t1
  let fosc_mhz = 10 / (t2 - t1) / 1e6
end
echo "fosc_mhz = $&fosc_mhz"

* decision path, x1 crossing mid-supply to the next z1 crossing (output-stage switch gate), both
* edges, taken after 30 us and paired by time rather than by edge count
let xup = 1
let xdn = 1
let zup = 1
let zdn = 1
meas tran xup when v(xdut.x1)=$&half rise=1 from=30u
meas tran xdn when v(xdut.x1)=$&half fall=1 from=30u
meas tran zup when v(xdut.z1)=$&half rise=1 from=$&xup
meas tran zdn when v(xdut.z1)=$&half fall=1 from=$&xdn
let tup = zup - xup
let tdn = zdn - xdn
let tdec_ns = 1e9 * tup
if tdn > tup
  let tdec_ns = 1e9 * tdn
end
let tdec_rise_ns = 1e9 * tup
let tdec_fall_ns = 1e9 * tdn
echo "tdec_rise_ns = $&tdec_rise_ns"
echo "tdec_fall_ns = $&tdec_fall_ns"
echo "tdec_ns = $&tdec_ns"

* summing-node differential error, average and peak over five DAC periods
let vsum = v(sump) - v(sumn)
let vsumabs = abs(vsum)
let verr_avg = 1
let verr_pk = 1
meas tran verr_avg avg vsum from=30u to=50u
meas tran verr_pk max vsumabs from=30u to=50u
let verr_mv = 1000 * verr_pk
let verr_avg_mv = 1000 * verr_avg
echo "verr_mv = $&verr_mv"
echo "verr_avg_mv = $&verr_avg_mv"

* integrator state stays bounded
let vout = v(outp) - v(outn)
let voutmax = 1
let voutmin = 1
meas tran voutmax max vout from=30u to=50u
meas tran voutmin min vout from=30u to=50u
echo "vout_max_v = $&voutmax"
echo "vout_min_v = $&voutmin"
.endc
.end
