# Design failures

Each entry gives what failed, its cause and the fix. Entries are grouped by block, in the order in
which they were met.

## Bias and regulator

- **String follower out of headroom.** At ss, -40 C and 1.71 V, VREF came out 16 mV low and the
  regulator's rejection fell to 7.6 dB at 100 kHz. The pfet_01v8 threshold is 1.0 to 1.15 V at
  L of 0.5 um or more, too much for a follower comparing 1.23 V nodes. Fix: compare 0.8 of the
  bandgap with 0.8 of the string top.
- **Mirror ratios off by 20 %.** Mirrors from W = 4 to W = 32 suffered the narrow-width effect and
  put a 17 mV offset on VMID. Fix: unit widths of at least 8 um, and the NMOS output trimmed to
  W = 27 for its drain-voltage offset.
- **Disable switches leaking at 125 C.** Minimum-length PMOS switches leaked into high-impedance
  amplifier outputs, moving the bandgap by 6 mV and cutting its supply rejection to 22 dB. Fix:
  L = 1 um switches.
- **Second pole on the VREF tap.** A 4 pF capacitor on the tap put a pole near 0.8 MHz in the
  follower loop, so VREF overshot to 1.44 V at start-up and passed -18 dB of 5 MHz ripple. Fix: a
  100 kohm and 10 pF filter behind the tap.
- **Regulator error amplifier crossing at 3 MHz.** Its inductive output admittance cancelled the
  output capacitor at 5 MHz (22 to 26 dB rejection). Fix: a 20 kohm degenerated pair with 20 pF,
  crossing near 400 kHz.
- **Asymmetric fast pair.** One drain sat at VDD and one at the moving pass gate, so drain
  conductance turned ripple into pass current. Fix: a dummy diode on the VDD-side drain (+3 dB).
- **Ripple on the bias current.** Supply ripple on IB was multiplied by the 40x tail into the pass
  current (27 dB at ss_hot, 125 C). Fix: a 200 kohm and 2 pF filter, then four pass sections in
  place of three (34 dB).
- **Error amplifier load in triode.** A PMOS diode load with about 1.2 V of VSG at ss, -40 C put
  VREG 5 to 7 mV low. Fix: W = 64, L = 1 loads and the 20 kohm degeneration.
- **Current copies 2 to 3.5 % high.** Channel-length modulation at L = 1 against the 0.54 V string
  branch. Fix: L = 2 copies, now within about 1 %.
- **Fatal model check at ss.** A pfet_01v8 of W = 0.42, L = 20 falls in a bin with negative pclm.
  Fix: W = 0.5, L = 8.
- **No model bin above about 1010 um.** A single wide pass device stopped ngspice with "could not
  find a valid modelname". Fix: the pass device split into 600 um instances.
- **Bench reading a lost vector.** `$&vector` from the operating point was gone after the AC run.
  Fix: values kept in string variables. The sign of the bias power was also corrected.
- **VMID oscillating without its load.** Once the filter leaves preset, VMID carries only the off
  preset switches, and the follower oscillated at 102 to 146 MHz with 0.75 to 1.09 V peak to peak
  (0.32 to 1.41 V at worst), its mean falling to 0.79 to 0.82 V. This was run with the bias, the
  regulator and the released filter at tt, ss_hot and ff_cold, each at -40, 27 and 125 C
  (schematic). The benches passed because each kept 56 to 60 pF on VMID. The symmetric OTA relied
  on that load for its dominant pole, and without it the loop crossed at 220 to 300 MHz, beyond
  the poles of its current mirrors, with -40 to -44 deg of phase margin. Fix: 5 pF in series with
  about 500 ohm from VMID to ground, which gives 70 to 78 deg and 28 dB of gain margin unloaded at
  every corner and temperature. The regulator bench now releases the filter and holds VMID within
  5 mV peak to peak.
- **Bandgap fold at low supply.** The core start-up released on VBG through an NMOS threshold.
  DC sweeps of VDD up and down gave two states from 1.225 to 1.295 V at ff_cold (the low one at
  VBG of 0.42 to 0.58 V) and from 1.075 to 1.10 V at tt, and ngspice's gmin and source stepping
  failed on every oscillator deck at ff_cold. In the low state the bandgap amplifier is starved
  and balanced, since the arms carry no current below one VBE, while the start-up has let go.
  Fix: the start-up holds VGC low until a tenth of the core current passes 0.4 of the beta
  current.
- **Current threshold collapsing with the beta multiplier.** With standard PMOS in the beta
  multiplier, its current fell to 30 % at 1.1 V at tt and 57 % at 1.25 V at ff_cold, so any
  threshold taken from it let go in the low state and a fold stayed at 1.075 to 1.12 V at tt.
  Fix: lvt PMOS in the beta multiplier, whose VBN is within 11 mV of its final value from 1.0 V
  up at every corner. Its current rose by about 12 % and the bias power by about 6 %.
- **CMOS inverter in the start-up.** A pfet_01v8 with a threshold near 1.1 V at -40 C left the
  inverter's output at 0.42 V with a 1.5 V supply, too weak to drive the start-up switch. Fix: an
  NMOS with a weak long PMOS pull-up.
- **Lighter bandgap divider.** Four times the resistance under VBG, which would have made the
  sensed current mostly arm current, let VBG run high while the amplifier had no headroom, and
  the amplifier then latched out of regulation, a new fold at 1.50 V at tt. Fix: the divider was
  kept.
- **Start-up threshold too low under mismatch.** With the release at 0.35 of the beta current,
  two of 18 DC sweeps with the kit's mismatch models (seeds 2 to 8 at ff_cold, tt and ss at
  -40 C) still folded, by 60 mV of VBG at 1.135 V and 200 mV at 1.165 V, because the amplifier's
  offset delays the point where it takes over. Fix: 0.4 of the beta current, with no fold in the
  same 18 sweeps and the start-up still released at ff, 125 C in 20 mismatch samples.

- **Start-up timer on the full beta current.** The start-up flag FAST fell 0.81 us after EN,
  before VGV had slewed, so VREF still came through its 1 us filter. Fix: the timer capacitor is
  charged by half the beta current (FAST falls 0.79 to 1.73 us after EN over the corners).
- **Filter bypasses alone.** With only the VREF, IBFILT and ring filters bypassed, VGV still slewed
  about 8 pF on its 3 uA tail (about 2 us) and VMID slewed into the filter's 60 pF. Fix: while FAST
  is high the string follower's tail runs 8 times and the VMID follower's twice its current.
- **Regulator boost.** Without the IBFILT bypass VREG had not started 4.4 us after EN. A 9 times
  amplifier tail rang the outer loop and left VREG 1.4 % low when FAST fell at ss, -40 C (3.32 us
  from the ramp), a boost without shorting the degeneration was 0.6 to 1.6 us slower, and a boost
  without the extra fast-loop tail gave 3.1 to 4.3 us. Fix: 5 times the tail with the degeneration
  shorted, 2.94 us from the ramp at ss, -40 C (bias and regulator alone). A low-threshold VREF
  bypass switch injected enough charge to take VREF to 2.9 us, so the switch is a standard PMOS
  with a half-size dummy. CTRL floated near 1.42 V while EN was low, and VREG overshot to 1.75 V
  when VREF arrived, so CTRL is now pulled to ground while EN is low.
- **Bandgap offset multiplied by the taps.** Under the kit's mismatch models VREF spread from 1.04
  to 1.37 V over ten seeds (about 91 mV sigma). Larger devices in the old core gave 24.5 mV sigma,
  a new core (inputs at a third of each arm, arms at 4:1) with ordinary PMOS loads 12.9 to
  13.9 mV, and low-threshold loads with only the supply capacitor 4.2 to 5.6 mV but an oscillating
  core (-62 to -76 deg of margin, VREF ending at 1.26 to 1.33 V in the start-up bench). Two to six
  30 um units on VGC, or a smaller pair, did not restore the margin within reason. Fix: a Miller
  capacitor of about 1 pF from VGC to VBG, 7.8 to 8.3 mV sigma (biasmismatch at every corner).
- **Slower core after the offset fix.** The compensated core settles about twice as slowly (VBG
  within 0.2 % in 2.85 us at tt and 8.1 us at ss, -40 C after a 1 us ramp, against 1.77 and
  2.40 us before), which put the start-up from EN at ss, -40 C at 3.83 us (VREG last) against
  2.76 us before it (settle bench, extracted ring). On 3594b9d the same bench read 4.79 us from EN
  and 5.05 us from the ramp at ss, -40 C, VREG last and VREF at 4.06 and 4.50 us. Fixed by the
  five changes below. With them the bench reads 3.01, 2.88 and 2.72 us at ss_hot, 2.59, 2.47 and
  2.33 us at tt and 2.18, 2.11 and 1.95 us at ff_cold at -40, 27 and 125 C (`signoff sim` on
  c316749, worse of EN and the ramp, always the ramp), with VMID or the ring's frequency last.
