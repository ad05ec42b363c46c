Beadle column matching: comparator offset
* Included by bench/columns.py after the corner header, the cells and bench/columns_front.sp.

* DAC reference loads
rirefn irefn 0 10meg
rirefp vddh irefp 10meg

* differential input xin about vdd/2, through the integrator output stand-in
vxin xin 0 0
bcp cp_source 0 v = {vdd/2} + v(xin) / 2
bcn cn_source 0 v = {vdd/2} - v(xin) / 2
rcp cp_source cp 5k
ccp cp 0 1p
rcn cn_source cn 5k
ccn cn 0 1p

* clock at the logic level through 1 kOhm, rising at 1 us
vclk clk_source 0 pulse(0 {vddd} 1u 1n 1n 999n 2u)
rclk clk_source clk 1k

xcomp cp cn clk d db nstarve pstarve vdd 0 comp

* steering-driver stand-ins on d and db
xdrvdp dbuf d vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xdrvdn dbuf d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xdrvbp dbbuf db vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
xdrvbn dbbuf db 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.option method=gear abstol=1e-15
.save v(cp) v(cn) v(d) v(xin) v(rb) i(vrarray) v(vref) v(vdd)

.control
set wr_singlescale
set wr_vecnames
option numdgt=12

* successive approximation of the threshold of xin, one short transient a decision
* Each transient starts from the operating point with clk low, so the latch starts reset, and ends
* 0.3 us after the edge, where d holds the decision. d = 1 means xin is above the threshold.
let target = 0
let stride = 0.064
let k = 0
while k < 12
  alter vxin dc = $&target
  tran 10n 1.3u 0 100n
  if k = 0
    wrdata comp_bias.txt v(rb) i(vrarray) v(vref)
  end
  let last = length(v(d)) - 1
  let level = v(d)[last]
  let applied = v(xin)[last]
  let supply = v(vdd)[last]
  echo "decision $&k $&applied $&level $&supply"
  if level > supply / 2
    let target = target - stride
  else
    let target = target + stride
  end
  let stride = stride / 2
  let k = k + 1
end
.endc
.end
