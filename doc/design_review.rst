Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the locked
limits and the plan. They worked concrete cases by reading and arithmetic and reported twelve
faults. The plan was corrected for each one, and no limit was eased. The first transistor loop was
then reviewed with short runs on copies (findings 13 to 23), the amended plan was read again
(findings 24 to 28), and a second reading of the plan gave five more cases. The drawn ring and the
split loop run were reviewed with short runs on copies (findings 29 to 42), and findings 43 to 56
came from the review of the power-up and supply work. Faults found while the logic, the model and
the benches were built are listed last, numbered D1 onwards. Each table gives the failing case,
its severity, the fix, and the test or run that covers it. A test marked pending is not built yet,
or its row is not met, and stands in ``signoff/pending`` with its reason and figure.

Rows named in the last column are rows of ``signoff/haifrac.toml`` or of the locked limits, judged
by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - Bias outputs taken as I times R drift with temperature. VREF reaches 1.13 to 1.40 times its
       27 C value at ss_hot, the regulator's pass device goes into triode, and supply ripple
       passes to the ring almost unattenuated.
     - blocking
     - Bandgap core on sky130_fd_pr__pnp_05v5 in ``bias``. VREG and VMID are res_high_po ratios
       of VREF, VMID is buffered, and IB_CP = VREF/R so that Icp R1 is a resistor ratio.
     - Bench ``biasreg`` at every corner and at -40, 27 and 125 C, rows ``bias_vref``,
       ``bias_vmid``, ``bias_icp_r1``, ``ldo_vreg`` and ``ldo_psrr``. supply_jitter at ss_hot is
       pending with the supply bench.
   * - 2
     - The loop gain budget does not close over corners. The crossover spans 0.60 to 1.43 MHz
       and the phase margin falls to 51.7 deg at ss_hot.
     - blocking
     - Kvco/N held to 5.6 to 7.0 MHz/V, Icp R1 within 5 %, filter R1 = 21 kohm, C1 = 56 pF,
       C2 = 0.8 pF, R3 = 10 kohm, C3 = 0.4 pF, at most 0.15 pF on VCTRL.
     - Model bench rows ``loop_bandwidth`` and ``phase_margin`` at every corner, with the pump,
       reset delay, filter and band table measured at the corner. The first cut met them at tt
       only (0.975 to 1.026 MHz, 66.5 to 66.9 deg), since its ring missed its range at ss_hot
       and ff_cold. With the re-sized, extracted ring and R1 of 10.5 kohm (finding 28) both are
       met at every corner. Icp R1 is held by ``bias_icp_r1``.
   * - 3
     - Pump, filter and ring shared one net, so R3-C3 could not sit between pump and ring. The
       crossover moved to 1.79 MHz, or the third pole was lost.
     - serious
     - Separate pump node VCP. ``lpf`` has ports VDD VSS VCP VCTRL PRESET VMID and the ring takes
       VCTRL.
     - Bench ``lpfz`` (AC), rows ``lpf_z_1meg`` and ``lpf_z_50meg``: VCP-to-VCTRL transimpedance
       against the Z(s) of the plan's elements.
   * - 4
     - A pump offset against fractional spurs pushes the phase error to about 4.2 UI against the
       2.5 UI lock rows, and the reference spur to -34.5 dBc.
     - blocking if used
     - No offset. The pump is linear through zero phase.
     - ``loop`` bench, rows ``lock_phase`` (every corner) and ``lock_phase_tt``. The model's
       ``frac_spur`` takes the pump mismatch measured at the corner (1.8 to 2.1 %). Mismatch
       samples and refspur at the extreme corners are pending.
   * - 5
     - Band search ran before the word was captured, resolved only 1.56 %, and refused 640 MHz
       at ff_cold.
     - blocking
     - Divider held at 16 during the search, CKQ = CKINT/8 counted over 64 cycles, the nearer of
       the last two bands kept, a fifth count for band 0, and the word captured at release.
     - Logic bench (model, made-up band tables of nominal, slow and fast gain): 640.0, 649.99995
       and 812.037 MHz (midway between two bands) lock within 100 ppm with VCTRL at 0.52 to
       1.07 V, and a retune from 819.2 to 900 MHz locks with no false flag. The band tables of
       ss_hot and ff_cold from the vco bench are used by the model bench, not by the logic
       bench.
   * - 6
     - The pump pushed about 25 uA into the preset node during the search, so VCTRL moved by
       about 0.5 V within one search step.
     - blocking
     - PFD EN low holds both flops reset during preset and search, VMID is buffered under
       2 kohm, and the sequencer waits 1 us before the first count.
     - Bench ``presethold`` (bias, pfd, cp and lpf from power-up, DIVR 5 % fast, PRESET held
       for 72 cycles), row ``preset_hold`` at every corner.
   * - 7
     - The lock detector passed any frequency error under 3 %.
     - serious
     - Running difference of divided and reference counts, lock within 1 for 128 cycles, lost
       lock at 2.
     - Logic bench (model): the oscillator 2 % fast with VCTRL held sets lost lock 2.14 us after
       lock, and raises the calibration error 3.0 us after release when held from release.
       X = 1 and X = 524287 hold lock for 200 us with no lost lock.
   * - 8
     - Model agreement was measured on a run that mixed the preset error, the phase step and the
       modulator start.
     - serious
     - The loop bench releases from the VCTRL of its own ring sweep, applies a 5 ns reference
       step, and the model replays the recorded division ratios from the same preset.
     - ``loop`` bench releases from its own sweep and applies the step, and prints
       ``agreement_pct`` from the model replaying its ratios (row ``model_agreement``).
       ``test_model_agreement``: the model against itself with the enable one divided cycle late
       reads 0.00 % with the replayed ratios, and with the loop gain scaled by 1.2 reads 8.8 %,
       where the definition (largest difference as a share of the step) gives 9.6 % for the
       continuous loop, not the 20 % that the plan expected.
   * - 9
     - The transistor loop takes 53 minutes a corner at a 5 ps mean step.
     - serious
     - A 5 us run from the preset and the corners in parallel. A projection from the first
       100 ns chose the split run past 30 minutes until the fixed rule of finding 47 replaced it.
     - ``loop`` bench prints ``tran_points``, ``run_cpu_s`` and ``bench_cpu_s`` at each corner
       (figures in the README).
   * - 10
     - Flicker noise was left out of the jitter budget.
     - serious
     - Ring L(1 MHz) budget of -93 dBc/Hz with flicker, and at least 20 um^2 of gate on the
       starving and mirror devices.
     - Pending: model ``rj_ps`` with its phase noise by source, and the ring's flicker share.
   * - 11
     - X = 0 leaves the modulator at zero, and FRAC of M - a or more overflows the first stage.
     - serious
     - X = 0 is integer mode, a FRAC write of M - a or more is refused with a word error, and
       the period of (M - a)^3 is claimed for X = 1 to M - a - 1.
     - Known-answer tests of the C++ modulator at reduced widths and the RTL against it
       (``make unit``). Logic bench: FRAC writes of M - a and 2^20 - 1 are refused with the word
       error and the old word kept, and X = M - a - 1 locks.
   * - 12
     - The divided clock reaches 72.2 MHz, above the 71.1 MHz in the plan.
     - minor
     - The CKDIV domain is constrained at 72.2 MHz.
     - Pending: the flow's slack rows.