- **Bandgap amplifier starved and lagging at start.** While VBG is below about 1.1 V the pair's
  inputs, a third of the way up the arms, leave its tail in triode, and ARMB, on about 80 kohm and
  the pair's gate, lags VBG. The amplifier kept pulling VGC down until VBG passed about 1.36 V, so
  VBG overshot to 1.41 to 1.46 V and came back with a time constant near 0.4 us (bias and regulator
  alone with a 1.15 kohm load, schematic, ss, -40 C). Four attempts failed there. Four times the
  tail while FAST is high made the core oscillate between 0.80 and 1.69 V, and twice the tail still
  rang at about 1.3 MHz. Fast low-threshold loads (L 1, W 4) switched across the mirror while FAST
  is high kept it stable but moved VBG by 3 % through their drain-voltage offset, and any tail
  boost moved VBG by 0.25 to 0.5 % between the two tails, which the slow loop then had to remove.
  0.5 pF from VBG to ARMB alone cut the overshoot to 1.30 V but left a tail of about 1 us, and 3 to
  7 pF on ARMA to match the two lags put VBG's settling at 4.3 to 5.9 us. Fix: twice the beta current
  in the tail at all times, with about 0.25 pF across XR4 (XC5). A 0.5 mV step of the amplifier's
  offset settles within 2 % in 0.65 us against 1.34 us, and VBG comes within 0.2 % 1.7 us after EN
  and 2.3 us after the start of the ramp, against 3.3 and 3.9 us (the same decks). The larger tail
  raises VBG by 0.5 to 0.7 %, which XR12 takes back (97.07 to 100.35 um). DC sweeps of VDD from 0 to
  2 V and back show no second state at any corner at -40, 27 and 125 C (at most 0.33 mV between
  the two sweeps), and VREF stays within 1.1817 to 1.2233 V over the ten mismatch samples at each
  corner (biasmismatch, sigma 10.3 to 11.1 mV against 8.0 mV at ss_hot before). The wider sigma
  comes from a new draw of the samples, since devices were added: the same netlist with the old
  tail and no XC5 gives 11.3 mV at ss_hot. The doubled tail and the boost bias below raise the
  bias's power from 0.24 to 0.42 mW to 0.25 to 0.44 mW (biasreg at every corner and temperature).
- **Boost charge on VBN.** When FAST fell, the drains of the follower boost mirrors collapsed, and
  their gate charge pulled VBN down by 22 mV and the bandgap amplifier's tail with it. VBG dipped
  2.5 % and took about 1 us to recover. Fix: the boost mirrors hang on their own copy of the beta
  current (VBNF), and VBG no longer moves when FAST falls.
- **String follower offset with its boost.** With 8 times the tail while FAST was high, the
  follower's offset moved VREFRAW by about 0.4 % between the two tails at 125 C, and VREF took
  that step through its filter after FAST fell. Fix: 4 times the tail (VREF 2.85 to 2.67 us and
  VREG 3.78 to 3.66 us from the ramp at ss, 125 C, bias and regulator alone).
- **Regulator boost charge on IBFILT.** The collapse of the regulator's boost tail drew IBFILT down
  by about 4 mV, and IBFILT, with about 8 pF of gates behind 196 kohm, took about 2 us to recover
  and moved VREG by up to 1 %. Fix: the boost tail is mirrored from IB (VREG 2.78 to 2.35 us from
  the ramp at ss, -40 C, bias and regulator alone). ldoload at ss, -40 C is unchanged (29.02 and
  30.39 dB at 1.0 and 1.2 mA, 213.6 mV of dropout at 1.2 mA).
- **Start-up flag too short when hot.** The timer runs on the beta current, which rises with
  temperature, so at 125 C FAST fell before the regulator's outer loop had settled, and VREG took
  3.66 us from the ramp at ss, 125 C. Fix: 0.4 of the beta current in the timer in place of half.
  The worst over tt, ss_hot and ff_cold at -40, 27 and 125 C is then 2.96 us (VMID from the ramp
  at ss, -40 C, bias and regulator alone).
- **Ring current raised by the new core.** The mismatch repair's core runs about 3 % more current,
  and the copy of it in IB_RING rose from 20.30 to 20.93 uA at tt, 22.35 to 22.80 uA at ff_cold
  and 18.89 to 19.68 uA at ss_hot (bias operating point, schematic). Band 15 at VMID at ff_cold
  then gave 678.6 MHz, 6.2 counts above 640 MHz against BANDTOL's 6, so the model raised the
  calibration error there and printed no loop_bandwidth, phase_margin or lock_time at ff_cold (CI on
  3594b9d). Fix: XM46 at W = 67.5, which gives 20.46, 22.31 and 19.25 uA with the start-up
  repairs above.

- **Regulator dropout and light-load rejection at -40 C.** At ss, 1.71 V and -40 C the regulator
  falls 1 % at 213 mV above VREG at 1.2 and 2 mA alike, and rejects 29.0 dB at 5 MHz with 1.0 mA.
  Three attempts on a copy, each judged by ldoload at that crossing, were reverted. Low-threshold
  PMOS loads on the error amplifier (L 1, W 64) moved the dropout to 63 and 91 mV but the rejection
  to 27.0 and 28.4 dB at 1.0 and 1.2 mA and VREG up by 17 mV. The same loads at L 2 and W 128 gave
  37 and 64 mV of dropout but 28.2 and 29.6 dB. Twice the fast loop's tail current took the
  rejection to 9 dB. Not fixed: the amplifier's pair runs out of headroom under its loads at
  -40 C, and lowering the loads' threshold costs rejection at the ring's load.

## Oscillator

- **No tuning with standard PMOS.** pfet_01v8 has a threshold of 0.95 to 1.0 V at L of 0.3 um or
  more, which left the control device no headroom on a 1.4 V supply (0.4 %/V). Fix: low-threshold
  PMOS in the stages and the control mirror.
- **Charge sharing on separate rails.** Starving devices of 20 um^2 put about 100 fF on each
  stage's rail, and the tuning fell to 3 %/V. Fix: one shared starved rail for the three stages.
- **Control device in triode.** In the tail, with the rail near 0.3 V, the VCTRL device gave
  2 %/V. Fix: a degenerated device feeding a PMOS mirror, then its own NMOS mirror into the tail.
- **Compressed gain at high VCTRL.** Standard NMOS stages let the rail reach only 0.2 V. Fix:
  low-threshold NMOS at L = 0.3 um.
- **Half gain at the bottom of the window.** A standard control device was in subthreshold from
  0.45 to 0.6 V. Fix: a low-threshold control device with degeneration.
- **Frequency read 8 % high.** About 2 pF of gate on the fixed tail's IB node settles over 30 ns.
  Fix: figures from 40 ns on, and the control current on a mirror of its own.
- **Duty cycle of 59 %.** A tap inverter returned to VSS read a swing from 0.3 V to VREG. Fix: a
  copy of a stage as the tap, on the same rail (47 to 48 %).
- **Corner coverage.** The first bank covered 622 to 1033 MHz at tt but reached only 886 MHz at
  ss_hot and 725 MHz at ff_cold. Fix: a 2.0 um bank unit and a smaller fixed capacitor.
- **ngspice deck traps.** A `*` after a device on the same line is not a comment, a `.meas from=`
  cannot take another measure, and `.meas param=` results are not seen in a `.control` loop.

- **Even bank steps from capacitor weights.** The period is linear in the bank bits (a fit over
  the 16 codes leaves under 0.01 ps at every corner), so adjacent steps shrink as the period grows
  whatever the weights. The best four weights for a span of 2.4 give 3.7 to 8.5 % on the schematic,
  and 2.6 to 9.8 % on the extracted ring, where bit 0 lost weight to the wiring (0.061 of the base
  period against 0.085). Not fixed: even steps need a bit that scales the tail current too.
- **More fixed current for range.** XMNF at 490 um with the tuned tail at 7.5 times gave 18 %/V at
  ss_hot, because the frequency rises only as about the 0.5 to 0.6 power of the current. Fix: more
  of the current moved to the tuned tail (6 times, from a 10 kohm control branch).
- **Slow control mirror.** A tuned mirror of 8.5 times from a 20 kohm branch left about 3 pF on
  CTLN settling slowly, and sweeps read 1.7 % apart at the same point. Fix: 10 kohm and an 80 um
  XMND.
- **Count window too short for the slowest band.** A 12 ns window fails below about 417 MHz, and
  band 15 at ss_hot runs near 350 MHz on the layout. Fix: 16 ns windows.
- **Band table lagging the faster control.** The re-sized ring tunes about three times as fast,
  and each point lagged the sweep by up to 2 % (band 1's top segment at ss_hot read 15.6 %/V
  against 19.3 %/V). Fix: the settling waits before each count doubled.
- **Time step of the band table's second run.** The table's second run (bands 7 to 15) took its
  step from band 7 at 1.30 V, the fastest of the run in a monotonic bank. With the capacitors of
  bits 0 and 3 swapped (the planted fault), band 8 ran faster, the period tool refused its 29.9 ps
  step as over a fiftieth of the period, and ringbands gave no figure, so the fault was not caught
  by its row (CI on 879bce6). Fix: the step comes from the faster of bands 7 and 8, since every
  band from 8 up holds bit 3.

- **Band table slow at the start of a run.** Cut into four runs of four bands to run side by
  side, the table read band 4 at ss_hot 0.6 to 1.1 % below the same band swept after four others,
  and band 5 up to 1.0 % low, falling to 0.2 % about 1.8 us into the run. The reach margin at
  ss_hot went from 0.44 % to -0.24 %. Fix: two runs of eight bands side by side, as the bands
  were split before, both at band 0's time step.

