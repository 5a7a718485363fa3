..
   ---------------------------------------------------------------------------
   design_review.rst : plan review findings and the runs that cover them
   ---------------------------------------------------------------------------

=================
Plan review table
=================

Before any design work the plan was read against the specification alone,
and each finding below was shown with a failing case worked by hand. The
table gives the fix that the design carries and the bench, row or run of this
project that covers it. Rows are judged by ``signoff run
signoff/blodrive.toml``. A run marked pending is listed in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - A beta-helper reference sits at two Vbe (1.70 V to 1.78 V at 0 C), and
       the VCB and IBUF sinks and the helper collector sit at 2.0 V to 2.5 V
       at 3.465 V, past the 1.6 V limit of npn13G2.
     - high
     - The reference collector has a 1.15 kohm rppd, the helper and the OB
       follower have an sg13_hv_nmos in their collectors, the VCB sinks have
       series rppd, and the IBUF sink has an sg13_hv_nmos cascode.
     - Row ``vce_max`` (bench ``vce``) at every corner, 3.465 V, 0 C and
       85 C. Per-device Vce in the ``headroom`` bench.
   * - R2
     - The input-follower sources reach 1.74 V to 1.83 V at 3.465 V and
       85 C, a case that no corner of the first plan reached.
     - high
     - A 46 ohm rppd (0.46 V) in each side's source collector, and the vce
       row runs at 0 C and 85 C at every corner.
     - Row ``vce_max``, locked with both temperatures.
   * - R3
     - The stack cannot close at the slow corners with single Nx=10 devices:
       the tail lacks room at slow_cold and pair plus cascode lack room at
       slow_hot.
     - high
     - Tail Nx 30 and pair Nx 20 per side, cascode Nx 30, 10 mA followers,
       25 mV tail degeneration, and VCB from a follower so that CP tracks
       the pair emitter. The level-shift diode stays, as the specification
       sets it.
     - Row ``compression`` and the printed ``p1db_low_vppd`` and
       ``p1db_high_vppd``, ``vce_min_v`` of bench ``vce``, and the headroom
       table of ``make corners``.
   * - R4
     - Without a coil the bandwidth is about 17.7 GHz at the slow corners.
     - high
     - A 250 pH coil with Q = 10 at 20 GHz (``spice/coil.spice``) and a 1 pF
       emitter-peaking MIM across the pair's emitter resistor.
     - Row ``bandwidth`` (bench ``sparam``) at every corner.
   * - R5
     - With single-instance devices the output offset sigma is about 34 mV,
       and the -0.4 V end keeps 5 mV of margin.
     - high
     - Every matched device is ten separate instances, the buffer's mirror
       and input pair are large, and the offset tail is 20 mA.
     - Rows ``offset_high``, ``offset_low`` and ``offset_gain_change``,
       eight mismatch samples at every corner.
   * - R6
     - CP is about 0.8 V at slow_cold, so the offset tail saturates where
       -0.4 V is needed.
     - high
     - Offset pair and tail Nx 20 and 40, 4 ohm degeneration per side, and
       VCB placed so that CP stays above 0.85 V at slow_cold.
     - Row ``offset_low`` at slow_cold, and CP in the headroom table.
   * - R7
     - A unity follower from VOFS drives OA above 1.45 V and saturates the
       conducting offset device at slow_cold.
     - high
     - The buffer attenuates, OA = OB + k (VOFS - V0) with k = 0.25, around
       the Vbe-referenced OB.
     - Offset rows, and row ``vce_max`` at both VOFS ends.
   * - R8
     - The beta-helper loop has about 12 degrees of phase margin.
     - high
     - A 1.5 pF MIM on the reference node, in series with 150 ohm that puts a
       zero near the VBN pole (VBN carries about 4 pF of bases, not the
       0.35 pF of the plan).
     - Own row ``mirror_phase_margin`` of 45 degrees (bench ``mirror_loop``).
   * - R9
     - A reference at 1.7 V runs about 18 K hotter than the outputs, so every
       output loses about 18 %.
     - medium
     - The reference runs at about 0.5 V Vce and the outputs' current
       density.
     - Offset rows, and the mirror currents in the headroom table.
   * - R10
     - 64 random symbols hold all six worst pattern pairs for about 6 % of
       seeds, so the eye is optimistic and seed-dependent.
     - medium
     - The order-3 de Bruijn sequence over four levels after eight settling
       symbols (``blodrive.pam4``).
     - Rows ``pam4_typ`` and ``pam4``, and ``tests/test_pam4.py``.
   * - R11
     - The locked models configuration runs no DRC, LVS or extraction.
     - medium
     - The core gets ``signoff/core.toml`` of kind analog once drawn.
     - Pending: the core is not drawn yet (``core-layout`` in
       ``signoff/pending``).