Review of the first transistor loop
-----------------------------------

The first loop, locked at tt and ss_hot, was reviewed with short runs on copies: block benches at
one corner, a behavioural loop with a miscounting divider, and the modulator at reduced widths.
Findings 13 to 17 come from a reading of the plan against the specification.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 13
     - A divider that counts 17 when told 16 settled the behavioural loop at 869.2 MHz while the
       lock rows read 18.1 ppm and 1.67 UI, because they see only REF and DIVR edges. Ratios
       9 to 12 and 21 to 23 and 960 MHz were never run.
     - blocking
     - Locked rows ``lock_output`` (CKOUT edges against N.f times 50 MHz) and ``lock_count``
       (CKINT edges in every divided cycle against the recorded P), and a divider bench over
       every ratio.
     - Bench ``divider``: every ratio 9 to 23 at 960 MHz, 15/16 in turn and a 13 to 20 sequence
       from a P register on CKDIV, and 16 at the band search's fastest clock, rows
       ``divider_count`` and ``divider_search_count`` at every corner (no miscounted cycle).
       ``test_count``: a divide-by-17 waveform commanded 16 is wrong in every cycle, one dropped
       edge gives one error. Loop rows ``lock_count`` (0 of 248 divided cycles miscounted) and
       ``lock_output`` (14.6, -42.5 and 14.9 ppm) met at tt, ss_hot and ff_cold.
   * - 14
     - ``lock_frequency`` had no lower limit, so -5000 ppm passed.
     - serious
     - min = -100 on ``lock_frequency`` and ``lock_frequency_tt`` in the locked limits.
     - The rows themselves.
   * - 15
     - The lock word's own excursion over the final 100 cycles is 1.63 UI, and the loop read
       1.69 UI, so the loop's own error had no limit of its own.
     - serious
     - The loop bench prints the phase residual after the modulator's phase, predicted from the
       recorded P, is removed.
     - Row ``lock_residual`` (at most 0.15 UI) at every corner: 0.038, 0.047 and 0.049 UI at tt,
       ss_hot and ff_cold, where a single cycle 0.3 UI off reads 0.297 UI.
       ``test_loopfigures`` finds a known residual under a modulator pattern.
   * - 16
     - The bandgap start-up released on VBG. DC sweeps of VDD up and down gave two states from
       1.225 to 1.295 V at ff_cold (the low one at VBG of 0.42 to 0.58 V) and from 1.075 to
       1.10 V at tt, and gmin and source stepping failed on the oscillator decks at ff_cold.
     - blocking
     - The core start-up holds VGC low until a tenth of the core current passes 0.4 of the beta
       current, and the beta multiplier's mirror is low-threshold so that this threshold is up
       by 1.0 V at every corner. No .ic or nodeset on the bias.
     - Bench ``startup`` (100 us supply ramp), row ``bias_startup_ramp`` at every corner and at
       -40, 27 and 125 C. DC sweeps of VDD up and down agree within 1 mV at every corner and
       temperature, and the oscillator decks (vco bench, loop) reach their operating point at
       ff_cold by gmin stepping.
   * - 17
     - The VREF filter gives 5 to 8 us of start-up against 2 us, and the NMOS preset switch of C1
       reaches 23.7 kohm at ss, -40 C and 1.71 V.
     - serious
     - The filter bypassed while the start-up flag FAST is high, and transmission-gate presets.
     - As findings 30 and 34.
   * - 18
     - The regulator was judged at 2 mA while the ring draws about 0.44 mA, where its rejection
       at 5 MHz is 27.5 dB at ss, -40 C.
     - serious
     - The regulator judged at the ring's own load, which the dummy load in the drawn ring holds
       at 1.0 to 1.25 mA over VCTRL and corners (1.08 to 1.24 mA with the ring's bias filter),
       as well as at 2 mA.
     - Bench ``ldoload``, rows ``ldo_vreg_ring_low`` and ``ldo_vreg_ring_high``,
       ``ldo_psrr_ring_low`` and ``ldo_psrr_ring_high`` (1.0 and 1.25 mA), ``ldo_dropout_ring``
       and ``ldo_dropout_2ma`` at every corner and at -40, 27 and 125 C. At ss, 1.71 V and -40 C the regulator falls 1 % at 213 mV
       above VREG (pending ``ldo_dropout_ring``, ``ldo_dropout_2ma``) and rejects 29.0 dB at
       1.0 mA (pending ``ldo_psrr_ring_low``), with three reverted attempts in
       ``doc/failures.md`` (ldoload, schematic).
   * - 19
     - On the schematic band 0 at 1.30 V reached 994 MHz at ss_hot and band 15 at 0.45 V
       613 MHz at ff_cold, with no room for extraction.
     - serious
     - At least 5 % to spare on the schematic, and the ring re-sized from its extracted curves.
     - Bench ``vco`` on the extracted ring, rows ``range_low`` and ``range_high``, met. Band
       15 at 0.45 V runs at 446.7, 369.8 and 551.3 MHz and band 0 at 1.30 V at 1341.9, 1096.0
       and 1606.0 MHz (tt, ss_hot, ff_cold), at least 13 % to spare. Configuration
       ``signoff/ring.toml`` passes drc, lvs, pex and ``ring_band_overlap`` (41.0 % at worst,
       ss_hot).
   * - 20
     - A band chosen at -40 C may not hold at 125 C, because nothing bounds the ring's drift.
     - serious
     - IB_RING from the bandgap with a PTAT share, at most 1.5 % of drift.
     - Bench ``vco``, row ``vco_temp_hold``, met on the extracted ring: 0.252, 0.192 and
       0.215 V of margin to 0.55 to 1.20 V (tt, ss_hot, ff_cold). About three quarters of
       IB_RING copy the bandgap core current, and band 7 at 0.875 V changes by +0.60, +4.08 and
       -3.05 % from -40 to 125 C, more than the plan's 1.5 %, but the re-sized ring's gain
       covers it.
   * - 21
     - With a 6 % end-band threshold and a 4.8 % pull range, a target 5.3 % beyond the slowest
       band gave lock and no error.
     - serious
     - Threshold in the BANDTOL register, lock over 256 cycles, and a difference of 2 before
       lock raises the calibration error. BANDTOL resets to 6 counts, so that 640 MHz at ff_cold
       (4.7 counts beyond band 15 at VMID) is released. The extracted ring reaches 7.9 to 28.7
       counts beyond the end bands at VMID (vco bench), so 6 leaves one count and 1.3 % of drift
       at the tightest end, band 15 at ss_hot, against the plan's 1.5 %. No target of the range
       falls there.
     - Logic bench (model): targets 2 and 4.5 counts beyond band 15 and 2 counts beyond band 0
       lock, 7.5 counts beyond either raise the error with the loop never released, and BANDTOL
       3 refuses -4.69 %.
   * - 22
     - With the divided count two REF cycles old after the synchroniser, about 40 % of release
       phases held the difference between -1 and -2, so lock never qualified.
     - serious
     - The difference is cleared again 2 us after release.
     - Logic bench (model): releases at eight divider phases all lock 7.14 us after release. A
       copy without the second clearing failed a band-0 case.
   * - 23
     - The modulator tests passed with the third stage dropped from the reference, and
       ``cosim_early_edges`` counted retried steps, not edges.
     - moderate
     - A test of third-order shaping, and the d_cosim figures renamed and counted apart.
     - ``test_mash``: the triple running sum of y - X/(M - a) stays bounded over a period at
       6 bits, and a copy of the reference without its third stage fails it. The loop bench
       prints ``cosim_retried_steps``, ``cosim_past_events`` and ``cosim_impossible_delays``.

Review of the amended plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 24
     - The passives move together at the corners, so a fixed band and VCTRL spreads 1.3 to 1.7
       times, and the binary bank's largest step (6.1 to 7.6 %) exceeds the search's reach.
     - blocking
     - Even bank steps of about 5.6 %, at least 17 %/V of gain, the reach counted on VCTRL 0.55
       to 1.20 V, and BANDTOL as a register.
     - Rows ``vco_reach_margin`` and ``vco_gain`` at every corner, met on the extracted ring:
       reach 4.95, 1.87 and 6.46 %, lowest gain 31.6, 20.8 and 36.2 %/V (tt, ss_hot, ff_cold).
       The gain was first read at 13.6 %/V at ss_hot, because the regulator recovered from each
       step of the ring's current over about a microsecond. A dummy load in the ring now holds
       its supply current. The four capacitor bits step 2.7 to 9.2 %, since the period is linear
       in the switched capacitance, and a current-scaled bit was tried and reverted. Even steps
       stay pending.
   * - 25
     - A 3.1 ns pump pulse steps VCP by 0.15 V on C2 = 0.8 pF, out of the pump's window at
       ss_hot.
     - serious
     - C2 large enough for 0.1 V, and matched currents for 3 ns pulses at both ends.
     - Row ``pump_pulse_mismatch`` at every corner: 1.98, 2.98 and 2.19 % (tt, ss_hot,
       ff_cold) between the charges of a 3 ns up and a 3 ns down pulse at VCP 0.45 and 1.30 V.
       C2 is 1.8 pF, so a 3.1 ns pulse at the nominal 50 uA moves VCP by 0.086 V.
   * - 26
     - A start while locked left the detector armed, so a retune set a false lost lock.
     - serious
     - A start clears lock, lost lock, the difference and the qualification count, and the
       detector stays disarmed until release.
     - Logic bench (model): the retune from 819.2 to 900 MHz, with STATUS read every REF
       cycle, shows lock low from the start's own cycle and no lost lock or error.
   * - 27
     - The bring-up code refused every target outside 640 to 960 MHz, so no request could reach
       the calibration error.
     - serious
     - Only words that the divider cannot take (N.f below 11 or from 27 up) are refused. A
       target outside the range returns a warning and is calibrated.
     - ``test_bringup_model``: 1.25 GHz returns the calibration error with the flag set, and
       1.1 GHz locks with the warning. ``test_sw_word``: the limits 11 and 27 on both sides.
   * - 28
     - Kvco/N of 4.90 to 7.50 MHz/V over the corners could not be held by a 2-bit pump trim.
     - serious
     - A 3-bit trim in steps of at most 8 %, set from a two-point count if the ring cannot hold
       its gain.
     - The ICP register drives the pump's reference trim, 25 uA x 26 / (20 - ICP): 32.5 uA at
       code 0 to the nominal 50 uA at code 7, steps of 5.2 to 7.6 % at tt, and the model scales
       its pump by the same table. ICP resets to 0. The re-sized ring tunes at 28 to 46 %/V at
       the lock points, so the filter was redesigned for that gain (R1 of 10.5 kohm, C1 56 pF,
       C2 1.8 pF). Model bench at tt, ss_hot and ff_cold: 0.803 to 1.253 MHz and 59.3 to
       61.8 deg, met with ICP at its reset code. The two-point count is not built, so Kvco/N
       at the lock points spans 1.57 times against the plan's 8 %.

Second reading of the plan
--------------------------

Five cases were found by reading the plan and the specification, without simulation. Each was
checked against the design as built.

.. list-table::
   :header-rows: 1
   :widths: 4 30 12 54

   * - No.
     - Case
     - Held for the plan
     - Result
   * - 1
     - The divider could miscount at ratios and frequencies that no bench ran while every row
       passed, and the lock detector would count the same wrong CKDIV.
     - yes
     - Fixed as finding 13.
   * - 2
     - A band chosen cold keeps about 1.4 % of tuning for the ring's drift to 125 C, which
       nothing bounds.
     - yes
     - Still open as finding 20. The drift measured at tt is -10.6 %.
   * - 3
     - A target just beyond the end band gave lock and no calibration error.
     - yes
     - Fixed as finding 21, with lock over 256 cycles and the error on a difference of 2.
   * - 4
     - A correctly locked loop could be refused lock, depending on the divider phase at
       release.
     - yes
     - Fixed as finding 22.
   * - 5
     - A third HK stage with one carry bit overflows its 20 bits, so the period is not
       (M - a)^3.
     - no
     - The RTL carries two bits in stages 2 and 3, so a sum of 2M gives a carry of 2 and no
       wrap. ``make mash-period`` runs the 9-bit RTL from its first modulated state until the
       state returns: 509^3 cycles for X = 1, 31, 100, 254, 507 and 508 (6 passed, 0 failed,
       99 s). ``test_mash_rtl`` holds the 6-bit RTL bit-exact to the reference for every word
       over two periods, carries of 2 included.

Review of the drawn ring and the split loop run
-----------------------------------------------

The landed netlists, benches, logic, model and bring-up code were read again with short
single-corner decks on copies (findings 29 to 37), and the amended plan was read once more
(findings 38 to 42). Findings 32, 33, 36, 37, 38 and 40 concern the lock rows, the ring's
control lag and the calibration, and are not built yet. Finding 29 was built with the fixed rule
of finding 47. The ring's bias filter and straps of findings 31 and 35 were built, taken out for
the gain they cost when hot, and built again with a cascoded return.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 29
     - Every lock row was judged on the settling run's behavioural oscillator and divider, so a
       CKOUT at half frequency or a dead output branch still passed.
     - blocking
     - Every lock figure from a run in which every analog block is transistors.
     - Every corner runs the whole transistor loop (finding 47), and the split run is kept
       outside CI (``LOOP_RUN=split``). Lock rows of the ``loop`` bench at every corner
       (figures in the README).
   * - 30
     - The band search counted a ring whose regulated supply had not started: VREG was still
       0 V 4.5 us after EN while the first count opened at 3.16 us.
     - blocking
     - The start-up flag FAST bypasses the VREF and regulator filters and boosts the
       followers and the regulator's amplifier while it is high. The sequencer waits 250
       reference cycles (5 us), and the model's ring and pump follow the start-up measured at
       the corner from EN.
     - Bench ``settle`` (extracted ring) from EN and from a 1 us supply ramp, rows
       ``startup_settle`` (at most 4 us) and ``startup_margin`` at every corner and at -40, 27
       and 125 C: 2.79 to 3.13 us at tt, 2.76 to 3.55 us at ss_hot and 1.95 to 2.71 us at
       ff_cold against 4 us, margins of at least 2.59 us (CI on 391be82, with the ring's bias
       filter). Model rows ``lock_time`` and ``startup_band``. Logic bench: a
       start-up at the 4 us limit ends in the band of a settled start at 640, 819.2 and
       960 MHz, and a ring dead past the first count ends in the calibration error at 640 MHz.
   * - 31
     - IB_RING came from PMOS mirrors on VDD with no filter, so 10 mV of 5 MHz on VDD gave 43 to
       46 ps peak to peak at tt against 25 ps.
     - blocking
     - A filter inside the ring (about 165 kohm and 3.6 pF, a pole near 250 kHz, bypassed by
       FAST), whose filtered copy returns to the tail's diode through a mirror cascoded on each
       pair's gate. The first return, without cascodes, raised the fixed tail's share by 7.6 %
       from -40 to 125 C and cost loop_bandwidth at ss_hot; the cascoded copy moves by at most
       0.7 % over temperature and sits 0.3 to 1 % under IB (``doc/failures.md``).
     - Bench ``supply`` at every corner, row ``supply_jitter``: 9.13, 13.42 and 19.93 ps at tt,
       ss_hot and ff_cold (CI on 391be82, extracted ring), against 55.9, 34.8 and 74.1 ps
       without the filter, and 14.4 ps at ss, -40 C and 1.71 V (``signoff sim``).

       Bench ``ringbias`` at every corner and temperature, row ``ring_tail_ripple``: the fixed
       tail's current ripple per volt of 5 MHz on VDD, a small-signal run of bias, regulator and
       extracted ring at the ring's metastable operating point, read by a unit of the tail on the
       filtered bias. It gave 7.57, 5.35 and 10.23 %/V at tt, ss_hot and ff_cold, 5.98 %/V at ss,
       -40 C, and 64.0 %/V at tt without the filter's capacitors (``signoff sim``, the last on the
       schematic of a patched copy). Fault ``ring_bias_filter_cap`` (the filter capacitors left
       out) is caught by this row. It read 225 ps in the supply bench at ff_cold, but that bench
       takes some 43 minutes of processor time a corner, which the fault ran again at every corner.
   * - 32
     - The model's phase margin left out 4 to 9 deg of the ring's control lag.
     - serious
     - A standing current in the control mirror, and the lag carried in the model.
     - Not built yet.
   * - 33
     - A target just beyond the pull range was released and the bring-up code reported success.
     - serious
     - End bands judged at the edge of the pull window, and the bring-up code watches for a
       hold time after lock.
     - Not built yet.
   * - 34
     - The NMOS preset of C1 was 15.2 kohm at ss, 1.71 V and -40 C, so the preset bench gave
       28.4 mV against 20 mV.
     - serious
     - Low-threshold transmission gates with the filter's own PRESET inverter (lpf gains VDD),
       at most 1.9 kohm at ss, -40 C and 1.71 V.
     - Bench ``presethold``, rows ``preset_hold`` (from power-up), ``preset_hold_high`` (from
       VCTRL at 1.2 V) and ``preset_gate`` at every corner and at -40, 27 and 125 C, over the
       search's first count read from the RTL: at most 0.0002 mV from power-up and from 1.2 V,
       and gates of 416 to 1905 ohm (schematic, CI on 391be82).
   * - 35
     - The drawn ring's VSS was one metal1 strip of about 61 ohm.
     - moderate
     - Straps on metal4 at every stage, drawn again with the ring's bias filter.
     - The ring's DRC and LVS in its own configuration (``signoff run signoff/ring.toml``).
   * - 36
     - A late division word stalls the divider for good.
     - moderate
     - CKDIV missing for some reference cycles raises lost lock and restarts the chain.
     - Not built yet.
   * - 37
     - The fractional spur figure is a bin of shaped noise.
     - minor
     - A tone is told from noise by its level over two record lengths.
     - Not built yet.
   * - 38
     - Lock figures taken during the step's decay.
     - serious
     - Two transistor runs from one start, without and with the step.
     - Not built yet.
   * - 39
     - A ready signal cannot close the lock budget.
     - serious
     - A fast start-up within 4 us of EN at every corner and temperature, and the sequencer's
       wait of 5 us over it.
     - As finding 30. The model's lock time, counted from the start write, 18.96 to 20.40 us at every corner
       (model run on the parameters of the CI run on 502e90b with its start-up traces).
   * - 40
     - No hold time catches a release beyond the reach.
     - serious
     - End bands refused at the edge of the pull window.
     - Not built yet.
   * - 41
     - VREF spread from 1.01 to 1.37 V under the kit's mismatch models, because the amplifier's
       offset was multiplied about 20 times by the mid-arm taps, and the reach treated VMID as
       exact.
     - serious
     - The amplifier's inputs at a third of each arm, the arms at a 4:1 current ratio, a 32/4
       pair with long low-threshold loads and a Miller capacitor. The reach margin takes VMID
       at 3 % either side of the corner's own VMID.
     - Bench ``biasmismatch``, row ``bias_vref_mismatch`` over ten fixed-seed samples at tt,
       ss_hot and ff_cold: 1.1817 to 1.2233 V (schematic, CI on aef6905). Row ``vco_reach_margin``
       at the corner's VMID +-3 %.
   * - 42
     - The supply bench saw the ring open loop only.
     - moderate
     - The ring's 5 MHz component scaled by the model's ``|1/(1+G)|`` at 5 MHz at the corner, and a
       short run with the phase detector and pump active on the rippled supply.
     - Bench ``supply``, both parts printed.