- **Tuning gain at ss_hot, fixed tail in triode.** At band 1 the rail falls from 0.24 to 0.11 V
  over VCTRL 0.55 to 1.20 V, because the rising edge is not starved and the added tail current
  widens the swing. XMNF then leaves saturation and gives back 40 uA of its 402 uA. Attempt: XMNB
  and XMNF twice as wide at the same ratio of 22. Result on the schematic: the lowest gain at ss_hot
  went from 15.1 to 15.7 %/V, because most of the shortfall came from the regulator (below). On
  the drawn ring alone (ring_band_overlap) bands 14 and 15 then met at 1.30 V, -0.7 % of overlap
  at tt and ss_hot, since bit 0's step fell to 0.5 %. Fix: the tail back at 440 um, with the
  dummy load below.
- **Tuning gain at ss_hot, regulator sag after a current step.** The ring's supply current
  followed VCTRL, and the regulator's slow loop takes about a microsecond to correct a load step.
  A step of VCTRL from 0.55 to 1.20 V sagged VREG by 42 mV, still 7 mV low after 1 us, and the
  frequency follows VREG at about 0.6 % per 10 mV. With 40 to 90 ns at each point, the bands swept
  downward read 4 to 6 %/V under those swept upward: band 1 read 13.6 %/V near 1.20 V on the
  extracted ring and tunes at 22.8 %/V settled (schematic, 600 ns a point). The same lag put a
  pole of the regulator into the ring's gain near the loop's bandwidth, which the model does not
  hold. Fix: a dummy load (XMNK, XMPC3, XMPY, XMPZ) draws from VREG what the tuned tail does not,
  so the ring's supply current no longer depends on VCTRL. Schematic: 21.9 %/V at ss_hot and
  35.8 %/V at ff_cold, with the ring at 1.0 to 1.2 mA against 0.45 to 0.92 mA.
- **Even band steps with a current-scaled bit.** Attempt: band bit 3 scaled every tail current by
  2.35, with three binary capacitor bits serving each half. Result on the schematic: the step from
  band 7 to 8 was 11.0 % at ss_hot and 22.0 % at ff_cold, because the period follows the current
  more closely at ff_cold, and the slow half tuned 10 to 15 %/V faster than the fast half.
  Reverted. Even steps are still open: a fifth bit (smaller steps overall) was not tried.
- **Even bank steps from the extracted bit weights.** With four summed bits the largest step is
  smallest when the first step of every bit (from codes 0, 1, 3 and 7) is the same, and that fixes
  the weights for a span S = T(15)/T(0). At that bound the steps run 3.2 to 6.2 % at S = 2.0
  (weights 1 : 2.06 : 4.25 : 8.77), 3.5 to 7.4 % at 2.2 and 3.7 to 8.5 % at 2.4, against equal steps
  of 4.7, 5.4 and 6.0 %. Attempt: the bits sized from the extracted ring's weights at VCTRL 0.875 V
  (vco bench in the CI run on 1249033), fitted over the 16 codes at each corner. They came to 1 :
  2.26 : 4.93 : 10.27 at tt, because each weight falls short of its capacitor by 1.0 fF at ff_cold,
  1.7 fF at tt and 2.5 fF at ss_hot. Squares of 2.33, 3.32, 4.74 and 6.77 um replaced 2.2, 3.25,
  4.75 and 6.9 um, with the switches scaled alike. Result on the extracted ring (`signoff sim
  signoff/haifrac.toml vco` at each corner): weights of 1 : 2.09 : 4.36 : 8.79 at tt, and the
  largest step fell from 8.84 to 7.50 % at tt, 9.15 to 8.06 % at ss_hot and 8.89 to 7.25 % at
  ff_cold, against bounds of 7.20, 7.79 and 6.47 % for spans of 2.17, 2.28 and 2.04. The smallest
  step rose from 2.75 to 3.14 %. Every vco row and ring_band_overlap held, and the reach margin rose
  at every corner. ff_cold stays furthest from its bound because the kit's low capacitance corner
  has almost no fringe capacitance (0.03 against 0.19 fF/um at tt), which makes the small bits
  lighter there, so one set of sizes cannot sit on the bound at all three corners. Not fixed: at the
  span the corners need, summed capacitor bits cannot step evenly, and even steps need a
  thermometer-decoded bank or a current-scaled bit.
- **Control lag at the low end of the window.** CTLP and CTLN carry about 2 and 5 pF of gate and
  run on a few microamps at VCTRL 0.55 V, so a VCTRL step reached the frequency late. The mean
  delay of the frequency step for a 20 mV step through the filter's 10 kohm (band 8, schematic) was
  24.3 ns at tt and 0.55 V and 11.7 ns at 0.94 V. Attempt: a standing current taken from IBF and
  drawn from CTLP, so that both control mirrors carry it, with XMNF narrowed by the same current
  times the 6x mirror ratio and XMNK widened by the half that XMPC3 returns. With 2x IB (40 uA) the
  delay on the schematic fell to 9.2 ns at tt and 0.55 V, 11.5 ns at ss_hot and 0.55 V and 10.9 ns
  at ss_hot and 0.90 V, and on the extracted ring from 29.3 to 12.5 ns at ss_hot and 0.55 V. 3x IB
  gave 7.9 ns at tt and 0.55 V, and 2x IB pushed into CTLN from IBP (CTLP left alone) gave
  13.2 ns. Every version cost gain at the top of the window at ss_hot: band 1 between 1.10 and 1.20 V fell from 18.4 to 16.2 %/V with 2x IB and to 15.2 %/V with 3x IB on
  the schematic, and from 18.7 to 16.4 %/V on the extracted ring, against a vco gain row of 17 %/V
  whose margin at ss_hot is 3.2 %/V. The standing current cannot exceed about 3.7x IB, where XMNF
  reaches zero width. Not fixed: below 8 ns the mirrors need less gate area as well as more current.

