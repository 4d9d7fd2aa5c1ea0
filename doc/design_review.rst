=============================================
Ponsig design review findings
=============================================

1. Findings
===========

The plan was reviewed before design work by reviewers who had no part in it,
and a second set of cases (S1 to S3) was later raised against the same plan.
The change to chopped integrators was reviewed again in the same way (C1 to
C5).
Each case was worked from the plan's numbers, and R1 and R4 were also checked
against a run of the ideal difference equations. No limit was eased to close
any of them. The table gives each failing case, its severity, the fix, and
the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - A 250 Hz fit on a 1024-clock bitstream carries 0.13 to 1.8 mV of
       quantization noise at the input, so even a perfect circuit reads 26 to
       39 dB of PSRR against the 45 dB row.
     - High
     - The figure is an AC run of the first integrator closed around Ci1 in
       its integrate phase, 20 log of H_ref over H_vdd at 250 Hz, with
       bench-only 1e9 H inductors holding the DC point.
     - Superseded by the chopped integrators (C2 to C4). The ``psrr`` row is
       now read from a transient record of both chopped integrators with
       forced bits, which carries no quantization noise, and the AC run is
       kept as the printed ``psrr_unchopped`` figure. The ``psrr.py`` and
       ``psrr_ac.py`` tests cover the scripts. The row is still missed and
       stays in signoff/pending.
   * - R2
     - VCM +/- 0.25 V per pin is full scale, not half scale, so the DC runs
       would compare overloaded loops.
     - High
     - Half scale is VCM +/- 0.125 V per pin. The expected mean is computed
       from the pin voltages that the bench applies.
     - ``mod_dc`` prints ``expected_pos`` and ``expected_neg`` beside the
       measured means.
   * - R3
     - The ph2 kick forward-biases an input well for about a microsecond,
       which a DC sweep around VCMI cannot see.
     - Medium
     - Node capacitance bounds the kick, input devices have several fingers
       with shared sources, and every device carries as, ad, ps and pd.
     - ``junction`` bench at every corner at 0 and 70 C. The worst kick
       leaves 105 to 126 mV of forward bias at tt, and the pin current stays
       below 0.001 % of the tail current.
   * - R4
     - The 256-clock mean carries the first integrator's end state, so two
       correct loops can differ by up to 1.4 % of full scale.
     - Medium
     - The model agreement compares means corrected for the end state and
       prints the plain means beside it.
     - ``model_agreement`` row of the ``model`` bench at every corner, which
       prints the corrected and plain means of both sides; it reads 0.19 to
       0.29 % FS corrected, while the plain means differ by up to 0.78 %
       (design notes, section 8.2). The correction is tested in
       tests/test_model.py on ideal-loop records at known levels.
   * - R5
     - The bootstrapped gate reached 1.85 V at full scale and 1.1 V.
     - Medium
     - The boost is set by charge sharing, Cb / (Cb + Cgate) <= 0.95, and the
       pins have an absolute range of 0 V to VDDA.
     - ``boot_gate``, ``boot_stress`` and ``boot_drive`` rows on the
       ``bootswitch_tran`` bench at every corner, and ``make overstress`` at
       1.1 V with full-scale and over-range pins. The target misses: 2.117 V
       at ff_hot and 2.147 V at ff, 0 C with the pins at VDDA and 0 V, and
       1.804 V at that crossing at full scale (design notes, section 10.2).
       It stays in signoff/pending.
   * - R6
     - The locked corners cancel the weak-inversion settling, while 70 C
       with high capacitance is 27 % slower.
     - Medium
     - The crossings make target runs the short benches at the crossings.
     - ``make crossings`` on the schematic (design notes, section 6): three
       bootstrap rows are missed at the crossings, and the target stays in
       signoff/pending until it is rerun with the core extracted.
   * - R7
     - The CPU budget had no per-clock figure.
     - Medium
     - PSRR left the whole-modulator deck, and the first whole-modulator deck
       was timed per clock before any clock count was fixed.
     - The per-clock time in the design notes, section on simulation time.
   * - R8
     - The noise budget left out the flicker noise of the folding sinks.
     - Medium
     - Large folding sinks, and a flicker row in the noise budget.
     - The ``model`` bench reads each OTA's noise from a .noise run of the
       whole OTA in its integrator, so the folding sinks' flicker noise is
       included, and the model chops it to 8 kHz. The noise budget of the
       datasheet (section 7) lists every source as a .noise estimate or
       kT/C: the circuit noise is 40 to 50 uV in the band against 281 uV of
       quantization noise.
   * - R9
     - VCMI near 0.65 V with pfet_01v8 needs W/L near 800, whose input
       capacitance cuts the feedback factor.
     - Medium
     - The input devices are pfet_01v8_lvt with a long channel.
     - ``ota_ac`` (loop phase margin with the real input capacitance) at
       every corner.
   * - S1
     - The worst ph2 kick was taken at -4 dBFS (0.41 V). A full-scale input
       against the opposite reference steps the plate by 0.5 V, which adds
       about 25 mV of forward bias at 70 C.
     - Medium
     - The junction bench applies a full-scale input (0.75 V and 0.25 V) and
       the opposite bit for one clock.
     - ``junction`` bench.
   * - S2
     - The first OTA's offset is integrated like an input, so it adds
       directly to the DC mean, and the sink mismatch is multiplied by about
       6 through the body transconductance.
     - Medium
     - Both OTAs are chopped at fs/2.
     - ``dc_mean_mismatch`` row, ``mod_dc`` at tt with three mismatch
       samples. It read 3.9 to 7.0 % unchopped and reads 0.78 % chopped.
   * - S3
     - The CMFB loop sees a threefold lighter load on the second integrator,
       so a margin measured on the first one can hide a 51 degree loop.
     - Medium
     - The CMFB bench runs both integrators' capacitors and loads in both
       phases and reports the lowest margin.
     - ``cmfb_loop`` bench at every corner. The second integrator in ph1 is
       the lowest case, at 87 degrees.
   * - C1
     - At each chop swap the OTA's input difference stays at its offset, so
       y1 steps by 2 k Vos and the summer weights it by 8. With 35 mV of raw
       offset on both OTAs the ideal equations lose 3 to 5 dB and the peak
       swings reach 189 mV (y1) and 200 mV (y2) per side, against about
       160 mV at ss_cold.
     - High
     - Each OTA's raw offset is held at 10 mV for the worst of 30 samples,
       and the model carries both chopped offset terms.
     - ``ota_offset`` row (``ota_ac``, 30 samples at tt) and the
       ``mismatch`` make target. The first-cut sizes read 34.3 mV worst; the
       OTA sized for offset reads 5.8 mV worst (sample 8) in the sign-off
       run and in ``make mismatch``, so the row is met on the schematic.
   * - C2
     - The unchopped second OTA's ripple conversion reaches the input
       divided by only 2.55 at 250 Hz, which leaves the channel near 40 dB.
     - Medium
     - Both OTAs are chopped with the same phases, and the PSRR bench chains
       integrator2 behind integrator1.
     - ``psrr_channel`` row, three corners with three samples. The
       sign-off run reads 20.3 to 43.6 dB, with six of the nine floors
       below 65 dB, because the chopper divider slips (design notes,
       section 4.26); the row stays in signoff/pending.
   * - C3
     - Two PSRR records of 192 clocks for each of nine corner-samples added
       58 to 75 CPU-minutes to the 158 of the first cut.
     - Medium
     - One record a sample, the ripple starting after settling, one ripple
       period counted. The modulator decks' tolerance is settled by a
       regression against the difference equations.
     - Tolerance study and sign-off run times in the design notes (sections
       1 and 2).
   * - C4
     - A run without ripple gave neither the floor nor the chopped offset,
       and an open integrator with forced bits reads a false offset through
       the OTA's finite gain.
     - Medium
     - The bench without mismatch is printed as the systematic conversion,
       the floor is read from the clocks before the ripple, and the chopped
       offset is read in closed loop from ``mod_dc`` with mismatch.
     - ``psrr_systematic``, ``psrr_floor`` and ``dc_mean_mismatch`` rows.
   * - C5
     - cap_mim_m3_1 scales its mismatch by mf, not mult, so m= with mult=
       would still give copied MIM units one draw.
     - Low
     - A copied MIM unit carries mf= or is repeated as its own instance.
     - A reading of every cell at this change: no MIM is copied with m=,
       every unit is its own instance.