Review of the power-up and supply work
--------------------------------------

Finding 49 needs the reference-spur bench and finding 56 the end-band count, and neither is built
yet. The fixes of findings 43 and 53 were built and taken out again, because together they
broke the start-up at ss_hot and -40 C.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 43
     - The ring's fixed tail mirrored the noise of its 20 uA bias chain after the IB filter 22
       times. At tt the tail's noise current is 186 to 193 pA/rtHz at 1 MHz and about 1.1 nA/rtHz
       at 10 kHz, so the free-running ring reads about -80 dBc/Hz at 1 MHz, and the random jitter
       is estimated at 49.0 to 52.1 ps rms over the four lock points against 40 ps, 51.7 ps of it
       from the tail.
     - blocking
     - Not fixed. A second filter at the fixed tail's own gate (two res_high_po of 9.9 kohm and a
       30 pF MIM, a pole near 240 kHz, bypassed during the start-up) brought the estimate to
       25.5 ps and the tail to 50.0 to 80.4 pA/rtHz, but the start-up at ss_hot and -40 C then
       missed 4 us, so it was taken out (``doc/failures.md``). The random-jitter estimate is
       built in the model bench (finding 54).
     - Row ``ring_tail_noise`` (``ringtail``) at every corner and at -40, 27 and 125 C, and
       ``random_jitter`` from the model bench at tt, both missed and in ``signoff/pending``.
   * - 44
     - The supply row was judged at 819.2 MHz only. The ring's share rises as the lock VCTRL
       falls, and at ff_cold 640 MHz in band 15 at 0.789 V reads 25.75 ps against 25 ps.
     - serious
     - The supply bench takes the corner's shared band table and runs the lock word in every band
       the search can end in (a tie is two bands whose distances differ by less than one count),
       and the targets of the lowest and the highest lock VCTRL over 640 to 960 MHz, each with
       its own pump part. The row is the worst case. The margin at ff_cold was to come from the
       tail filter of finding 43, which is not in.
     - Bench ``supply`` at every corner, each case printed with its band, VCTRL, ring and pump
       parts, missed at ff_cold and in ``signoff/pending``. ``make supply-sweep`` runs every band
       outside CI (``doc/supply_sweep.md``). ``test_supplycases`` holds the choice of cases and
       the worst.
   * - 45
     - The transistor ring was released before its regulator had settled. At ss_hot the whole
       transistor loop took its preset frequency from CKINT cycles 30 to 130, 37 to 160 ns after
       the DC operating point, while VREG was still recovering (1.3887 V at 150 ns, 1.39997 V at
       2.5 us). The ring then sped up by 0.56 % over the next 2 us and ended 0.70 % above its
       early value. The band table was measured on a warmer ring, which gave the model's
       printed -7444 ppm, and the drift alone reproduced 12.7 to 14.7 % against the 11.83 % of
       ``model_agreement``.
     - serious
     - A warm start, in which bias, ldo, ring, lshift and outbuf run for 2.5 us at the chosen
       band with VCTRL at the preset. Every deck of the whole core starts from their node
       voltages (``warm_core.ic``), with VCP, VCTRL and the R1-C1 node at the preset.
     - ``loop`` bench, row ``loop_ring_drift`` (CKINT rises 2 to 102 against 100 periods from
       900 ns, within 0.05 %, with the phase detector off), and ``warm_mhz`` and
       ``preset_against_warm_ppm`` printed. Row ``model_agreement`` at every corner from
       warm-started runs (figures in the README). A ring deck at ss_hot from the warm state read
       825.09 MHz against the 825.00 MHz at which the cold run ended, and drifted 0.014 % over
       0.4 us against 0.30 % cold.
   * - 46
     - The band table's first bands were measured on a cold ring after 100 ns of warm-up. The
       same ring read 0.70 % slow at 0.1 us, 0.45 % at 0.7 us and 0.08 % at 1.5 us against its
       value at 2.4 us.
     - moderate
     - Every run of the table starts from the warm state of its own 2.5 us deck at its first
       band and control point, which runs at 4 times the run's time step.
     - ``vco`` bench, row ``vco_band0_repeat``: band 0 at 0.45 V read again at the end of the
       run from band 0, within 0.05 % of its first reading. Missed: 0.33, 0.22 and 0.39 % at
       tt, ss_hot and ff_cold (CI on 167e8bb), from the bank's off plates, which have no DC
       path; the row stands in ``signoff/pending`` and the cause is in ``doc/failures.md``.
   * - 47
     - The benches timed themselves by the wall clock. ngspice's transient analysis time, which
       the loop bench printed and its projection was calibrated on, is elapsed time, and under
       CI's load it measured the load rather than the run.
     - moderate
     - Processor time (user and system) of every run from ``timed``, and of every command bench
       from bash's ``times`` (``bench_cpu_s``). A fixed rule in place of the projection: every
       corner runs the whole transistor loop, and the split run only with ``LOOP_RUN=split``
       outside CI. The runs that nothing waits for (the supply bench, the settle bench's supply
       ramp, the vco bench's temperature hold and ``ringbands``) run at nice 19. The settle
       bench stays at nice 5, because the model bench may wait for its run from EN.
     - ``loop`` bench prints ``run_cpu_s`` and ``bench_cpu_s`` at each corner, ``.ci/run``
       prints its wall time, and ``scripts/cpu_report.sh`` prints both after ``make test``
       (figures in the README). ``scripts/test_cpu.sh`` (``make unit``) holds known answers of
       the ``times`` parser, a timed run beside a background job, the shared-run lines and the
       report.
   * - 48
     - The lock rows left the settled control voltage and the counted cycles ungated, and
       ``lock_frequency`` was the slope of the raw phase error, which carries about 21 ppm rms
       of the modulator's own phase.
     - moderate
     - The locked run saves VCTRL, and ``loopmeasure`` prints ``settled_vctrl_v`` (its
       time-weighted mean over the final 100 reference cycles) and ``vctrl_span_mv``.
       ``freq_error_ppm`` is the slope of the phase residual, with the raw slope beside it as
       ``freq_error_raw_ppm``. The locked limits are unchanged, so ``lock_frequency`` reads the
       residual's slope under its old about-text.
     - Rows ``lock_vctrl`` (0.55 to 1.20 V) and ``lock_counted_cycles`` (at least 100) of the
       ``loop`` bench at every corner (figures in the README). ``test_loopfigures``: under the
       recorded lock-word pattern (``tests/cases/lock_words.txt``), which alone moves the raw
       slope by 26 ppm, offsets of +40 and -40 ppm read within 0.05 ppm from the residual's
       slope. ``test_lockmeasure``: the mean and span of VCTRL steps and ramps.
       ``test_count``: 103 cycles counted exactly, and one wrong ratio as one error. A whole run
       at tt that started cold read +1.66 ppm from the residual's slope against an output error
       of 1.63 ppm, and -16.8 ppm from the raw slope.
   * - 49
     - No fault. A settled schematic phase detector, pump and filter gave 11.6 uV of 50 MHz
       ripple on VCTRL and a spur of -87.7 to -89.3 dBc at tt.
     - none
     - None needed.
     - Pending: the ``refspur`` bench is not built yet (``ref_spur``, ``ref_spur_mismatch``).
   * - 50
     - The regulator bench had no load step. On a copy, a step gave a dip of 19.6 mV at
       ff_cold, -40 C and 21.9 mV at tt, with no ringing.
     - minor
     - A load step of 1.1 to 1.3 mA and back with 2 ns edges in ``ldoload``, which prints
       ``step_dip_mv``, ``step_rise_mv`` and ``step_settle_ns`` (to within 1 mV of the operating
       point).
     - Rows ``ldo_step_dip`` and ``ldo_step_rise`` (at most 28 mV, the 2 % of 1.40 V that
       ``ldo_vreg`` allows) at every corner and at -40, 27 and 125 C (figures in the README).
       At tt the dip was 19.5, 22.0 and 26.0 mV and the settling 1247, 1417 and 1712 ns at -40,
       27 and 125 C (schematic, ``signoff sim``).
   * - 51
     - The tail's supply rejection was judged at 5 MHz only, and its peak from 10 kHz to 25 MHz
       was three times the 5 MHz figure.
     - minor
     - None in the circuit. With the tail filter of finding 43 the ripple read 1.09 to 1.67 %/V at
       5 MHz and peaked at 12.6 to 15.9 %/V at tt, against 7.2 to 7.6 and 22.9 to 28.1 %/V
       without it (extracted ring), but the filter is out.
     - ``ringbias`` prints ``tail_ripple_peak_pct_v`` beside the 5 MHz row.
   * - 52
     - A tail-noise limit of 40 pA/rtHz left nothing for the tail's own devices, which give about
       23 to 29 pA/rtHz at 1 MHz.
     - serious
     - The limit is 60 pA/rtHz at 1 MHz. The tail is read at full scale on noiseless copies of
       both tail gates driving full-size replicas, and the gate-borne part and the devices' own
       are printed apart.
     - ``ringtail`` at every corner, missed (``signoff/pending``). Four filters at the tail's gate
       were tried (``doc/failures.md``). Those slow enough for the row at every corner (91 kohm,
       51.3 to 55.2 pA/rtHz at ff_cold) took 3 to 4 us to follow IBF and moved the ring's
       frequency by up to 0.72 % after a start, and faster ones missed the row at tt or ff_cold.
   * - 53
     - A slow pole at the tail's gate slows the start-up where the start-up row cannot see it,
       because each node is compared with its own value at the end of the run.
     - serious
     - Tried with the tail filter: a run from EN to 7 us gave settled values, with each band
       narrowed by how far that value could still be from its limit, and a second timer of the
       bias (FASTR) released the ring's filters 0.4 to 0.5 us after FAST. The start-up then
       missed 4 us at tt below 125 C and at ss_hot (VREG sagged to 1.29 V at 2.8 us and was 1.384
       V at 4.6 us at ss_hot, -40 C), so both were taken out with the filter.
     - Rows ``startup_settle`` and ``startup_margin`` as before, each node against its own run's
       end. Pending: the start-up against settled values (``startup_settled_values``).
   * - 54
     - The random-jitter row reads the model bench, so a separate jitter bench would never reach
       it, and a single target misses the tail's growing share at low VCTRL.
     - serious
     - At tt the model bench runs the noise steps at the lock points of 640, 819.2 and 960 MHz and
       at the lowest lock VCTRL of the band table: 25 charge kicks of alternating sign in one
       transient against the same run without them, .noise of the stage devices at the kicks'
       phases and of the tail into RAIL, the ring's gains to tail current and VREG, and the pump,
       filter, regulator and reference through the model's loop. ``rj_ps`` is the worst target.
     - Rows ``random_jitter`` and ``random_jitter_stretch`` (model bench at tt), by source and by
       target. ``test_model_noise`` integrates a known spectrum through a first-order loop and
       holds the impulse-sensitivity extraction.
   * - 55
     - Four or more supply targets would overrun CI's time at the bench's then cost.
     - serious
     - One shared band table a corner, runs of one ripple cycle after 120 ns, each quiet run on the
       ripple's breakpoints and beside its ripple twin. Each case's pump part is read at its own
       VCTRL, because the pump's tone at ff_cold was 24 to 192 uV over the cases.
     - The bench prints its processor seconds: 750 to 780 s a corner against 325 to 358 s for one
       target (``supply_bench_cost`` in ``signoff/pending``). CI's wall time is in the README.
   * - 56
     - The end-band and gain counts had no preset source and no time in the lock budget.
     - serious
     - Not built yet: the buffered taps at 0.55 and 1.20 V, the count with VCTRL at the window's
       edge and the shorter sequencer wait.
     - Pending (``end_band_count`` and ``two_point_count`` in ``signoff/pending``).

Found during design
-------------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - D1
     - The band search raised the end-band error at band 0 or 15 on whichever side of the end
       band the target lay, so a target between an end band and its neighbour was refused
       although it was in range.
     - serious
     - The error is taken only beyond the end band (band 0's count below the target, band 15's
       above it, by more than BANDTOL).
     - Logic bench (model): targets between bands 0 and 1 and between 14 and 15, further than
       BANDTOL from both, are released and either lock or end in the lock detector's error.
   * - D2
     - After release VMID carries only the off preset switches, and its follower, compensated
       only by the filter's 56 pF in preset, oscillated at 102 to 146 MHz with 0.75 to 1.09 V
       peak to peak at every corner and temperature.
     - serious
     - 5 pF of MIM in series with about 500 ohm from VMID to ground, giving 70 to 78 deg of
       phase margin unloaded.
     - ``biasreg`` releases the filter, rows ``vmid_ripple`` (at most 5 mV) and ``vmid_rout``
       (at most 2 kohm to 5 MHz) at -40, 27 and 125 C at every corner, and the planted fault
       ``vmid_uncompensated``.
   * - D3
     - Under the kit's mismatch models VREF spreads from 1.01 to 1.37 V (about 91 mV sigma over
       20 seeds), because the amplifier and PNP offsets are multiplied about 20 times by the
       mid-arm taps. No row runs the bias with mismatch samples.
     - serious
     - As finding 41.
     - As finding 41.
   * - D4
     - The transistor pump had no ICP port, so the ICP register moved only the model's pump.
     - moderate
     - Ports ICP2..ICP0 switch reference legs of 1, 2 and 4 fingers, so the trim scales up and
       down alike.
     - Pump bench, the current at every code with VCP at 0.875 V, rows ``pump_trim_step`` and
       ``pump_trim_monotonic``.