- **Band 0 read again 0.33 % faster (vco_band0_repeat missed).** The band table now starts every run
  from a 2.5 us warm state of its first band and point and reads band 0 again at the end of its
  run. At tt band 0 at 0.45 V read 985.84 MHz first and 989.09 MHz again (0.33 %), at ss_hot
  866.01 and 867.91 MHz (0.22 %), at ff_cold 1131.41 and 1135.78 MHz (0.39 %), against the 0.05 % of vco_band0_repeat (vco bench, `signoff sim`
  at each corner, extracted ring). Read from decks outside CI at tt, started from the same warm
  state: band 0 alone still drifts from 985.84 to 985.98, 986.11 and 986.39 MHz at 0.1, 0.5, 1.0
  and 2.0 us (+0.055 % over 2 us), and the same with a warm deck at the table run's own time step,
  so the step is not the cause; a switch to band 6 for 300 ns and back moved band 0 by only
  +0.02 to +0.03 %; VREG, the tail's bias, the control mirror and the starved rail hold their
  averages. What moves is the average of the bank's bottom plates behind switches that are off
  (band 0 holds every bit off): 0.178 to 0.200 V over 2 us on the largest bit. Those plates have no
  DC path while their NMOS switch is off, so they charge slowly through the switch's junction and
  leakage, and the bit's series capacitance, and with it the frequency, moves over microseconds
  after any change of band. Not mended here: a defined level on each off plate (a pull-up that the
  bit's own switch signal turns on) is a change of the drawn ring cell, left for the ring's next
  cell; vco_band0_repeat stands in `signoff/pending` with these figures.

## Phase detector, pump and filter

- **Up current falling at the top of the window.** 46.7 uA at VCP = 1.30 V at ss_hot. The
  regular PMOS needed about 1.25 V of gate drive. Fix: low-threshold source of W = 240, L = 4 and
  W = 10 switches (49.4 uA).
- **Amplifier input range.** A regular PMOS pair works only below about 0.45 V and an NMOS pair
  only above about 0.8 V. Fix: low-threshold pairs, NMOS and PMOS halves in parallel.
- **Sink drift of 3 to 4 %.** A plain L = 4 NMOS sink across the window. Fix: a low-voltage
  cascode, now flat within 0.3 %.
- **Pump bench mis-measured.** Holding only UP or only DN rails the steering node, which disturbs
  the mirror gates for about 100 ns. Fix: 1 us phases averaged over the last 300 ns.
- **Abort at ff_cold.** An nfet with 3 um fingers (W = 6, nf = 2) stops with "u0 at current
  temperature is not positive". Fix: W = 5, nf = 1 for the C1 preset switch.
- **Timestep too small** at a DIVR source edge with a 2 ps print step. Fix: 5 ps.
- **Reset overlap of 546 ps.** L = 0.5 delay inverters. Fix: a minimum-length pair (263 ps at tt).
- **Bench comparison redirected to a file.** `let x = a > b` redirects in ngspice. Fix: `gt` and
  `lt`.
- **Preset bench passing with a dead bias.** It printed 1.4 mV with VMID at 7 mV. Fix: the figure
  is printed only with VMID between 0.8 and 0.95 V.
- **Preset bench window before the bias settled.** The first count was placed 1 us after
  power-up, when VMID was still near 0 V. The bias needs 2 to 4 us. Fix: the count is placed after
  the sequence's start-up wait and preset, read from the sequencer's constants.
- **Pump currents that depended on the bench's timing.** Segments of one phase offset at a time
  (2 and 4 ns late, then early) gave a down current of 40 uA with 20-cycle segments and 32 uA with
  12-cycle ones, against 50 uA at DC, because the steering node VX drifts with the net charge and
  had not settled. Fix: the offsets alternate every cycle, so the net charge is near zero as in
  lock, and each cycle's charge is integrated (50.2 and 49.2 uA at tt).
- **Band table lagging the control steps.** With 18 ns before each count, the vco bench read band 7
  at tt up to 0.46 % away from a sweep that waits 400 ns at each point, and the gain between the
  lowest points 8 % low. The control mirror carries a few microamps at 0.45 to 0.55 V and settles
  with a time constant of about 30 ns there. Fix: waits of 45, 40, 30 and 22 ns at 0.45, 0.55,
  0.65 and 0.75 V and 18 ns above (within 0.3 %).
- **Ring drift of 10.6 % over temperature.** With the real bias and regulator, band 7 at VCTRL
  0.875 V runs at 778.2 MHz at -40 C, 749.9 MHz at 27 C and 695.7 MHz at 125 C (tt), against the
  1.5 % that the search's reach allows. IB_RING is a copy of the reference string's current, VREF
  over res_high_po, with no PTAT share. At ss_hot band 0 reaches only 896 MHz at 1.30 V. Fixed in
  part: three quarters of IB_RING now come from the core current (see below).
- **PTAT share sized on the wrong core current.** The share was sized for 8 uA in the core device,
  but the core also feeds the string follower's divider and carries 17.5 uA. The first share gave
  about 30 uA and band 7 at 959 MHz. Fix: sized from the measured current per micrometre.
- **Core copy only partly PTAT.** A copy of the core gate current rises only 1.17 times from -40 to
  125 C, since about 10 uA of the core current is VBG over a resistor. Fix: 0.77 of IB_RING from
  that copy, which holds band 7 at VMID within 0.06 % at tt.
- **No share holds every band.** The ring's change from -40 to 125 C moves with the band code by
  about 8 % (band 0 to band 15) at every corner, and ss and ff sit about 7 % apart. Each tenth of
  IB_RING moved onto the core copy raises the change by 1.3 to 1.7 %. Not fixed: the hold needs the
  bank or the tuned tail compensated too.
- **Loop gain of the re-sized ring.** The extracted ring tunes at 28 to 46 %/V at the lock points,
  about three times the first cut, and with the first cut's R1 of 21 kohm the model's crossover sat
  at 1.29 to 2.03 MHz with 47 to 50 deg of margin, with ICP at its lowest code. At ff_cold 640 MHz
  lay 4.7 counts beyond band 15 at VMID and the reset BANDTOL of 3 refused it. Fix: R1 of
  10.5 kohm with the same C1 and C2, found by rerunning the model on the measured blocks with R1
  scaled (0.756 to 1.250 MHz and 59.3 to 61.8 deg on the model bench in CI), and BANDTOL reset to 6.
- **Pulse charge misread at 200 ps steps.** The pump bench read 8.4 % between a 3 ns up and down
  pulse at VCP 1.30 V at tt, against 2.0 % at steps of 25 ps or less. Fix: the pulses get their own
  short run with a 25 ps step.
- **Time step too small on the pulse run.** With a 20 ps step ngspice stopped on the down pulse's
  breakpoint, first at a current-sensing node with a gain of 1e6, then at the trim pump's held
  source. Fix: currents read from the held sources directly, with a 25 ps step.
- **Decks rerun outside signoff without the run folder's settings.** Without `ngbehavior=hsa` from the run
  folder's `.spiceinit`, ngspice reads W as a finger's width, and the trim currents came out out of
  order. Fix: a deck rerun outside signoff takes the run folder's `.spiceinit`.

- **Standard-threshold preset gates.** At ss, -40 C and 1.71 V a 1 um device passing 0.875 V
  measured 228 kohm um (NMOS) and 2400 kohm um (PMOS), so 3.5 kohm needed an NMOS of about 65 um.
  Fix: low-threshold transmission gates, at most 1.9 kohm.
- **Dummies and a delayed NMOS turn-off on VCTRL.** Half-size dummy gates on VCTRL made the release
  dip worse (-6.4 mV at tt, -10.6 mV at ff, 125 C, against -5.4 and -7.0 mV), since the dip is
  VMID's own disturbance coming through the PMOS. A second inverter, so that the NMOS turns off a
  delay after the PMOS, cut the settled step at tt from -0.15 to -0.02 mV but raised the
  excursion at ff, 125 C to +9.5 mV. Both reverted.

## Ring layout

- **Shorted nets.** The first LVS found VREG shorted to VSS, BAND3 to BAND2 and most nets merged:
  the metal1 bars ran the full width of each device cell and touched the next cell's bars. Fix:
  each bar is only as long as its strips and columns need.
- **Heavy stage nodes.** With every net in one channel above bottom-aligned devices, the stage
  nodes carried 33 to 45 fF. Fix: the devices hang from a common top edge, only the stage nets
  run above them, and the static nets run below the VSS rail (23 to 32 fF).
- **Long feedback.** With the stages in order, stage 3's feedback crossed stages 1 and 2 (31.7 fF
  against 22.6 fF). Fix: stage 1 mirrored, which gives 29.0 fF. In one row a stage node always
  spans two stages.
- **Picture of zero height.** `LayoutView.save_image` with a height of 0 failed. Fix: the height is
  taken from the cell's aspect ratio.
- **Latch-up distance on a wide PMOS.** The dummy load's XMPZ (14 fingers, 18.35 um of p-diffusion)
  had its well tap at one end, and DRC reported LU.3 (p-diffusion over 15 um from an n-tap). Fix: a
  PMOS that wide gets a second tap at its far end.

- **Tail gates on the filter node.** With XMNF and XMNK straight on a filter of about 120 kohm and
  two 30 x 6.77 um MIMs (poles of 212 to 282 kHz), the ring's own gate-drain charge knocked the node
  about 20 mV off whenever the ring started or moved: 13 % off in frequency 0.1 us after the
  operating point, 0.6 % after 2 us, and ring_band_overlap read -9.9, 29.9 and -16.3 % at tt,
  ss_hot and ff_cold. Fix: the filter node drives one small gate, whose copy returns through a
  PMOS mirror to a diode on the tail's gates, and the period then holds within 0.04 % from 0.1 to
  2.9 us.
- **One source column on each stage PMOS.** It left 10.9 ohm a stage in the column against 1.9 ohm
  along the new metal4 strap. Fix: three columns in the same cell width.
- **Strap vias at the wrong margins.** The first strap layout failed m3.4, via3.4 and the 0.4 um
  spacing of wide metal4. Fixed before the checks.

- **Bias filter's return mirror.** The ring's bias filtered inside the ring, with the filtered copy
  returned to the tail's diode through a low-threshold PMOS mirror, cut the supply bench's jitter
  from 55.9, 34.8 and 74.1 ps to 8.4, 12.7 and 20.4 ps (tt, ss_hot, ff_cold, CI run on 502e90b),
  but the copy raised the fixed tail's share when hot: the drift of band 7 from -40 to 125 C rose
  from +4.1 to +7.9 % at ss_hot, the lowest gain there fell from 20.9 to 17.2 %/V, Kvco/N to
  8.6 MHz/V, and the model's crossover at 960 MHz at ss_hot to 0.658 MHz, under loop_bandwidth's
  0.7 MHz. The filter, its FAST port and the metal4 straps were taken out again, and wait for a
  return path that holds the tail's share over temperature.
- **Drain voltages of the return mirror.** The hot rise of the tail's share came from the copy's
  drain voltages. At DC, with the ring alone at ss, 20 uA into IB and VREG at 1.40 V, the return
  carried 19.31, 20.02 and 20.79 uA at -40, 27 and 125 C. The low-threshold PMOS diode's VSG fell
  from 0.83 to 0.59 V over that range, so the copy's drain IBP rose from 0.58 to 0.81 V while
  XMNB's fell from 0.71 to 0.62 V, and XMPH against XMPG saw the same difference, so the two
  channel-length errors added. The FAST switch leaks under 1e-24 A at 125 C. Fix: each pair is
  cascoded by a lower-threshold device on the pair's own gate, low-threshold NMOS over XMNB and
  XMNG and low-threshold PMOS in wells of their own under a standard-threshold XMPG and XMPH, so
  both drains of a pair sit at the same voltage. The copy then carries 19.80, 19.86 and 19.94 uA at
  ss and holds within 0.6 % at tt and ff. Runs on 25b57e1 (`signoff sim`, extracted ring) gave
  9.77, 13.83 and 19.85 ps on the supply bench at tt, ss_hot and ff_cold. At ss_hot band 7 drifts
  +4.84 % from -40 to 125 C, the lowest gain is 19.06 %/V, the reach margin 0.88 % and the model's
  crossover at 960 MHz 0.658 MHz, against +4.35 %, 18.60 %/V, 0.74 % and 0.673 MHz on 3594b9d
  without the filter. loop_bandwidth at ss_hot is missed with or without the filter, because the
  ring without it now tunes at 18.60 %/V there against 20.9 %/V on 7078c2e. The filter costs 2 %
  of that crossover: the copy sits 0.3 to 1 % under IB, so band 1 runs slightly slower and locks
  960 MHz at 1.005 V against 0.990 V, where the gain is lower. Every vco row holds at tt and
  ff_cold (lowest gain 30.9 and 35.9 %/V), and ring_band_overlap reads 64.4, 45.6 and 73.0 %. The
  copy adds about 37 uA to the ring's supply current, which reaches 1.24 mA at ff_cold, above the
  1.2 mA at which the regulator's ring rows are judged. With the planted fault that leaves out the
  filter's capacitors the supply bench reads 225 ps at ff_cold (`signoff sim` on fb3330d with the
  patch), so the fault is caught. On the merged design, with the bandgap's start-up repairs and
  XM46 at W 67.5, loop_bandwidth at ss_hot is met: 0.799 to 0.884 MHz over the three targets
  (model bench, `signoff sim` on ddb113c and again on 391be82, extracted ring).

