comp characterization: decision and sampler delay, 1 mV resolution, supply current

* supplies, the comparator alone on vdd
Vdd vdd 0 {vdd}
Vddb vddb 0 {vdd}
Vddl vddl 0 {vdd}
Vddd vddd 0 {vddd}

* starving bias stand-ins
Inst vddb nstarve 20n
XMnref nstarve nstarve 0 0 sg13_lv_nmos w=0.5u l=5u ng=1 m=1
Ipst pstarve 0 20n
XMpref pstarve pstarve vddb vddb sg13_lv_pmos w=0.5u l=2u ng=1 m=1

* clock from the logic, vddd level, 1 ns edges, 1 kOhm driver, rising at 1 us + k*2 us
Vclk clksrc 0 pulse(0 {vddd} 1u 1n 1n 999n 2u)
Rclk clksrc clk 1k

* stepped differential input at 0.45 V, changed while clk is low
* edges: +1 mV, -1 mV, +1 mV, exactly 0, +150 mV, -150 mV, +1 mV, -1 mV
Vcm cm 0 0.45
Vdp inpsrc cm pwl(0 0.5m 2.2u 0.5m 2.201u -0.5m 4.2u -0.5m 4.201u 0.5m 6.2u 0.5m 6.201u 0 8.2u 0 8.201u 75m 10.2u 75m 10.201u -75m 12.2u -75m 12.201u 0.5m 14.2u 0.5m 14.201u -0.5m)
Vdn innsrc cm pwl(0 -0.5m 2.2u -0.5m 2.201u 0.5m 4.2u 0.5m 4.201u -0.5m 6.2u -0.5m 6.201u 0 8.2u 0 8.201u -75m 10.2u -75m 10.201u 75m 12.2u 75m 12.201u -0.5m 14.2u -0.5m 14.201u 0.5m)

* integrator output stand-in, isolation resistor and load capacitor
Rsp inpsrc inp 5k
Csp inp 0 1p
Rsn innsrc inn 5k
Csn inn 0 1p

Xdut inp inn clk d db nstarve pstarve vdd 0 comp

* next stages: level shifter into a logic input, dac steering driver stand-ins
Xlvl d y vddl vddd 0 lvlup
XMlgp ylog y vddd vddd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMlgn ylog y 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdrvdp dbuf d vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdrvdn dbuf d 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
XMdrvbp dbbuf db vddl vddl sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
XMdrvbn dbbuf db 0 0 sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

.option method=gear reltol=1e-4
.save v(clk) v(inp) v(inn) v(d) v(db) v(y) v(xdut.op) v(xdut.on) v(xdut.q) v(xdut.sclk) i(vdd)

.control
tran 0.2n 16.5u
let vsup = maximum(v(xdut.sclk))
let clkhalf = maximum(v(clk))/2
let dhalf = vsup/2
let split = abs(v(xdut.op) - v(xdut.on))
let splitlevel = 0.8*vsup

* expected d after each of the 8 edges, 2 marks the zero-input edge, whose latch
* must be at a full level by the sampler edge
compose want values 1 0 1 2 1 0 1 0
let tdec = 0
let tsample = 0
let tdeczero = -1
let resolve = 1
let fullzero = 0
let k = 0
while k < 8
  let tedge = 1e-6 + k*2e-6
  let tmid = tedge + 1e-6
  let tclk = -1
  meas tran tclk when v(clk)=$&clkhalf rise=1 td=$&tedge
  let tsplit = -1
  meas tran tsplit when split=$&splitlevel rise=1 td=$&tedge
  let dmid = -1
  meas tran dmid find v(d) at=$&tmid
  let wk = want[k]
  let dly = (tsplit - tclk)*1e9
  if tclk < 0 | tsplit < 0
    let resolve = 0
  end
  if wk = 2
    let tdeczero = dly
    let tsclk = -1
    meas tran tsclk when v(xdut.sclk)=$&dhalf rise=1 td=$&tedge
    let splitsample = 0
    if tsclk > 0
      meas tran splitsample find split at=$&tsclk
    end
    if splitsample > 0.9*vsup & (dmid < 0.1*vsup | dmid > 0.9*vsup)
      let fullzero = 1
    end
  else
    if dly > tdec
      let tdec = dly
    end
    if wk = 1 & dmid < 0.9*vsup
      let resolve = 0
    end
    if wk = 0 & dmid > 0.1*vsup
      let resolve = 0
    end
  end
  let wprev = 2
  if k > 0
    let wprev = want[k-1]
  end
  if wk < 2 & wprev < 2 & wk <> wprev
    let tcross = -1
    meas tran tcross when v(d)=$&dhalf cross=1 td=$&tedge
    let sdly = (tcross - tclk)*1e9
    if tcross < 0
      let resolve = 0
    end
    if sdly > tsample
      let tsample = sdly
    end
  end
  let k = k + 1
end

* average over seven whole periods
meas tran iavg avg i(vdd) from=1.5u to=15.5u
let icomp = -iavg*1e9
echo "tdec_ns = $&tdec"
echo "tdec_zero_ns = $&tdeczero"
echo "zero_full_level = $&fullzero"
echo "tsample_ns = $&tsample"
echo "resolve_ok = $&resolve"
echo "icomp_na = $&icomp"
.endc
.end
