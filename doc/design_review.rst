..
   ---------------------------------------------------------------------------
   design_review.rst : plan review findings and the runs that cover them
   ---------------------------------------------------------------------------

=================
Plan review table
=================

Before any design work the plan was read against the specification alone,
and each finding below was shown with a failing case worked through from the
kit's device parameters, without simulation. The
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
       sets it. VCB now comes from a replica of the back-termination (R27).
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
       the Vbe-referenced OB. k is now 2/9 (R27).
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
     - The core has ``signoff/core.toml`` of kind analog, with the locked
       ``signoff/core.limits.toml`` and the bench ``core_ac``.
     - DRC, LVS and row ``core_bandwidth`` of ``signoff run
       signoff/core.toml``.

======================
First-cut review table
======================

The landed first cut was run from a fresh clone and read as netlists,
benches and operating points. The table gives each finding, its fix and the
run that covers it. Figures named "extracted" come from ``signoff sim`` or
``signoff run`` with the drawn core in the lane.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R12
     - ``buffer_loop`` and ``mirror_loop`` measured stand-in copies of the
       offset pair and the tails with ideal sources, not the driver.
     - high
     - Both benches run the whole lane (``benches/driver.spice``) with every
       cell in place. Two AC current probes at the ends of the series
       resistor next to the high-impedance node (XR2 before the gate of XM6,
       XRC before REF) give the lane's two-port there, the resistor is taken
       out as 1/R, and Middlebrook's voltage and current ratios give the loop
       gain of a break at that node. At tt the method agreed with a series
       probe inserted in a scratch copy of the netlist to four decimals
       (buffer) and within 0.03 degrees (mirror). The buffer runs at VOFS
       0.6 V, 1.2 V and 1.8 V.
     - Rows ``buffer_phase_margin`` (locked) and ``mirror_phase_margin``
       (own) at every corner, extracted core.
   * - R13
     - The offset tail ran 3.8 % low at fast_cold, and the -0.4 V end kept
       25 mV of margin over 30 samples.
     - high
     - The offset tail is ten Nx=6 units at 2.4 mA (0.4 mA per Nx, below the
       mirror density), so it carries 24 mA and keeps out of soft
       saturation at its lowest Vce. The follower sources' collector rppd
       went from 46 ohm to 72 ohm, which moves their ratio from 1.036 to
       within 0.999 and 1.018. OB was lifted 40 mV (RX 6 um). On the
       extracted core both offset ends keep 72 mV or more over 30 samples at
       every corner. Design notes section 10 gives the five attempts. The
       tail is now twelve Nx=4 units at the reference's density (R37), and
       the margin is taken over 60 samples (R28).
     - Offset rows with 8 samples in CI, the 30-sample run of ``make
       corners`` (datasheet), and the headroom table of ``make headroom`` at
       VOFS 0.6 V, 1.2 V and 1.8 V.
   * - R14
     - A cascode reached 0.2 V at the trough at a crossed corner.
     - medium
     - Listed, not fixed. Lowering VCB gives the cascode room but takes it
       from the pair and the conducting offset device at slow_cold, which
       share CP (design notes section 11). On the extracted core at the four
       corners the lowest Vce is 0.21 V (P cascode, slow passives, 85 C,
       3.465 V, VOFS 1.8 V, where the offset is about -0.53 V), and P1dB at
       that control end stays at 1.04 Vppd or more. Fixed since by R27 and
       R43: the lowest signal-path Vce is 0.339 V at the locked corners, and
       0.241 V at one crossing, which stays listed.
     - ``vce_min_v`` of bench ``vce``, ``p1db_high_vppd`` of bench
       ``compression``, and the crossed-corner table of the datasheet.
   * - R15
     - Power-up was shown only as an average current.
     - medium
     - Bench ``powerup`` ramps VCC, then IREF 40 ns later, and runs once
       with IREF absent. It prints VBN, VCB, the output common mode and the
       offset after settling, and the highest Vce. With IREF absent every
       source is off and the off devices reach VCC (3.47 V at 3.465 V), below
       BVcbo (3.8 V minimum) with their bases held low. REF and the bases
       on it floated then, which R29 fixes, and IREF now ramps over 1 us.
     - ``make typ`` and ``make corners`` (bench ``powerup``).
   * - R16
     - Two documents said that work was done by hand.
     - low
     - Both now say what was run.
     - Reading this table and ``doc/design-notes.md``.