## Divider

- **Cell 4 running free in bypass.** With the usual range-extension OR (MODIN3 = MODOUT4 or not
  P4), cell 4 keeps dividing while bypassed and comes back at an arbitrary phase, so a change from
  8..15 to 16..31 could give a wrong first period (128 such pairs in a cycle model). Fix: P4 drives
  cell 4's MODIN and its modulus flop holds while MODIN is low, so cell 4 parks and resumes in
  step. No separate extension gate is needed.
- **Old and new words mixed.** Retiming cell 1's MODOUT put the CKDIV edge on the same CKINT edge
  on which cell 1 reads P0, so P0 of the old word met P1..P4 of the new one. Fix: the retimer
  samples cell 3's MODOUT, which leads every P read by three CKINT cycles.
- **Modulus master as an enabled latch.** It was open while CK was low and MODIN high, and latched
  the state bit when P4 fell with CKQ low. Cell 4 parked low and P = 8, 9 and 15/17 gave no CKDIV.
  Fix: the master is a mux (AOI22) of the state and MODOUT, an edge-triggered flop in effect.
- **Keepers too strong at ff_cold.** L = 1 um keepers held cell 3's node at 0.75 V against its
  three-high PMOS stack. Fix: keepers of L = 2 (PMOS) and L = 4 (NMOS).
- **Falling-edge clocking.** Clocking each cell on the falling edge of the previous cell's state
  broke the ratios in the cycle model. Fix: cells clock on OUT rising.
- **Sequence check miscounting.** The bench counted a -2 uV flop reading as a failed measure. Fix:
  the guard is at -0.5 V.
- **Stall with a late P.** A test with P delayed past its window stopped for good. When P4 falls
  after cell 4 has taken its modulus, cell 4 parks with its modulus low, cell 3's modulus holds
  low and CKDIV stops, and the modulator, clocked by CKDIV, never changes P again. Fix: none in the
  circuit. P must settle within 3 CKINT cycles of the CKINT edge on which the retimer raises
  CKDIV, and the divider bench prints p_settle_ns against p_window_ns. A start holds P at 16,
  which restarts the chain from any state.

## Modulator

- **Icarus syntax errors.** `'{default: '0}` on unpacked arrays in `always_ff`, and part-selects
  of a local in `always_comb`. Fix: `for` loops, and the stages as continuous assigns.
- **One-bit carries break the HK stage.** With a = 3, stages 2 and 3 take a residue of up to
  M - 1, so the sum reaches 2M + 1 and the carry can be 2. Period and mean failed at 4 to 8 bits.
  Fix: two-bit carries with a feedback of 3 times the carry.
- **RTL test blind to the carry of 2.** A one-bit-carry mutant passed, because the event comes
  about once a period at 20 bits. Fix: a 6-bit instance run over whole periods.
- **Conventional MASH never back at its start state.** The zero carries are off the cycle. Fix:
  the period is counted from a state taken after a transient.
- **Cosim bench sampling P at its clock edge.** A race read P one cycle late. Fix: P read at the
  falling edges.

## Loop benches

- **CI over 100 minutes.** On 78f73e8 `bash .ci/run` took 6140 s on 8 cores. The vco, model and
  loop benches each made the same band table of the extracted ring at every corner, the loop's
  three transistor-cycle decks ran one after another, each first failing its operating point at
  ff_cold, and with eight jobs the loop bench at ff_cold waited for a free one. The faults rerun
  the model's band tables as well. Fix: one table a corner, kept under build/vco_tables by a key
  of everything its decks read, which the other benches and the faults' copies reuse; the three
  decks side by side; the pump and filter runs beside the ring sweeps; nine jobs; the ring's
  configuration beside the synthesizer's. Result: 2487 s on 22fb701, still over the aim of about
  30 minutes, set by the three band tables (about 19 minutes at tt with every bench running) and
  the loop bench that waits for them.

- **Reset of the modulator never applied.** A reset that is low from time zero gives the
  asynchronous flops no edge, so P stayed unknown and the divider stopped. Fix: the wrapper drives
  a reset edge at 1 ps.
- **Vector order of d_cosim.** The first node of a bridge vector is the most significant bit of
  the Verilog port. The behavioural divider first counted the start input. Fix: vectors listed
  most significant first.
- **Phase offset of 0.9 UI in the behavioural loop.** d_cosim delays its outputs by 1 ns unless
  told otherwise, and the measured DIVR came late by that much. Fix: `delay` set on the model.
- **Divider stalled before the modulator's first clock.** The Verilated wrapper gives P = 0 until
  the first CKDIV edge, and the divider chain can stall when it starts with P4 low, so that edge
  might never come. Fix: the wrapper holds its output at 16 until that edge.
- **Preset correction dropped.** A second pre-run at the preset corrected by the core's own
  frequency fell back to the transient operating point at tt (band 5, 0.836 V) and ran for over
  20 minutes, while the first had converged by gmin stepping. Fix: one pre-run at the swept preset;
  its frequency error is printed, and the loop pulls in from it.
- **Oscillator sweep at ff_cold.** Gmin and source stepping fail there, with or without a kick,
  with nodesets on the ring and the references, or with a shunt on every node, and the transient
  operating point took about 12 minutes a sweep point. Not mended: the fallback is cut to 2 ns,
  and the bench fails at ff_cold with that message.
- **Operating point of the loops.** With a kick of `.ic` on a ring node and a clock on an adc
  bridge, gmin and source stepping failed, and the transient operating point did not finish in
  ten minutes (the intermediate loop, and the whole loop at tt in band 5). Fix: no kick in the
  loop decks, since the ring starts by itself within 10 ns, and a 0.3 to 1.5 V window on the
  intermediate loop's bridge.
- **A long bench edited while it ran.** bash reads a script as it goes, so an edit during a 40
  minute run broke the end of that run. Fix: the bench bodies are one block, read whole before
  they start.
- **Release on a divided edge.** In one intermediate run the predicted CKDIV edge fell 0.1 ns
  after the enable, so the phase detector missed it and saw the reference first: a 15 ns up pulse
  in place of the 5 ns step, and a slipped cycle. Fix: the enable is placed 3 ns before the first
  CKDIV edge after release, and the reference 5 ns after it.
- **Whole loop never locked.** The ring sweep counted periods from 10 to 35 ns, while the ring's
  bias node was still settling from the operating point, and read 7.4 % fast. Band 7 at 0.89 V
  was chosen for 819.2 MHz, but the core ran at 759 MHz there and would have needed 1.49 V, above
  the control window, so the loop slipped cycles for the whole run (0.4 % slow, 9 UI). Fix: the
  sweep counts 40 periods from 70 ns. The pre-run prints the core's own frequency at the preset.
- **Predicted edge 7 ns off.** In the first whole transistor loop the CKDIV edge after release came
  7 ns away from the one predicted by the pre-run, because the reference's edges before release
  gave the two runs different time steps. Fix: the reference is held low until the step, so the
  locked run repeats the pre-run up to that edge (within 1 ps in the intermediate loop), and the
  pre-run runs past release to give the edge itself.
- **Frequency error near 100 ppm.** With the reference step applied 1.3 us after release, the
  R1-C1 tail (about 1.2 us) was still settling in the final 100 cycles. Fix: the modulator runs
  from the start, the divided clock's phase is measured before release, and the reference is
  placed 5 ns behind it, so the step is the release itself.
- **Loop at ff_cold.** The first cut had no loop figure at ff_cold, because the ring sweep's
  operating point did not converge there (see the oscillator sweep above). The cause was the
  bandgap start-up, which released on VBG and left a second state with the core near
  VBG = 0.55 V. Fix: the bias start-up releases on a copy of the core current. With it the
  sweep, the pre-run and the locked run reached their operating points by gmin or source
  stepping at the first attempt, and the loop locked in band 12 at 0.9331 V with 1.72 UI of
  phase error, -3.5 ppm on CKDIV, 14.9 ppm on CKOUT, a 0.049 UI residual and no miscounted
  cycle (`signoff sim signoff/haifrac.toml loop --corner ff_cold`, schematic). Its projection
  is 37 minutes, past the 30 of one run.