The third round reviewed the chopped, drawn core against ripple (D1 to D10).
Its fixes and the runs that cover them are given in the table below, and
the figures of those runs are in the design notes, section 11.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - The forced alternating bits of the PSRR record lock to the fs/2 chop
       (rho = 1), so an error that differs between the chop states becomes
       a DC input error that follows the supply (33.4 dB at ff_hot without
       mismatch).
     - High
     - ``psrr`` is the whole modulator in closed loop at u = 0, regressed
       on its own bits. The forced-bit record is kept as ``make lock``. The
       chop rate was chosen by measurement.
     - ``psrr``, ``psrr_channel``, ``psrr_floor`` and ``psrr_systematic``
       on the closed-loop record. At fs/2 the loop's own bits locked
       purely at every corner, so no fit could be made, and the clkgen now
       divides by eight. In the clean-clone CI of commit 3edede1,
       ``psrr`` and ``psrr_systematic`` are met, and ``psrr_channel`` and
       ``psrr_floor`` are still missed and stay in signoff/pending.
   * - D2
     - Latch nodes of a few fF flip in one accepted step.
     - High
     - 100 fF of MIM on both nodes of a new bit latch, which is
       transparent from the strobe until ph2 rises and feeds both the DAC
       and DOUT. The divider's latches first got the same loads, and one
       still flipped in a PSRR record at ss_cold, so they are now dynamic,
       each storage node rewritten every clock and held on 100 fF, with no
       keeper loop left to flip.
     - ``chop_slips``, ``psrr_chop_slips``, ``systematic_chop_slips``,
       ``tone_chop_slips``, ``model_chop_slips``, ``startup_chop_slips``,
       ``supply_chop_slips`` and the DOUT glitch rows, all at zero, and
       ``bitlatch_tran``.
   * - D3
     - The drawn CMFB's clock couplings dominate the systematic conversion.
     - Medium
     - The CMFB is redrawn with a VSSA sheet over the switches and clock
       buses, the capacitors moved clear of the clock wires, and PMOS gate
       pads trimmed so that each sense node sees equal coupling from a clock
       and its complement.
     - Coupling table and the systematic figure with the drawn CMFB alone,
       before and after (design notes, section 11.3); ``cmfb_pm`` in
       signoff/cmfb.toml.
   * - D4
     - 5 % of each DAC step is unsettled at the end of ph2.
     - Medium
     - The bias cell doubles every bias current, within the 1.2 uA stretch
       supply row. The fit's unsettled share had also taken up the swap's
       jump, which the swap columns of D6 now carry.
     - ``dac_settling`` (``psrr_nominal.unsettled_pct``, at most 1 %), and
       the supply rows.
   * - D5
     - The bootstrapped gate passes 1.8 V at a crossing.
     - Medium
     - A clamped boost was tried and not found; the cell is unchanged.
     - ``crossings`` and ``overstress`` stay in signoff/pending, with the
       attempt in the design notes, section 11.6.
   * - D6
     - The closed-loop fit leaves out the chop terms.
     - High
     - One regression on u - v, v[n-1], y1, y2, chop, chop v, the
       chop-step column, the swap columns (the held bit, the held bit times
       the swap's direction, y1 and y2 on the clocks that swap; all left
       out at fs/2, and any that repeats the others left out at fs/8), a
       constant, a 250 Hz pair from the ripple's start and
       a second pair before it; a fit whose scaled matrix has a condition
       number of 1000 or more is refused.
     - tests/test_psrr.py: 7.2 mV steps, the 2.26 mFS lock term and a
       known 250 Hz term read back within 0.5 dB at fs/2 and fs/8, and
       with swap terms of the fitted size at fs/8; a pure-alternation
       record is refused.
   * - D7
     - The chop rate alone cannot reach 45 dB, and one closed-loop record is
       a draw.
     - High
     - The plan's ``psrr_lock`` row was not built. The forced-bit record
       runs as ``make lock``, outside the sign-off run, because the CPU
       budget has no room for it.
     - Listed in signoff/pending as ``psrr_lock``.
   * - D8
     - fs/8 is not budgeted in the loop.
     - Medium
     - The model takes the chop rate from the clkgen (``chop_clocks``), and
       ``make chop_rate`` runs its 65,536-clock record at both rates with
       each corner's parameters and worst offsets. The swap share is not
       yet in the model.
     - ``make chop_rate`` (design notes, section 11.4).
   * - D9
     - The CPU budget has no room for the additions.
     - Medium
     - The rate comparison and the lock study are make targets, and the
       fit uses the record's existing clocks.
     - Clean-clone CI run with its per-bench times (design notes,
       section 2). One such run was made, not the two that the fix asks
       for.
   * - D10
     - A bit latch that closes on the edge that starts the DAC lets late
       decisions through.
     - Low
     - The latch closes on the rise of ph2, and a new slow-rise stage puts
       ph2d at least 12 ns after it at ff_hot (59 ns at tt, 495 ns at
       ss_cold).
     - ``bitlatch_tran``, which sweeps the decision across the closing edge
       and prints the margin, the changes outside the window and whether a
       late decision gives the held bit.