=====================
Layout review table
=====================

The layout plan was read against the netlists as built and the kit's process
specification. The drawn core follows it as below.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R17
     - The back-termination at 24 um meets the rppd limit at 34 mA, and a
       PCell strip fed at one end carries 26 times its Metal1 rating.
     - high
     - The back-termination is 30 um by 5.5 um (49.98 ohm in a tt run of
       the kit's rppd), 1.17 mA/um at 35 mA. Every strip is strapped along
       its length, and the script states each wire's current and rating.
     - Comments of ``layout/output_stage.tcl``, ``offset_stage.tcl`` and
       ``bias_mirror.tcl``, against the process specification's current
       densities.
   * - R18
     - Emitter wiring resistance moves the gain, and extraction cannot see
       it.
     - high
     - The emitter stacks, straps and R_EE's end strips are stacked over
       their full width: 0.148 ohm from the pair's emitters to R_EE on EP and
       0.179 ohm on EN, computed in the script from sheet resistance, lengths
       and cut counts. R_EE is shortened to 3.674 ohm (54.43 um), so R_EE and
       its wiring make 4.0 ohm.
     - Row ``gain_typ`` on the extracted core, and the resistance budget in
       ``layout/output_stage.tcl``.
   * - R19
     - A VSS strap fed from the axis lifts the far tails by 5.3 mV.
     - high
     - Each tail row has its own TopMetal1 and TopMetal2 strap over the row,
       the reference units sit in slots on the axis inside the tail rows,
       and the VSS pin is on the TopMetal2 spine between the two rows. Feet
       spread by 0.22 mV in row T1, 0.11 mV in row T2 and 0.13 mV in the
       bias star, and the spine adds 0.21 mV, 0.16 mV and 0.09 mV to the
       pin (computed in the scripts from sheet and via resistance).
     - Offset rows on the extracted core, and the drop budgets in
       ``layout/core.tcl`` and the leaf scripts.
   * - R20
     - One VSS plate sized for 80 mA needs metal wider than 30 um.
     - medium
     - VSS runs in straps of 20 um to 22 um on TopMetal1 and TopMetal2.
     - DRC of ``signoff run signoff/core.toml``.
   * - R21
     - Mirror-image wiring cannot hold in an interleaved row, and the
       emitter MIM loads EN alone.
     - medium
     - EP and EN use the same layers, and EP is 6 % longer. BP and BN carry
       29.7 fF and 32.8 fF, so BN misses the 30 fF budget by 2.8 fF (listed
       in ``signoff/pending``). The MIM's bottom plate (about 8 fF) loads EN
       alone, as the script notes.
     - Extracted capacitances of ``signoff extract signoff/core.toml``, and
       rows ``bandwidth`` and ``gain`` on the extracted core.

==================
Model review table
==================

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R22
     - The model is refitted to faulty transistors, so ``bw_error_pct``
       stays at the fit error, and the stretch row ``rlm`` is dropped from a
       fault run. No gating row saw a model fault.
     - high
     - The project's own binding row ``model_offset_low`` holds the model's
       ``offset_min_v`` at -0.4 V or below at every corner. Its margin on
       the product is 0.11 V or more (-0.510 V at slow_cold to -0.530 V at
       tt, ``make corners``). The second circuit fault draws the offset
       buffer's level-shift resistor R12 at 3.84 um, and the model then
       gives -0.215 V to -0.276 V over the four corners (``signoff sim
       signoff/blodrive.toml model --schematic`` on a copy with the patch
       applied, buffer with its output follower).
     - Row ``model_offset_low`` of ``signoff run signoff/blodrive.toml`` at
       every corner, and its faults check (fault
       ``short_level_shift_resistor``).
   * - R23
     - With the core drawn, a slip in a core leaf's schematic moves no row.
     - high
     - The circuit fault moved to ``input_ef``: both input terminations are
       drawn at the length of 100 ohm. The ``sparam`` bench on the
       schematic gave Sdd11 of -7.7 dB at tt against -10 dB.
     - The faults check of ``signoff run signoff/blodrive.toml`` (fault
       ``long_input_terminations``, row ``input_match``).
   * - R24
     - A command bench can run the wrong supply (a deck's own ``.param vdd``
       after the header) or the schematic core (``core.spice`` ahead of the
       netlist), with only a "redefinition ignored" warning.
     - high
     - The model bench writes each deck as the header, the netlist, a lane
       fixture without ``spice/core.spice`` (``spice/lane.spice``), the deck
       body and ``.param vdd`` from ``$SIGNOFF_VDD`` last. Every deck records
       V(VCC) as it ran, the bench prints ``supply_v`` and fails when it
       differs from the corner's supply, and fails on any "redefinition" or
       error line in a log.
     - ``supply_v`` of the ``model`` bench at every corner (3.3 V, 3.135 V,
       3.135 V and 3.465 V in ``signoff sim signoff/blodrive.toml model``
       at the four corners). Pytest
       ``tests/test_model_bench.py``, which runs a deck with a repeated
       subcircuit and supply through ngspice and checks that the scan fails.
   * - R25
     - Compiling the model inside each corner's run breaks loading, because
       the corners run side by side and each loads the file at its start.
     - medium
     - ``make model`` compiles ``model/blodrive.va`` once with OpenVAF into
       ``build/model/blodrive.osdi``, which ``[spice] osdi`` lists. ``make
       check`` builds it before either ``signoff run``, and the bench only
       checks that it exists.
     - ``bash .ci/run`` on a fresh clone.
   * - R26
     - Two real poles fitted to this response end with equal time constants
       and miss the bandwidth.
     - medium
     - The core response is one pole pair (f0, Q) with Q bounded to 0.3 to
       2. C_out is a fitted value that also absorbs the emitter MIM's zero,
       and the datasheet says so (section 9).
     - Row ``model_bandwidth`` at every corner (at most 1.22 % in the same
       run). Pytest ``tests/test_fit.py`` recovers two pole pairs
       through the coil's zero within 1 %.

====================================================
Review of the drawn core and the model, circuit part
====================================================

The landed lane was run from a fresh clone and read again at the control
ends. The circuit and bench findings are fixed in the lane as below. The
layout findings R34 to R36, the model findings R39 to R42, R45 and R46 and
the lane findings R47 to R50 are listed in ``signoff/pending`` until their
parts are built.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R27
     - The P cascode had 0.30 V of DC Vce at slow_hot and VOFS 1.8 V, and
       P1dB fell from 1.25 Vppd to 1.04 Vppd between VOFS 1.2 V and 1.8 V.
     - high
     - A 400 ohm rppd bleed from VCC into CP and CN (5.1 mA) lifts the
       output common mode by about 0.25 V. VCB comes from a replica of the
       back-termination (698 ohm, 1.5 mA from the tails' mirror), so CP
       follows the outputs across the rppd corner and the supply. The
       offset tail runs at the reference's density, and the attenuator
       narrows the control range (k = 2/9).
     - Own rows ``vce_min_signal`` (bench ``vce``, every corner at its own
       supply, 0 C and 85 C), ``compression_vofs_low`` and
       ``compression_vofs_high``, and the crossed-corner table of the
       datasheet (``make crossed``).
   * - R28
     - The offset current had been raised for a spread that was sampling
       noise.
     - medium
     - The offset current stays at 24 mA, now as twelve Nx=4 units at
       0.5 mA per Nx. A 60-sample run at every corner shows at least three
       sigma of margin at both ends, with the span centred near -0.175 V.
       Spreads of two views are compared only over 60 samples or more.
     - The 60-sample offset run of ``make corners`` (``blodrive.spread``
       prints mean, sigma, worst and margin), recorded in the datasheet.
   * - R29
     - With IREF absent, REF floated and QH (and QF through RX) had an open
       base at 2.5 V of Vce.
     - high
     - A 50 kohm rppd from REF to VSS holds both bases. It takes 4 % of
       IREF, which the reference's emitter resistors (54 ohm) give back.
     - Own rows ``open_base_late`` and ``open_base_noiref`` (at most 0) on
       bench ``powerup``: IREF ramps over 1 us after VCC, and a second run
       without IREF. It prints the count of npn13G2 whose base has no
       resistive path (0 in both runs at every corner and crossing) and
       the highest Vce among them.
   * - R30
     - VCB had no bypass and no bench looked at the cascodes' common-mode
       loop.
     - medium
     - VCB has a 1 pF MIM to VCC, a 0.23 GHz corner with the replica's
       698 ohm. With the follower gone no active loop is left on VCB.
     - Bench ``cmstep`` (2 mA steps into both outputs with a 50 ps edge)
       and own row ``cm_overshoot`` (at most 10 %) at every corner.
   * - R31
     - The headroom table hid the split between the stacked devices and
       the control ends.
     - medium
     - The ``headroom`` bench prints the cascodes, the pair, the conducting
       offset device with OT and the offset tail, each at DC and at the
       trough, at VOFS 0.6 V, 1.2 V and 1.8 V.
     - ``make corners`` and ``make headroom``, datasheet section 6.
   * - R32
     - The schematic blocks had no wire loads on their internal nets.
     - medium
     - ``input_ef`` and ``offset_buffer`` carry estimated loads on the
       follower, source and buffer nets (10 fF to 40 fF, set from the
       core's extraction for nets of the same span), and the nets between
       blocks went from 10 fF to 20 fF.
     - Row ``input_match``.
   * - R33
     - A low-frequency doublet set the group-delay figure.
     - medium
     - Two causes. The pair's self-heating gives a real rise of about
       0.2 dB below 0.1 GHz, which ngspice's ``.ac`` shows with the wrong
       sign (design notes section 25). It is bounded, not removed. The
       offset buffer's output impedance let CP couple back through the
       offset pair, and an emitter follower inside the buffer's loop
       removes that part.
     - Stretch row ``group_delay``, and the transistor PRBS13Q record of
       ``make rlm``.
   * - R37
     - The mirror's reference units sat 3.5 um above the tails they set,
       and the offset tail ran at 0.4 mA per Nx against 0.5 mA.
     - medium
     - The reference units sit at the tails' height, and every source on
       VBN, the offset tail included, runs at 0.5 mA per Nx with 25 mV of
       degeneration.
     - The ratio table of the ``headroom`` bench at every corner.
   * - R38
     - Documents and comments had gone stale.
     - low
     - The datasheet, the schematics' comments and the layout scripts'
       comments follow the circuit as built.
     - Reading.
   * - R43
     - The planned levers alone left slow_hot 82 mV short.
     - high
     - The bleed moves the sum, as in R27. Design notes section 21 gives
       the eight attempts on the schematic.
     - Own rows ``vce_min_signal``, ``compression_vofs_low`` and
       ``compression_vofs_high``.
   * - R44
     - The budget left out the offset pair's emitter node OT under CP.
     - high
     - The headroom split gives the conducting offset device with OT, and
       the own Vce row holds the offset pair with the rest of the signal
       path.
     - Bench ``headroom`` at both control ends, row ``vce_min_signal``.

======================================================
Review of the room at the offset ends and the tracking
======================================================

The landed lane with the bleed, the replica VCB and the drawn core was run
again at three locked corners and two crossings, and one npn13G2 was
simulated alone with and without self-heating in DC, transient and
``.ac``. The findings are fixed in the lane as below. Figures named
"extracted" come from ``make corners`` and ``make crossed`` with the drawn
core in the lane.

.. list-table::
   :header-rows: 1
   :widths: 5 28 8 30 29

   * - No.
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R51
     - The replica set VCB from fixed sinks and the cascodes' base
       current, which the cascode current does not follow. The output
       common mode less VCB ran from -96 mV (fast HBTs, slow passives,
       85 C) to +85 mV (slow HBTs, fast passives, 85 C) on the schematic,
       and the P cascode kept 0.241 V at the hot fast crossing.
     - high
     - VCB comes from a replica of a third of one output: copies of the
       pair's half tail and of half the offset tail at the tails' own Vce,
       less a copy of the bleed, into the back-termination at a third of
       its width. The offset branch's replica cascode takes its base
       through 26 kohm, so its base current moves the bleed copy and
       cancels the cascodes' base current in the replica's drop. Each copy
       is built from separate units, because a single instance carries the
       kit's 10 % area mismatch into VCB. Design notes sections 31 and 37.
     - ``cm_less_vcb_v`` of the ``headroom`` bench at every corner,
       crossing and VOFS 0.6 V, 1.2 V and 1.8 V, and
       ``cm_less_vcb_low_v`` and ``cm_less_vcb_high_v`` of the ``vce``
       bench on the extracted core (datasheet section 6); the offset rows
       over 8 and 60 samples.
   * - R52
     - ngspice 45's ``.ac`` inverts the npn13G2 self-heating (one Nx=2
       device at 1.5 mA: 29.8 mS in DC and transient, 27.9 mS
       isothermal, 25.9 mS in ``.ac`` below its 26 MHz thermal pole). The
       group-delay row was read from it, and so were the follower
       peaking's 10 MHz reference, the whole buffer loop (crossover near
       20 MHz), the model's input resistance and the datasheet curves.
     - high
     - The pending row ``group_delay`` gives a reason that starts with
       'tool:'. Bench ``thermal_delay`` takes the group delay from an
       ``.ac`` with every npn13G2 held at its operating temperature, times
       the thermal doublet fitted to a 100 ns step on the transistors.
       Below 0.5 GHz every other bench reads DC sweeps and settled sines.
       The true figure missed 7.5 ps at tt (7.79 ps) and fast_cold
       (12.40 ps), set by the pair's self-heating. Three attempts on the
       pair and the followers were recorded, and the lane takes four
       Nx=10 pair devices a side, five Nx=3 followers a side and R_EE at
       6.0 ohm (design notes sections 33 and 34).
     - Own stretch row ``group_delay_time`` at every corner (7.31 ps at
       fast_cold), the tail table of datasheet section 4.2, rows
       ``ef_peaking``, ``buffer_phase_margin``, ``mirror_phase_margin``
       and ``input_match`` on their moved readings (datasheet section
       4.1), and ``tests/test_thermal.py``.
   * - R53
     - Tracking adds no room, and more bleed no longer helps the cascode.
       With the larger pair of R52 the crossing with fast HBTs, slow
       passives and 85 C came to 0.282 V in the pair on the schematic.
     - high
     - Seven level-shift diodes a side at 1.43 mA lower the pair's emitter
       by about 9 mV, and the replica's constant (XRVCB 20 nm short of a
       third) was set where the cascode and the pair limit together at
       that crossing. No other lever was needed. Design notes section 32.
     - Own row ``vce_min_signal`` at the locked corners (0.322 V at
       fast_cold, 85 C) and at the six crossings (datasheet section 7).
   * - R54
     - A group delay differentiated from one long step is noisy at the
       high end, and sines at a few spread frequencies halve the doublet's
       peak delay.
     - medium
     - Neither is used. The electrical part comes from the held ``.ac``,
       and the thermal part is a pole and a zero fitted to the step's slow
       tail and added analytically. The sum differs from the full ``.ac``
       above 1 GHz by 0.31 ps or less, which is the ``.ac``'s own inverted
       doublet, and matches the step's settled gain within 0.04 %. A
       corner costs 21 s to 33 s of CPU.
     - Bench ``thermal_delay`` at every corner, its printed agreement
       figures ``gd_vs_ac_ps`` and ``lf_gain_error_pct``, and the fit's
       cases in ``tests/test_thermal.py``.