- **Operating point of the transistor cycles at ff_cold.** With the extracted ring and the PTAT
  share of IB_RING, the split run's ten transistor cycles at ff_cold stopped at their operating
  point: gmin and source stepping both failed. A 1 Tohm shunt on every node (`.options
  rshunt=1e12`) let one deck converge, but in the next run on a clean clone the cycles, started
  from a slightly different settled state, failed again with the shunt in place. Run again with the
  run folder's settings, that deck cut to 200 ps converged with VCP, VCTRL and the zero node all at
  the pre-run's 0.834 V, and failed with them all at 0.846 V or at their settled values, with or
  without the shunt, and with more gmin and source steps or a gmin of 1e-10. Node sets from the
  deck's own state 10 ps after a start at the preset converged on one settled state and failed on
  the next clean clone's. Fix: the shunt is gone, and a transistor-cycle deck whose operating point
  falls back to the transient one runs once more with VCTRL alone started at the preset
  (`run_deck` in `benches/loop_common.sh`). C3 is under 1 % of the filter's capacitance, so VCTRL
  follows VCP through R3 within about 10 ns and VCP moves by about 0.1 mV. The loop bench prints
  the number of such runs as `op_retries`. Each of the four decks at ff_cold spent about
  200 s on its failed first run, so a deck after one that needed the preset now starts there
  (`op_started_at_preset`). The preset is no sure start either: the ff_cold cycles' pre-run deck,
  cut to 0.2 ns and run outside the bench with the run folder's settings, converged by source
  stepping with VCTRL at 0.834 and 0.845 V and fell to the transient operating point at 0.840 V,
  with gmin stepping failing at all three. The cause in the circuit is still open.
- **Split run's oscillator table from an uninitialised counter.** The d_osc table began at 0 Hz and
  CKDIV never toggled. Fix: the counter is set before use.
- **A redirection in awk.** `printf ..., d > 1 ? d : 1` wrote to a file named 1 and left the
  d_cosim delay empty. Fix: parentheses.
- **Modulator clock bridged at the operating point.** At ff_cold the adc bridge on CKDIV stopped
  gmin and source stepping. Fix: the bridge reads CKDIV times a step at 1 ns.
- **Sense source on the pump's side of VCP.** Source stepping failed at ff_cold. Fix: the 0 V
  source sits on the filter's side.
- **KLU and the whole core's operating point.** With `.options klu` in every loop deck, the
  ff_cold cycles' pre-run fell back to the transient operating point once (`signoff sim`, old bank
  sizes), and with the re-weighted bank the pre-run at the preset of 0.910 V failed outright, so
  the loop bench gave no figure at ff_cold (CI on 879bce6). The same deck without KLU converged.
  Fix: the decks of the whole core keep the default solver; the ring sweeps, the oscillator's
  band table and the split run's settling deck, which converged at every corner, keep KLU.
- **The divider's dynamic nodes at the operating point.** With the start-up bias in place, the
  ff_cold pre-run fell back to the transient operating point and the loop bench gave no figure
  there (CI on 3594b9d). Run with signoff's own ngspice settings, the whole core failed gmin and
  source stepping with VCTRL held or free, and converged at one of six gmin and tolerance settings
  tried. Without its divider the core converged by gmin stepping at once. The TSPC cells hold
  nodes that only their clock sets, so at DC those rest on leakage near the switching point, which
  is the cause left open above. Fix: every deck of the whole core starts from node sets taken from
  the core without its divider and from the divider alone with its clock held at the level that
  the core gives it (`core_nodeset` in `benches/loop_common.sh`), with ngspice's first iteration
  on, and Newton converges from them at once.

- **Supply bench timeline.** A search window of 30 periods from 60 ns in a 100 ns run found no
  edge at band 8 (a failed measure), a ripple from 100 ns measured over two cycles took 315 s a
  ring run for a figure within 1 ps of one cycle, a SIN source with a phase moved the operating
  point (ngspice holds its value at the phase before the delay), and an idle pump made from a
  phase detector with both inputs low held DN high and pulled VCTRL from 0.938 to 0.424 V. Fix: 20
  periods in 120 ns, one whole cycle from 160 ns, the ripple written as a PWL cosine from its
  crest, and the idle pump's inputs tied. The first pump part counted the idle filter ripple that
  the ring runs already hold, so only the difference from an idle pump counts.
- **Start-up bench step.** With a 100 ps limit ngspice took 17 steps a ring period, read the
  frequency 0.7 % low and left it outside its band at the end of the run. Fix: a fixed 25 ps step.
- **Capacitor names of two changes.** The start-up timer's capacitors and the bandgap's new Miller
  capacitor were both named XC4 when the changes met, and every deck with the bias stopped with
  "device already exists". Fix: the timer's capacitors renamed.

- **A tie between bands read as a moved start.** At ss_hot, 640 MHz lies 3.0 counts above band 7
  and 3.0 counts below band 6 at VMID, within 0.1 count (model bench, `signoff sim` on ddb113c).
  The search from the start-up trace ended in band 6 and from a settled start in band 7, so
  startup_band read 1, although the ring had settled about 3 us before the first count. Which
  band wins such a tie rests on the ring's phase at the first window, one edge either way. Fix:
  a band that differs counts as moved only when its settled count at VMID lies at least two
  counts farther from the target than the settled start's band, since each of the two counts
  that the search compares is off by up to one edge; the bench prints that excess. A made-up
  tie table (tests/cases/logic_tie.params) ends in band 13 with the chip's start-up and in
  band 14 from a settled start, with an excess of 0.00, and is not counted as moved.

- **Model and settle benches timed out in CI.** On aef6905 the model bench's start-up trace at tt
  and ss_hot and two settle runs at ff_cold were stopped by their time-outs of 45 and 30 minutes,
  on 8 cores loaded to about 16 by the whole CI, with the ring's bias filter adding devices to every
  ring deck. Fix: time-outs of 90 minutes for the model bench and 60 for the settle bench, as the
  loop bench has. The vco bench at ff_cold took 52 minutes of its 60 in that run, and 41 in the CI
  run on 391be82, so it has 90 minutes too. CI's wall time, about 110 minutes, stays far over its
  aim of 30.

- **Lock point from a point at 0 V.** The supply bench's lock point and gain came from an awk
  table indexed by a counter that was never set, so the first point went under an empty index and
  a point of 0 MHz at 0 V stood in its place. Where the target lay between the first two points,
  the lock point and gain were read against that false point. At ss, -40 C and 1.71 V the bench
  held band 2 at 0.859 V with 953 MHz/V against 0.834 V and 371 MHz/V, so the loop's sensitivity
  at 5 MHz read 1.67 for 1.19, and jitter_pp_ps 22.4 for 14.4 ps. The CI corners put their lock
  points above the first interval and were not touched. The same table in the loop bench's
  preset, and the phases in its pump-charge fit of the whole run, where the first cycle's phase
  read 0, had the same fault. Fix: every such counter starts at 0.

- **CI over two hours.** With the start-up, preset and supply rows at every corner and
  temperature, a whole CI run took 6273 to 7457 s on 8 cores. Two waits set most of it. The
  planted fault of the ring's bias filter reran the supply bench, some 43 minutes of processor
  time a corner, at every corner after the rows had run. The vco bench ran its temperature hold,
  some 45 minutes of processor time a corner, only after its band table, because the hold took its
  time steps from the table. Fix: the fault is caught by a small-signal row on the ring's tail
  current (ringbias, 64 %/V without the filter's capacitors against 5.4 to 10.2 %/V with them), the
  hold takes its steps from short runs of its own and runs beside the table, the model bench runs
  its pump, filter and start-up beside the table, and the start-up runs stop at 4.6 us, which still
  shows settling up to 4.2 us against the 4 us row.
- **CI still over two hours.** A clean-clone CI on c6ef5c1 was stopped after 92 minutes, with
  the settle bench's 18 start-up runs still running and the faults not begun. Three causes, read
  from a sample of every ngspice's processor time every 20 s. The synthesizer ran nine jobs, and
  the model bench at two corners held two of them while it waited for the band table, so the
  settle bench started only after the tables, 57 minutes in; the load fell to 9 on 8 cores for the
  last half hour of the tables. Every deck of the extracted ring simulated Magic's fingers as
  devices of their own, 229 transistors for the ring's 41, so a deck of the ring with its bias and
  regulator held 321 transistors where the circuit has 147; a band-table deck took 1000 to 1500
  processor seconds and a start-up run some 700 at that load. And one pump run of 1.06 us ran in
  the loop, model and supply benches at each corner, and one start-up run from EN in the settle
  and model benches. Fix: layout/merge_fingers.py merges the fingers into devices of nf fingers,
  which signoff takes as the ring's extracted netlist (lvs still matches Magic's own extraction).
  The 90 ns run of band 0 at 1.30 V ran 2.2 times as fast and read its period 0.026 % shorter. The
  vco bench's frequencies moved by up to 0.04 % at tt, -0.1 to -0.3 % at ff_cold and +0.2 to
  +0.3 % at ss_hot (reach margin 4.54, 1.21 and 6.00 % before, 4.55, 1.22 and 6.24 % after; CI
  runs on c6ef5c1 and aab54e2). At ff_cold the supply bench's search then took band 9 in place of
  band 10, which lie 17.0 and 17.3 MHz from 819.2 MHz, and supply_jitter read 24.15 ps in band 9
  against 19.93 ps in band 10 with Magic's netlist as written (`signoff sim` at ff_cold); both
  bands are ones the chip's search can take, and both meet the 25 ps row. With fewer devices the
  loop's projection at ss_hot fell to 27.1 minutes, under the split's 30, so ss_hot ran the whole
  transistor loop, which took 3328 s of transient time: the projection's constant, calibrated on
  an earlier netlist, now reads low by about 1.7 times.
  The pump and filter runs and the run from EN are made once and copied by every bench that asks
  (benches/shared_common.sh). The synthesizer takes 18 jobs, the band table's users first, with
  the settle, supply and ring-alone benches and the vco bench's temperature hold at nice 5.

