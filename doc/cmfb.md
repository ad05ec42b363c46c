# cmfb: common-mode sensing

cmfb holds the integrator output CM at vdd/2, which is 0.45 V at tt. Two NMOS differential pairs compare outp and outn with a reference node ref. Each pair has its own 20 nA tail mirrored from nstarve. The drains on the output side of both pairs join at sense, a PMOS diode, and the drains on the reference side join at cmc. XMcopy mirrors the sense current into cmc, XMfix sinks a fixed current from cmc, and what is left flows in the cmc diode XMcmc. fiota mirrors that diode 1:1 into one CM source on each CL node, against a fixed sink of the same size as XMfix.

If I_s is the output-side current of both pairs and I_t the sum of the two tails, the cmc diode carries I_fix + I_t − 2·I_s. With the outputs at ref, I_s is half of I_t and the diode carries exactly I_fix, so the CM source in fiota equals its fixed sink. A CM above ref raises I_s, which lowers the diode current twice over (once through XMcopy and once on the reference side), and the CM sources then pull less current into CL. For example, at tt one input device has a gm of 0.33 uS at 10 nA, so a 10 mV CM error changes each CM source by about 6 nA. The diode current can swing from zero up to I_fix + I_t (about 57 nA at tt), so the loop can push the CM up much harder than down. The pulsed output stage needs net source current at tt and ff_hot and almost none at ss_cold, which suits this range.

The reference is two long PMOS diodes in series from vdd to vss. Each sits in its own well with the bulk on its source, so equal currents give equal Vsg and ref is vdd/2 at every corner (0.405 V at ss_cold, 0.495 V at ff_hot). Because ref follows the supply, the CM also does. The CM settles 15 mV below ref at tt and 36 mV below it at ff_hot, because the finite loop gain must supply the output stage's net CM current there. At ss_cold it settles within 2 mV of ref.

## Sizing

| Devices | Size | Reason |
|---|---|---|
| Tails XMtailp, XMtailn | w=0.5u l=5u | 1:1 copies of the 20 nA nstarve reference, so cmfb's current follows the bias. The tail node stays 0.17 V or more above vss at ss_cold, against a saturation voltage near 0.10 V |
| Input pairs XMinp, XMrefp, XMinn, XMrefn | w=1u l=2u | weak inversion at 10 nA, gm/ID of 32/V at tt, 35/V at ss_cold and 28/V at ff_hot, so the loop gain hardly changes over the corners. 2 um² of gate area keeps the pair offset to a few millivolts |
| Sense diode and copy XMsense, XMcopy | w=0.5u l=2u | same size as the pstarve reference, moderate inversion at 20 nA |
| XMfix | w=0.25u l=5u | same size as fiota's fixed CM sinks. The narrow-width effect makes it carry 15 nA at tt (10 nA ss_cold, 21 nA ff_hot), not half of the reference, but it tracks the sinks |
| cmc diode XMcmc | w=0.5u l=2u | same size as fiota's CM sources, so the mirror is 1:1 |
| Reference diodes XMrefu, XMrefl | w=0.15u l=40u | 3 nA at tt (0.2 nA ss_cold, 12 nA ff_hot), a small share of cmfb's current |

cmfb draws 60 nA at tt, against about 81 nA for the previous inverter-based version, and at most 80 nA at ff_hot.

## Loop dynamics

The loop has one slow pole, CL (4.06 pF a side) at the output-stage nodes, which integrates the CM source current. Its transconductance gcm is 2·gm of one input device, so the loop crosses unity at gcm/(2π·CL), near 24 kHz at every corner. The non-dominant poles are at sense and at cmc, where the diode's gm of about 0.4 uS meets roughly 17 fF of gate and wiring. Together they take gcm down by 3 dB only at 3 to 4 MHz, so the phase margin stays near 88 to 89 degrees. The loop is therefore first-order, with a time constant of CL/gcm, about 7 us.

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| gcm per side, uS | 0.612 | 0.593 | 0.608 |
| loop crossover, kHz | 24.0 | 23.2 | 23.8 |
| 3 dB point of gcm, MHz | 3.74 | 3.16 | 4.00 |
| phase margin, degrees | 89.3 | 87.8 | 89.5 |
| ref, V | 0.450 | 0.405 | 0.495 |
| CM source current at balance, nA | 15.2 | 10.2 | 21.4 |
| cmfb supply current, nA | 59.9 | 47.8 | 79.8 |

