Input-referred noise estimate of the front end

* supplies
Vvdd vdd 0 {vdd}
Vvddh vddh 0 {vddd}
Vpix vpix 0 1.2
Vrs rss 0 {vddd}
Rrs rss rs 1k

* bench reference through its source impedance
Vref vrefs 0 0.5
Rref vrefs vref 10k

* bias and Rb, with a nodeset that keeps the operating point off the zero-current state
Xbias vref rb irefn irefp ncol nstarve pstarve vdd 0 bias
.nodeset v(xbias.pg)=0.5 v(xbias.x)={vdd} v(rb)=0.5

* pixel at its reset level with column line and load, fd is the noise input
Vfd fd 0 dc 1.2 ac 1
Xpix fd col rs vpix 0 pixel
Ccol col 0 2p
Xload col ncol 0 colload

* input resistors and DAC units into summing nodes held at a virtual ground of 0.6 V
Xr col sump vref sumn rb 0 vdd vdd 0 rarray
Xdac sump sumn d db irefn irefp vdd vddh 0 dac
Rd vdd d 1k
Rdb db 0 1k
Vsp sump spg 0
Vsn sumn sng 0
Vcm spg 0 0.6
Vcm2 sng 0 0.6

* differential summing-node current as a voltage, 1 V per A
Hp out mid Vsp 1
Hn mid 0 Vsn -1

.control
op
let vrb = v(rb)
echo "vrb_op_v = $&vrb"

* column-referred noise: fd-referred density times the follower gain
ac lin 1 100 100
let sfg = abs(v(col)/v(fd))
echo "sf_gain_ac = $&sfg"
noise v(out) vfd dec 20 10 1953
setplot noise1
let dens = inoise_spectrum*ac1.sfg
let dens2 = dens*dens
let var1 = integ(dens2)
let npts = length(var1)
let vn_col = sqrt(2*var1[npts-1])
let noise_lsb = vn_col/4.6875m
let noise_uv = vn_col*1e6
echo "noise_uv = $&noise_uv"
echo "noise_lsb = $&noise_lsb"
rusage time
.endc
.end