- **Loop started on a cold regulator.** Every deck of the whole core took its state from a DC
  operating point, whose regulator and ring then recover for microseconds: at ss_hot the whole
  transistor loop took its preset frequency 37 to 160 ns into the run, the ring sped up by 0.56 %
  over the next 2 us, and the model, started from the band table's warmer ring, printed an
  agreement of 11.83 % and a frequency error of -7444 ppm (CI on aab54e2). Fix: one 2.5 us deck a
  corner of bias, regulator, extracted ring, level shifter and output buffer at the chosen band
  and preset saves its node voltages, and every whole-core deck (pre-run, transistor runs, the
  split run's cycles) starts from them under the core's instance prefix; the preset frequency and
  the split run's oscillator come from the warm state, and the bench prints the ring's drift over
  its first microsecond. In CI on 167e8bb (whole transistor loop at every corner) the drift read
  +0.012, +0.043 and +0.012 % at tt, ss_hot and ff_cold, model_agreement 9.23, 8.23 and 8.46 % and
  the model's start -1451, -670 and 5 ppm. The band sweep that finds the preset
  still runs cold, so at ss_hot the preset read 6698 ppm from the warm ring (preset_error_ppm,
  not a row); the warm ring's own frequency is what the loop and the model start from.
- **Benches timed by elapsed time.** The benches printed ngspice's "Transient analysis time" as
  their processor time, which is elapsed time and measures CI's load on 8 cores, and the loop bench
  chose its whole transistor run by a projection of it, which at ss_hot read 27.1 minutes for a run
  of 3328 s. Fix: every long run is timed by the shell's time in a subshell of its own (user and
  system seconds), every bench prints its own processor seconds, the whole run is taken at every
  corner by a fixed rule, and the benches that nothing waits for run at nice 19.

## Logic

- **Search not stopped by a new start.** A start during the band search left the search running,
  with its first trials already judged against the old word, and the sequencer took its result.
  On a copy without the fix, a start for 640 MHz after the first trial for 960 MHz ended at band 8
  with no lock and a calibration error. Fix: a start or a cleared enable aborts the search.
- **Lock still read after a start.** The detector left its locked state one reference cycle after
  the sequencer dropped the release, so a status read right after the start's write still showed
  lock, which a bring-up waiting for lock would take as the new one (the retune case failed on a
  copy without the fix). Fix: the start is decoded from its own write and the lock output is gated
  by the release, so lock is low from the start's own cycle.
- **End-band error on the near side.** The search raised the calibration error whenever it ended
  at band 0 or 15 more than BANDTOL counts from the target, on either side of that band. A target
  between bands 0 and 1 (or 14 and 15) was refused, while the same gap between two inner bands was
  released. In the logic bench (model, made-up band table) a target of 1084.4 MHz, 2.5 counts
  inside band 0 with BANDTOL 1, and one of 605.7 MHz, 1.0 count inside band 15 with BANDTOL 0,
  ended in the error with the loop never released. Fix: the error is taken only beyond the end
  band, at band 0 when its count is below the target and at band 15 when its count is above it.
  Both targets now lock (VCTRL 0.77 V and 0.93 V). A target between an end band and its neighbour
  that neither can reach is left to the lock detector, which raised the error 3.2 and 4.5 us after
  release with the end steps widened to 20 % and 15 %.

## Random jitter

- **Tail noise sets the random jitter.** At tt the model bench (extracted ring) estimates 52.1 ps
  rms from 10 kHz to 25 MHz at the lowest lock VCTRL (923 MHz, band 3, 0.787 V), 49.0 to 51.1 ps at
  640, 819.2 and 960 MHz, against at most 40 ps. The tail and its bias chain give 51.7 ps of it and
  every other source together 6.1 ps. The noise current into RAIL is 1.04 nA/rtHz at 10 kHz and
  189 pA/rtHz at 1 MHz, mostly flicker, and the ring moves 0.68 to 1.02 MHz per uA of tail current,
  so the free-running ring reads -22 to -26 dBc/Hz at 10 kHz, and the loop suppresses it only
  below its 1 MHz crossover. Fix: none yet. The noise must be filtered at the
  fixed tail's gate, or the tail's share of the ring's current made smaller.
- **Kicked phase creeping.** In the first impulse-sensitivity runs every kick had the same sign,
  and after each one the kicked run's lag kept changing by about 0.1 ps a cycle, since the charge
  put in moves the rail and the regulator. A mean of the lags over the settled edges took part of
  that creep as the kick's own shift. Fix: the kicks alternate in sign, and the shift is the step
  between straight lines fitted through the lags before and after each kick. Kicks of 2 and 5 fC
  then agree to 0.07 % in the rms of h.

## Ring tail and bank plates

Noise figures in this section are from the extracted ring with the schematic bias and regulator,
band 8 with VCTRL held at VMID's level, small signal at -40, 27 and 125 C (ringtail bench at each
corner), unless the schematic ring is named. Phase noise follows from these currents through the
ring's measured sensitivity and is an estimate.

- **Tail noise from the bias copy.** The copy that drives the tail's gate (XMNG, XMPG, XMPH and the
  diode XMNH, each at 20 uA) sits after the IBC filter, and XMNF mirrored its noise 22 times. At
  1 MHz the tail read 186 to 193 pA/rtHz at tt, 162 to 168 at ss_hot and 224 to 233 at ff_cold,
  against 60 (ring_tail_noise). At tt and 27 C XMNH alone gave 107 pA/rtHz and XMNG 90. Fix: every
  device that took its gate from IBF (XMNF, XMNK and the plate sinks) takes it from TAILG behind a
  res_high_po and a 30 pF MIM, and FAST shorts the resistor during the start-up. The attempts below
  set the resistor.
- **VMID's noise in the first noise deck.** With VCTRL on VMID, as in the ripple bench, the
  follower's noise (390 nV/rtHz at 1 MHz at tt) reached the tuned tail, which read 146 pA/rtHz on
  its own. Fix: the deck holds VCTRL with a quiet source at VMID's level, since in the loop VCTRL
  comes from the filter.
- **Filter of 165 kohm and 18 pF.** Two 90 um legs and a 300 x 30 um MIM read 44 to 48 pA/rtHz at
  tt and 52 to 56 at ff_cold on the schematic ring, the resistor's own noise the larger part of
  what passed. Changed to half the resistance and 30 pF.
- **Filter of 91 kohm and 30 pF (time constant about 3 us).** At 1 MHz the tail read 44.1 to
  48.6 pA/rtHz at tt, 39.2 to 44.3 at ss_hot and 51.3 to 55.2 at ff_cold, of which 23 to 29 is the
  tail devices' own noise. Two effects ruled it out. At the DC point the ring sits at its
  metastable state with the rail at 0.08 V and XMNF in triode, and when a deck starts the ring the
  rail rises to 0.29 V and XMNF's gate charge lifts TAILG by 2.4 mV, which decays with about
  3.8 us (0.85 mV left at 4 us, tt). Band 0 read 0.97 % slower at 7.1 us than at 2.5 us (deck
  outside CI), and vco_band0_repeat read -0.72 % at tt (vco bench). With the ring's FAST held high
  for its first 0.5 us, as the bias holds it after EN, band 0 moved by only 0.011 % over the same
  time. From EN (bias, regulator and ring at tt, deck outside CI) FAST fell 1.71 us after EN,
  while IBF was still some millivolts from its final value, and TAILG was then 12.5 mV below its
  value at 8 us at 4 us after EN and still 5 mV below IBF at 8 us.
- **Filter of 16 kohm and 30 pF (time constant about 0.5 us).** vco_band0_repeat read +0.109 % at
  tt. Each step of band and VCTRL in the table moves the rail, and with it TAILG through XMNF's
  gate-drain capacitance, and the table reads band 0 again 180 ns after a step from band 6 at
  1.3 V. A shorter time constant leaves more of that step at the read, while a longer one leaves
  more of the start's kick.
