Column reset level and source-follower gain

* supplies ramp up first, so the bias starts as it does in use
Vvdd vdds 0 PWL(0 0 1u 0 11u {vdd})
Rvdd vdds vdd 100
Vvddh vddhs 0 PWL(0 0 1u 0 11u {vddd})
Rvddh vddhs vddh 100
Vpix vpix 0 1.2
Vrs rss 0 {vddd}
Rrs rss rs 1k

* bench reference through its source impedance
Vref vrefs 0 0.5
Rref vrefs vref 10k

* bias, Rb and the input resistors, summing nodes joined as the balanced loop holds them
Xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
Xr col sum vref sum rb 0 vdd vdd 0 rarray
Xdac sum sum d db irefn irefp vdd vddh 0 dac
Rd d 0 1k
Rdb vdd db 1k

* floating diffusion held at the reset level, then swept down slowly from 50 us
Vfd fds 0 PWL(0 1.2 50u 1.2 150u 0.7)
Rfd fds fd 10k
Cfd fd 0 5f

* pixel, column line and its load
Xpix fd col rs vpix 0 pixel
Ccol col 0 2p
Xload col ncol 0 colload

.option method=gear reltol=1e-4
.save v(fd) v(col) v(ncol)
.tran 50n 150u 0 200n

.control
run

* reset level, then follower gain for fd from 1.15 V to 0.80 V
let vreset_v = 0
let vcol_hi = 0
let vcol_lo = 0
meas tran vreset_v avg v(col) from=40u to=50u
meas tran vcol_hi find v(col) when v(fd)=1.15
meas tran vcol_lo find v(col) when v(fd)=0.8
let sf_gain = (vcol_hi - vcol_lo)/0.35
echo "vreset_v = $&vreset_v"
echo "sf_gain = $&sf_gain"
echo "vcol_lo_v = $&vcol_lo"
.endc
.end