These figures are from the schematic, in hand runs of the bench cmfb_loop with tools/sim at each corner (runs cmfb_loop_tt, cmfb_loop_ss_cold and cmfb_loop_ff_hot). That bench holds both sense inputs and both CM source drains at vdd/2 and reads the CM source current against an AC input. The phase margin is 90 degrees minus the phase that gcm has lost at the crossover.

## Ports

| Port | Direction | Description |
|---|---|---|
| outp, outn | in | integrator outputs, gate load only (one 1 x 2 um NMOS gate each) |
| cmc | out | gate node of the cmc diode. It rises as the output CM rises, and fiota's CM sources mirror its current |
| nstarve | in | gate of the 20 nA NMOS reference, for the tails and XMfix |
| pstarve | in | unused, kept so that integ_core and channel wire cmfb unchanged |
| vdd, vss | supply | 0.9 V analog supply |

## Measured figures (schematic)

| Figure | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|
| overshoot_pct | 0.87 | 2.35 | 9.56 | signoff sim cm_step at each corner, schematic |
| cm_step_mv (20 mV applied) | 19.66 | 19.76 | 18.80 | signoff sim cm_step at each corner, schematic |
| cm_out_v | 0.435 | 0.406 | 0.459 | signoff sim cm_step at each corner, schematic |
| icmfb_na | 59.8 | 48.5 | 79.3 | fiota_char by tools/sim, schematic |

cm_step applies a 20 mV step with 20 ns edges in series with both sense inputs, which the loop answers by moving the output CM 20 mV down. It filters the measured CM with a 0.5 us RC to remove the ripple of the pulsed output stage. When the CM moves less than 5 mV the bench prints 1000.

Note that at ff_hot the overshoot figure is residual ripple, not ringing. The filtered CM settles monotonically with a time constant near 7.5 us, but the input stage oscillates at 0.93 MHz there, and the 0.5 us filter only reduces the output stage's CM ripple from 10 mV to 3.6 mV peak to peak. The bench's peak and dip measures read that ripple as 9.6% of the 20 mV step (hand run of the same cm_step deck at ff_hot, with the waveforms written out).

## Open issues

The block list of "Beadle: specification" names inverter-based common-mode sensing, and "Beadle architecture" (Blocks and ports, Signal levels) describes cmfb as starved sense inverters whose trip point sets a 0.45 V CM. The sensing is now done by differential pairs against vdd/2, for the reasons under Design failures met, so those descriptions no longer match this block.

The CM follows vdd/2, so it moves with the supply (0.405 to 0.495 V over the three corners) instead of staying at 0.45 V. fiota's input CM in the integrator is set by the column and VREF, not by the output CM, so only the output swing headroom moves with it.

## Design failures met

The previous cmfb sensed the CM with two starved inverters on outp and outn and a self-biased replica inverter as the load on cmc, and it failed at ff_hot. The natural current of a sense device at 0.45 V spreads over about three decades from ss_cold to ff_hot, while the inverters were starved at 30 nA. At ff_hot all three inverters ran fully starved from 0.3 to 0.6 V, so cmc hardly moved and the CM stayed near 0.57 V whatever the disturbance (cm_step and ota_step printed 1000). At ss_cold the CM sat at 0.37 V on a steep part of the sense curve, and a 20 mV disturbance moved it by 72 mV. The cause was that both the CM level and the gain rested on an inverter trip point. The fix is the present design, where the level comes from the vdd/2 reference and the gain from tail currents copied from the bias.

Within that previous design, a first version used sense devices far stronger than the starve ceiling, so the sense current stopped depending on the CM between 0.4 and 0.5 V. A current-mode version, with the sense inverters feeding a diode that fiota mirrored, did not work either, because the sense NMOS sat in triode at the low diode voltage and took the sense current themselves.

The cmc transconductor of the previous design was a plain NMOS stack in fiota, whose current at a given cmc changed about tenfold between corners. In the present design fiota mirrors the cmc diode directly, and the CM source equals the fixed sink at balance because XMfix and the sinks have the same size.