- **Filter of 20 kohm and 30 pF (time constant about 0.65 us), as built.** At 1 MHz the tail reads
  60.7 to 62.5 pA/rtHz at tt, 50.0 to 52.9 at ss_hot and 78.9 to 80.4 at ff_cold, so
  ring_tail_noise is missed at tt and ff_cold. The tail devices' own part is 23 to 29 pA/rtHz.
  vco_band0_repeat reads +0.057 % at tt against 0.05 %, and the vco bench's other rows hold at tt.
  From EN (deck outside CI, tt) FAST falls 1.71 us after EN while IBF is still moving, and TAILG
  is 0.79 mV below its final value 3.95 us after EN (IBF 0.14 mV), about 0.5 % of the ring's
  frequency, and within 0.2 % only after about 4.5 us. Not fixed: a filter at the tail's gate that
  is slow enough for 60 pA/rtHz keeps every kick of a start or step for longer than the table's
  reads and the start-up allow, and the largest sources (XMNH and XMNG) drive the gate itself, so
  no filter at a node of low impedance removes them. The figures stand in `signoff/pending`. A
  release of the bypass some 0.7 us after FAST falls would leave the start-up to the bias alone.
- **Bias filter fault no longer caught by the ripple.** With the tail gate filter in place, the
  planted fault that leaves out the IBC filter's capacitors reads 2.4 to 3.2 %/V of ripple at tt,
  under the 12 %/V of ring_tail_ripple. The tail's noise catches it (82 to 86 pA/rtHz at ss_hot,
  where the built ring reads 50.0 to 52.9), so the fault now names ring_tail_noise.
- **Bank plates charging over microseconds.** A sink of about 0.2 uA on each plate (XML10 to XML33,
  L = 2 um, gate on TAILG) holds the plates behind off switches. From the operating point they
  settle within 0.2 us (bit 3 at 0.41 to 0.42 V, bit 0 at 0.33 to 0.34 V, tt). In a deck outside CI
  at tt (band 0 at 0.45 V from the operating point, XMNF's gate on IBF to leave out the tail's
  filter) band 0 moved by 0.013 % between 2.5 and 7.1 us, against 0.055 % over 2 us before.
- **Filter taken out again.** The 20 kohm filter brought the random jitter to 25.5 ps rms at tt
  (model bench's noise steps, extracted ring, an estimate), against 52.1 ps without it. With its
  bypass released by FASTR, a second timer of the bias falling 0.4 to 0.5 us after FAST, and the
  loop's and band table's warm decks started from EN, the start-up at ss_hot and -40 C failed even
  against each run's own end: VREG fell to 1.18 V 2 us after EN, sagged to 1.29 V at 2.8 us and
  was still 1.384 V at 4.6 us (settle bench at ss_hot, extracted ring), where the ring without the
  filter settles within 3.55 us at every corner and temperature. At tt the ring's frequency also
  rose by 0.38 % from 3 to 7 us after EN with VREG, IBF and TAILG within 3, 0.3 and 0.3 mV of
  their final values, with or without the plate sinks (deck outside CI). The cause of the sag was
  not found in the time, so the ring is back to its cell without TAILG and the plate sinks, the
  bias without FASTR and the warm decks from the operating point. ring_tail_noise (186 to 233
  pA/rtHz at 1 MHz), random_jitter and vco_band0_repeat stand in `signoff/pending`, and the
  planted fault of the bias filter's capacitors names ring_tail_ripple again.

## Start-up

- **Settling judged against the run's own end.** The settle bench compared each node with its own
  mean over the last 50 ns of a 4.6 us run. A node on a slow pole moves by only a small part of
  its error over the last 0.6 us and so reads as settled. With a trial tail-gate filter of about
  100 kohm and 9.8 pF on the ring's fixed tail, bypassed by FAST, the tail gate settles with a
  time constant of 1.6 us at 27 C and 2.2 us at -40 C, and the frequency follows it. Fix: the run
  from EN goes on to 7 us and gives the settled values. Each value's distance from its limit is
  taken from its move over the last 0.5 us on a pole of 3.4 us, the bench fails when a distance
  exceeds half the 0.2 % band, and each band is narrowed by that distance. Both starts are judged
  against these values, the tail gate is probed, and a ring without the net TAILG fails the
  bench. At tt the worse start now reads 3.73, 2.47 and 2.33 us at -40, 27 and 125 C, against
  2.70, 2.47 and 2.33 us against the runs' own ends at 4.6 us (settle bench, schematic with the
  trial filter). At -40 C the frequency settles last, its settled value lies within 0.063 % of
  its limit, and 2.41 us remain before the search's first count.
- **Warm start from the operating point.** A cheaper reference, a run from the operating point
  with EN high, left the tail gate 6 mV (0.9 %) above the value that it settles to with the ring
  running. It fell with the tail's 1.6 us time constant, so a 2.5 us run ended 0.2 % off in the
  gate and 1.2 % in frequency. A second run from its end with the gate at the limit extrapolated
  from its last microsecond left VREG 0.22 % off, settling with a 0.5 us time constant. The run
  from EN has neither offset, since FAST holds the gate on IBF until the filter's input has
  settled.
- **Tail gate released before the bias settles.** With the same trial filter the start-up misses
  its 4 us at ss_hot below 125 C. FAST falls while the bias is still rising (IBF 20.6 % low
  1.5 us after EN at -40 C), so the tail gate is released several percent low and relaxes with
  its own pole of 1.8 us, and the frequency follows it with about eight times its error. At
  -40 C the frequency is 3.6 % below its settled value 4 us after EN and settles 9.15 us after EN
  (a 14 us run from EN), and the ramp's tail gate is still 0.25 % low at 4.6 us. At 27 C the run
  from EN settles at 4.10 us and the ramp at 4.43 us (a 7 us ramp), against 2.48 and 2.88 us
  against the runs' own ends at 4.6 us. At 125 C the worse start reads 2.77 us (settle bench at
  ss_hot, schematic with the trial filter). No fix is made here. The bypass must be held until
  the bias has settled, or the gate's pole made faster.
- **Judgement against settled values not kept.** With the 20 kohm tail filter and FASTR, the
  start-up judged against the value at 7 us of the run from EN missed 4 us at tt (VREG 4.35 us at
  -40 C from the regulator's slow recovery, the frequency 4.05 and 4.18 us at 27 and 125 C from a
  slow rise of 0.4 % from 3 to 7 us) and at ss_hot at every temperature, and only ff_cold met it
  (3.35 to 3.82 us). FASTR fell 1.91 to 2.84 us after EN over tt and ss_hot, and at ss_hot and
  -40 C it cut the tail gate's error at 4 us from 26 mV to 4.6 mV. With the filter taken out the
  settle bench judges each run against its own end again, as before, and the judgement against
  settled values stands in `signoff/pending` with these figures.

## Supply bench

- **One lock word.** The supply bench ran 819.2 MHz alone, in the band that its own ring search
  picked. At ff_cold that search ends between bands 9 and 10, which lie 17.0 and 17.3 MHz from the
  target at VMID, and the ring's part rises as the lock VCTRL falls, so the row was judged at one
  point of its range. Fix: the bench reads the corner's shared band table and runs the lock word
  in every band that the search can end in (both where their distances from the target differ by
  less than one count of 6.25 MHz), and the targets of the lowest and the highest lock VCTRL over
  640 to 960 MHz, and takes the worst. At ff_cold (`signoff sim` on bc6ba7e, extracted ring) the
  ring's open-loop part read 18.70, 17.33, 15.65 and 15.10 ps at 0.789, 0.833, 0.926 and 0.948 V,
  and 640 MHz in band 15 at 0.789 V read 25.75 ps, which misses the 25 ps row. The lock word read
  24.09 ps in band 9 and 19.67 ps in band 10. At tt (on 429ca37) the lock word ties between bands 6
  and 5, and the worst is 919.9 MHz in band 3 at 0.779 V with 11.89 ps. The sweep over every band
  at ff_cold (Supply ripple over every band, section ff_cold) reads 24.14 to 25.75 ps in the bands
  that the search ends in, over 25 ps in band 13 at 0.824 V (25.18 ps) as well as in band 15, so
  the row is missed at ff_cold over much of the range and not at one target alone.
- **Pump part at one VCTRL.** The pump's part was read at the lock point only. At ff_cold the
  active pump added 192, 67, 176 and 24 uV of 5 MHz tone to VCTRL at 0.833, 0.926, 0.789 and
  0.948 V, so a pump part taken at one VCTRL a corner can be too low elsewhere. Fix: the pump's
  four runs are made at each case's own VCTRL, some 53 processor seconds a case.
- **Supply bench over its processor time.** With four cases, each a ring pair of 55 to 80
  processor seconds a run and four pump runs of 10 to 17 s, the bench took 753 processor seconds at
  ff_cold and 784 s at tt with the band table copied, against 325 to 358 s for the bench of one
  target with its own ring search and sweeps. The band search and sweeps (74 to 86 s) are gone, the
  runs are 40 ns shorter, and the quiet runs take the ripple's breakpoints at VDD, so that both runs
  of a pair keep the same time grid. The eight ring runs of 200 steps a cycle set the cost, and no
  cheaper way that keeps every case and each case's own pump part was found.
- **Supply bench stopped by its time limit.** In CI on 88f810d the bench ran its cases at nice 19
  beside the loop's transistor runs, and signoff
  stopped it at its 60 minutes during its third case at every corner, so supply_jitter had no
  value and `scripts/cpu_report.sh` failed the run for the missing processor time. The loop ended
  65 minutes after the start, and the two remaining cases take some 400 processor seconds a
  corner. Fix: the bench's limit is 90 minutes, as for the other long benches. Not yet run in CI.
