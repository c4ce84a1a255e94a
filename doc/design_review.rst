Design review
=============

The plan was reviewed before design work by reviewers who saw only the specification, the locked
limits and the plan. They worked concrete cases by reading and arithmetic and reported twelve
faults. The plan was corrected for each one, and no limit was eased. The table gives each failing
case, its severity, the fix, and the test or run that covers it. A test marked pending is not built
yet and stands in ``signoff/pending`` with the part that will carry it.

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
     - Pending: model rows ``loop_bandwidth`` and ``phase_margin`` with the vco bench's extreme
       Kvco/N. Icp R1 is held by ``bias_icp_r1`` now.
   * - 3
     - Pump, filter and ring shared one net, so R3-C3 could not sit between pump and ring. The
       crossover moved to 1.79 MHz, or the third pole was lost.
     - serious
     - Separate pump node VCP. ``lpf`` has ports VSS VCP VCTRL PRESET VMID and the ring takes
       VCTRL.
     - Bench ``lpfz`` (AC), rows ``lpf_z_1meg`` and ``lpf_z_50meg``: VCP-to-VCTRL transimpedance
       against the Z(s) of the plan's elements.
   * - 4
     - A pump offset against fractional spurs pushes the phase error to about 4.2 UI against the
       2.5 UI lock rows, and the reference spur to -34.5 dBc.
     - blocking if used
     - No offset. The pump is linear through zero phase.
     - ``loop`` bench, rows ``lock_phase`` (every corner) and ``lock_phase_tt``. The model's
       fractional spur with pump mismatch and refspur at the extreme corners are pending.
   * - 5
     - Band search ran before the word was captured, resolved only 1.56 %, and refused 640 MHz
       at ff_cold.
     - blocking
     - Divider held at 16 during the search, CKQ = CKINT/8 counted over 64 cycles, the nearer of
       the last two bands kept, a fifth count for band 0, and the word captured at release.
     - Pending: logic bench and model cases at 640.0 MHz, 649.99995 MHz, a mid-band target and
       a retune, with the band tables of ss_hot and ff_cold.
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
     - Pending: logic bench with the model's oscillator 2 % off, and X = 1 and X = 524287
       holding lock for 10,000 cycles.
   * - 8
     - Model agreement was measured on a run that mixed the preset error, the phase step and the
       modulator start.
     - serious
     - The loop bench releases from the VCTRL of its own ring sweep, applies a 5 ns reference
       step, and the model replays the recorded division ratios from the same preset.
     - ``loop`` bench releases from its own sweep and applies the step now. The agreement row
       ``model_agreement`` and the tests of the agreement code are pending with the model.
   * - 9
     - The transistor loop takes 53 minutes a corner at a 5 ps mean step.
     - serious
     - A 5 us run from the preset, the corners in parallel, and a projection from the first
       100 ns that chooses the split run past 30 minutes.
     - ``loop`` bench prints ``tran_points``, ``tran_cpu_s`` and ``projection_min`` at each
       corner. The split run is pending.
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
       (``make unit``). The logic-bench case that writes FRAC = M - a is pending with the
       register block.
   * - 12
     - The divided clock reaches 72.2 MHz, above the 71.1 MHz in the plan.
     - minor
     - The CKDIV domain is constrained at 72.2 MHz.
     - Pending: the flow's slack rows.
