* comp
.subckt comp inp inn clk d db nstarve pstarve vdd vss

* clock buffer from vddd-level clk
* minimum inverter, input above vdd keeps the pmos off
XMck1p clkb clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* minimum inverter
XMck1n clkb clk vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* drives tail, precharge and delay line, edges near 1 ns
XMck2p clkv clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* drives tail, precharge and delay line, edges near 1 ns
XMck2n clkv clkb vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* first stage, integrates on clk high
* tail switch, pulls the common source near vss
XMtail1 tail clkv vss vss sg13_lv_nmos w=1u l=0.13u ng=1 m=1
* input pair, l for matching, about 1 uA at 0.45 V common mode
XMin1 fp inp tail vss sg13_lv_nmos w=2u l=0.5u ng=1 m=1
* 1 percent wider than its twin, so an exactly zero input resolves to d = 0 (0.3 mV offset)
XMin2 fn inn tail vss sg13_lv_nmos w=2.02u l=0.5u ng=1 m=1
* precharge, small to keep fp and fn light
XMpre1 fp clkv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* precharge, small to keep fp and fn light
XMpre2 fn clkv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1

* second stage latch
* latch tail, on while clk is high
XMtail2 ltop clkb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* cross-coupled pmos, minimum for low switched charge
XMlp1 op on ltop vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* cross-coupled pmos, minimum for low switched charge
XMlp2 on op ltop vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* cross-coupled nmos, minimum for low switched charge
XMln1 op on vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* cross-coupled nmos, minimum for low switched charge
XMln2 on op vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* reset and input of the latch, released by the falling fp
XMrs1 op fp vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1
* reset and input of the latch, released by the falling fn
XMrs2 on fn vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* set-reset latch holds the decision through the reset phase
* nor of on and qb, minimum
XMsr1pa sra on vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* nor of on and qb, minimum
XMsr1pb q qb sra vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* nor of on and qb, minimum
XMsr1na q on vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* nor of on and qb, minimum
XMsr1nb q qb vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* nor of op and q, minimum
XMsr2pa srb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* nor of op and q, minimum
XMsr2pb qb q srb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* nor of op and q, minimum
XMsr2na qb op vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* nor of op and q, minimum
XMsr2nb qb q vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1

* sampler clock, rising edge delayed by starved stages
* twice the nstarve reference, 40 nA pulls dl1 down
XMdl1s dl1s nstarve vss vss sg13_lv_nmos w=1u l=5u ng=1 m=1
* minimum inverter above the starving device
XMdl1n dl1 clkv dl1s vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* unstarved pull-up, so the sampler clock falls early
XMdl1p dl1 clkv vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* 1.5 times the pstarve reference, 30 nA pulls dl2 up and limits crossover
XMdl2s dl2s pstarve vdd vdd sg13_lv_pmos w=0.75u l=2u ng=1 m=1
* minimum inverter below the starving device
XMdl2p dl2 dl1 dl2s vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* unstarved pull-down
XMdl2n dl2 dl1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* long channel limits crossover on the slow dl2 ramp
XMdl3p sclkb dl2 vdd vdd sg13_lv_pmos w=0.15u l=1u ng=1 m=1
* long channel limits crossover on the slow dl2 ramp
XMdl3n sclkb dl2 vss vss sg13_lv_nmos w=0.15u l=1u ng=1 m=1
* restores a sharp edge for the flip-flop
XMdl4p sclk sclkb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 m=1
* restores a sharp edge for the flip-flop
XMdl4n sclk sclkb vss vss sg13_lv_nmos w=0.3u l=0.13u ng=1 m=1

* master latch, transparent while sclk is low
* minimum transmission gate
XMm1n m1 sclkb q vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* minimum transmission gate
XMm1p m1 sclk q vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* minimum inverter
XMm2p m2 m1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum inverter
XMm2n m2 m1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* weak feedback inverter
XMm3p m3 m2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* weak feedback inverter
XMm3n m3 m2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* feedback gate, closes the master while sclk is high
XMm4n m1 sclk m3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* feedback gate, closes the master while sclk is high
XMm4p m1 sclkb m3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* slave latch, transparent while sclk is high
* minimum transmission gate
XMs1n s1 sclk m2 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* minimum transmission gate
XMs1p s1 sclkb m2 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* minimum inverter
XMs2p s2 s1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u ng=1 m=1
* minimum inverter
XMs2n s2 s1 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* weak feedback inverter
XMs3p s3 s2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1
* weak feedback inverter
XMs3n s3 s2 vss vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* feedback gate, closes the slave while sclk is low
XMs4n s1 sclkb s3 vss sg13_lv_nmos w=0.15u l=0.13u ng=1 m=1
* feedback gate, closes the slave while sclk is low
XMs4p s1 sclk s3 vdd sg13_lv_pmos w=0.15u l=0.13u ng=1 m=1

* outputs
* drives lvlup and the dac steering drivers, about 10 fF
XMdp d s1 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* drives lvlup and the dac steering drivers, about 10 fF
XMdn d s1 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
* drives the dac steering drivers, about 10 fF
XMdbp db s2 vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 m=1
* drives the dac steering drivers, about 10 fF
XMdbn db s2 vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1

* wire-load estimates
Cclkb clkb vss 2f
Cclkv clkv vss 2f
Ctail tail vss 1f
Cfp fp vss 1f
Cfn fn vss 1f
Cltop ltop vss 1f
Cop op vss 1f
Con on vss 1f
Csra sra vss 0.5f
Csrb srb vss 0.5f
Cq q vss 1f
Cqb qb vss 1f
Cdl1s dl1s vss 0.5f
Cdl1 dl1 vss 1f
Cdl2s dl2s vss 0.5f
Cdl2 dl2 vss 1f
Csclkb sclkb vss 2f
Csclk sclk vss 2f
Cm1 m1 vss 0.5f
Cm2 m2 vss 0.5f
Cm3 m3 vss 0.5f
Cs1 s1 vss 1f
Cs2 s2 vss 1f
Cs3 s3 vss 0.5f
.ends comp
