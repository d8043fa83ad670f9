.. ----------------------------------------------------------------------------
.. design_review.rst  Review findings and how they are covered
.. ----------------------------------------------------------------------------

====================
NENLAD design review
====================

1 Scope
=======

The plan was reviewed against the specification before circuit work, and a
second reading of the plan added one case on the power-down switches. The
first cut was then reviewed as built (section 4). Each finding below has its
failing case, its severity, the fix built into the design, the test or run
that covers it and its status. Each row's figures come from the ``make
test`` run of the design as it stood when the row was closed, unless the row
names another run. Rows 18 and 20 come from the run with the ladder, mirror,
sinks and PD buffer all extracted. The earlier rows were not rerun on that
design.

2 Findings of the plan review
=============================

The table carries the eight findings of the plan review forward.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 1
     - Peaks two times apart cannot keep the sum flat; the worst 2.5-times
       window exceeds 8 % over 12 to 16 times.
     - high
     - Step of 2.6 to 3.0 with unequal heights. The square-law first cut
       uses 2.8 over 16 times. The ngspice refinement holds every step
       between 2.6 and 3.0 and every height at 15 % of ISUM or more. The
       refit to whole resistor segments moved the steps to 3.08, 2.91 and
       2.45 (doc/failures.rst, entry 10).
     - ``tests/test_sizing.py`` (s = 2 against s = 3),
       ``tools/refine_ladder.py``, line_regulation at every corner
     - Met. The sizing fit gives 15.2 % (square law) and 12.3 % (weak
       inversion) at s = 2 over 16 times, and 5.9 % and 2.6 % at s = 3.
       line_regulation is 3.58, 4.66 and 1.68 % at typical, slow and fast,
       and at most 4.92 % at the crossings (doc/crossings.rst).
   * - 2
     - Fast corner at 2.0 V not budgeted; an I*R cascode bias in rhigh puts
       the peak devices in triode.
     - high
     - Sooch stacks in both mirrors, whose cascode drop tracks Vdsat.
       Every stack checked at 2.0 and 3.6 V, -40 and 125 C, at all three
       corners.
     - headroom bench, saturation_margin row (Vds less Vdsat of M1 to M5,
       the PMOS output cascode and the sink cascodes, at least 0.05 V)
     - Met. The worst margin is 0.075 V (M1, ff MOS with rhigh wcs, 3.6 V,
       125 C) in ``signoff/nenlad_schematic.toml``.
   * - 3
     - Drain modulation of M2 to M5 exceeds its 1 % share as ISUM follows
       VDD.
     - medium
     - L of 30 um for M1 to M5. L of 10 um read 2.1 % at slow.
     - ladder_drain bench, drain_modulation row (ISUM node 0.8 to 2.4 V)
     - Met. 0.65, 0.84 and 0.47 % at typical, slow and fast.
   * - 4
     - Start-up figure had no final value, and the budget left out slewing
       of the sink gate line.
     - high
     - Run to 300 us. Final value is the mean of 250 to 300 us, and its drift
       between the two halves is bound at 0.2 %. Deviation is taken as the
       worst from 60 to 300 us.
     - startup bench, startup and startup_final rows, planted fault
       sink_gate_50pf
     - Met. The worst deviation is 2.1e-3 % (slow). The planted copy with
       50 pF on the sink gate line fails the row in the same run.
   * - 5
     - Matching and compliance conflict at slow and 125 C, and the plan used
       a single-device coefficient for a pair; IOUT1 against IOUT4 never
       sees the inner outputs.
     - high
     - Sink bottom devices of 196 um2 in moderate inversion. Project row
       matching_inner for IOUT2 against IOUT3.
     - matching with 40 samples, compliance at slow -40 and 125 C, sink
       gm/ID printed by the headroom bench
     - Met on the extracted sinks. Sigma 0.48 % and 0.49 % (40 samples).
       Compliance 0.64 % (-40 C) and 0.39 % (125 C).
   * - 6
     - Gate oxide beyond 3.3 V at 3.6 V on MPD and the PD buffer.
     - medium
     - Limited drive levels from nenlad_pd for MPD and every switch.
     - stress bench, stress row, planted fault pd_raw_drive
     - Met, see finding 9.
   * - 7
     - Crossings of the corners were left out; they stretch the input span
       and push the sinks out of compliance.
     - medium
     - Crossing runs as a separate step.
     - ``tools/refine_ladder.py`` sweeps the supply at ss/bcs/125 C,
       ff/wcs/-40 C, ss/wcs/125 C and tt at both temperature ends
     - Closed. Each block bench and the function, linereg, compliance,
       pd_sweep and headroom benches ran at five crossings
       (``make crossings``, doc/crossings.rst). No block stopped working.
       Compliance at 3.6 V reads up to 4.25 %, which no row binds (finding
       14), and the M1 case is kept as the ff_wcs corner of
       ``signoff/nenlad_schematic.toml`` (finding 11).
   * - 8
     - The CI estimate was short on the faults.
     - medium
     - Faults aimed at short benches (startup and stress).
     - per-check times of the CI run
     - Met. ``make test`` took 11.5 minutes on 8 cores, 533 s of it the
       spec check of ``signoff/nenlad.toml`` on the extracted core and 70 s
       its faults. The compliance bench was cut to one copy of the macro to
       get there (doc/failures.rst, entry 16).

3 Case of the second review
===========================

The table gives the case from the second reading of the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 9
     - With VDD and PD at 3.6 V, the TOP and sink-gate pull-downs take the raw
       PD pin, so their gate-source voltage is 3.6 V for as long as the part
       stays powered down. The stress row covered enabled devices only.
     - medium
     - The pull-downs take PDN and the mirror pull-up takes PDB, both
       diode-limited outputs of nenlad_pd. max_gate_v covers every MOS
       outside the PD input stage in both PD states, with gate-source
       voltage always and gate-drain voltage while the device conducts. Both
       states are judged at their DC operating points.
     - stress bench at 3.6 V, -40 and 125 C, every corner; planted fault
       pd_raw_drive; ``tests/test_stress.py``
     - Fixed. The worst is 3.04 V (PDN pull-downs, fast process, -40 C). The
       copy with the raw PD drive reads 3.60 V and fails the row.

4 Findings of the first-cut review
==================================

The landed first cut was read as netlists and benches and run at its corners
and crossings. The table gives the five findings with the repair made in this
stage. Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 10
     - PD held between the rails draws 192 uA at typical and 264 uA at fast,
       nearly all crossover current in the PD input stage.
     - medium
     - Long input devices (0.3 um wide, 3 to 30 um long) whose switch points
       sit near 0.6 VDD and 0.45 VDD, so the output stage breaks before it
       makes. Each long device has a short always-off twin whose leakage
       keeps the diode-limited levels and the operating point as before
       (doc/failures.rst, entry 9).
     - pd_sweep bench and project row pd_sweep_current (at most 30 uA) at
       every corner; block_pd bench and row pd_wake (at most 5 us); stress
       row at 3.6 V
     - Fixed. pd_sweep reads 10.6, 4.5 and 23.7 uA at typical, slow and
       fast, and at most 19.2 uA at the crossings. The stress row holds at
       3.04 V.
   * - 11
     - M1's saturation margin is 41 mV at ff MOS with rhigh wcs, 125 C and
       3.6 V, under the 50 mV of the saturation_margin row.
     - medium
     - The ladder refinement holds M1's margin over this crossing too, and
       the refit to whole units settled with M1 at 14 units of 7.912 um.
     - saturation_margin in ``signoff/nenlad_schematic.toml``, whose project
       corner ff_wcs runs ff MOS with rhigh wcs at 2.0 and 3.6 V, -40 and
       125 C
     - Fixed. The worst margin is 75 mV (M1, ff_wcs, 125 C, 3.6 V).
   * - 12
     - The headroom bench reads devices by instance name, which an extracted
       netlist renumbers.
     - medium
     - saturation_margin moves to ``signoff/nenlad_schematic.toml``, a
       configuration that keeps every block schematic. Vds less Vdsat comes
       from the devices' own operating parameters, which only the schematic
       names reach. The schematics carry the same units as the drawn blocks,
       so the DC operating points differ by wiring alone.
     - ``signoff run signoff/nenlad_schematic.toml``
     - Fixed, with the reason stated in that configuration.
   * - 13
     - M1 to M5 had unequal finger widths, so no common-centroid array of one
       unit could be drawn.
     - high
     - M1 to M5 are 14, 2, 4, 4 and 28 units of 7.912 um by 30 um. Rin and
       R1 to R4 are 153, 2, 2, 4 and 7 rhigh segments of 0.5 um by 1.39 um.
       The sinks are two bottom units of 7 um by 14 um and two cascode units
       of 14 um by 7 um a stack. Every unit is a separate instance in the
       schematic (``tools/refine_ladder.py --units``,
       ``tools/ladder_netlist.py``).
     - LVS of both drawn blocks, every row of ``signoff/nenlad.toml`` on the
       extracted core
     - Fixed. LVS matches on both drawn blocks, and every row of
       ``signoff/nenlad.toml`` is met on the extracted ladder and sinks,
       model_agreement included.
   * - 14
     - Compliance is bound at 2.0 V only. At 3.3 and 3.6 V and -40 C the
       outputs move 2.6 and 4.0 % over 0.6 V to VDD.
     - low
     - No limit changes. The README gives the shift and the output
       resistance at each corner's supply and both temperature ends,
       extracted beside schematic.
     - compliance bench with ``--at temp=-40,125`` at typical and fast, and
       the compliance row at slow
     - Reported in the README, section 3.

5 Review of the drawn core, the model and the datasheet
=======================================================

The drawn core, the model and the datasheet were read as netlists, layout
scripts and benches, run at the corners and held against the kit's own
ratings. The table gives the seven findings with the repair made so far.
Figures name the run that made them.

.. list-table::
   :header-rows: 1
   :widths: 4 26 8 24 20 18

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
     - Status
   * - 15
     - The four PD input devices took the PD pin rail to rail, so at 3.6 V
       each held 3.6 V gate-source in one PD state, above the 3.3 V that
       the process specification gives for thick-oxide devices, and the
       stress row left them out by name.
     - high
     - No gate of nenlad_pd sits on the pin. PD reaches the pull-ups
       through a 2 Mohm rhigh line clamped about 2 V below VDD and the
       pull-downs through an NMOS pass whose gate sits a diode below VDD.
       Long pull-ups limit the ratioed first stage's current, and every
       device has L of 0.5 um or more. Three earlier input stages and the
       failures met on this one are in doc/failures.rst, entries 22 to 29.
     - stress bench at every corner, 3.6 V, -40 and 125 C, both PD states,
       no device excluded; block_pd with PD edges of 1 us and 1 ms (row
       pd_edge_stress); pd_sweep, power_down, function
     - Fixed. ``make test`` reads at most 3.12 V in the stress and
       pd_edge_stress rows (fast, 125 C, XMNC in power-down) and 24.0 uA
       in pd_sweep at fast.
   * - 16
     - Above 2.0 V the outputs moved 2.5 to 4 % from 0.6 V to VDD, from
       impact ionisation in the sink cascodes whose body current left
       through the substrate.
     - medium
     - Each stack's cascode units sit in an isolated p-well on nBuLay with
       their bodies on their own source (NB0 to NB4), and the n-well walls
       and nBuLay on IREF. The cascode units grew to 20 um by 5 um
       (doc/failures.rst, entries 19 to 21).
     - project rows compliance_all_supplies and
       compliance_all_supplies_slow_high on the extracted sinks, and the
       stretch row cascode_body_current from a replica at each output's
       bias
     - Fixed. ``make test`` reads at most 0.694 % (slow, 3.6 V, -40 C),
       with 15 to 51 nA of body current an output at 3.6 V.
   * - 17
     - The kit's resistor mismatch library draws each rhigh segment with a
       mean of one sigma, so the mean output of a mismatch run lies below
       the nominal one.
     - low
     - The datasheet states the offset as the kit's, with the model's
       zero-mean figure beside it.
     - ``make model-mismatch``, 1000 model samples with the kit's draw and
       with the same draw centred on zero
     - Reported in the datasheet, section 4.5: a mean IOUT1 of 0.899 uA
       with the kit's draw and 0.980 uA centred on zero.
   * - 18
     - Only the ladder and the sinks were drawn.
     - medium
     - The sinks are redrawn with their isolated wells, and the PD buffer is
       drawn (layout/nenlad_pd.tcl). The mirror and the top cell follow in
       later stages.
     - ``signoff run signoff/nenlad_sinks.toml`` and
       ``signoff/nenlad_pd.toml``, DRC and LVS of each
     - Fixed for the sinks, the PD buffer and the mirror
       (``signoff/nenlad_mirror.toml``). Open for the top cell.
   * - 19
     - CI took 14 minutes on a clean clone and grows with every drawn
       block.
     - low
     - Longer time steps where no figure needs the short ones: 1 us in the
       function, tempco, noise, matching and stress benches, and 5 us in
       the line-regulation, ladder-drain, compliance, PD-sweep and
       block-ladder benches. Those figures were unchanged within their
       printed digits, and the slow corner's function bench fell from 130
       to 33 s. The start-up bench now limits its steps to 0.25 us, because
       its tail at slow read low with 1 us (doc/failures.rst, entry 40).
     - per-check times from report.json of each CI run
     - Fixed for this stage. With the PD buffer drawn, ``.ci/run`` took
       11 minutes 6 seconds on a clean clone on 8 cores.
   * - 20
     - Supply rejection fails above about 10 kHz (49 %/V at 100 kHz and
       90 %/V at its peak at typical, 132 %/V at slow), because the mirror
       copies the capacitive current of the ISUM node to the sink gate
       line.
     - medium
     - Both. An NMOS cascode in the mirror block holds the peak drains one
       Vgs below a VSS-referenced bias. The bottom units of the output
       stacks take their gates from IREFF, behind 292 kohm of rhigh and a
       4.7 pF MIM (row 21), and the sink cascodes are narrowed to 10u/5u
       over 7u/28u bottom units (doc/failures.rst, entries 32 to 38).
     - project row supply_rejection, 10 Hz to 1 MHz at every corner,
       ``bench/supply_rejection.spice``
     - Fixed. 10.97, 18.09 and 9.35 %/V at typical, slow and fast on
       the extracted ladder, mirror, sinks and PD buffer, and 17.40 %/V at
       slow with the well junctions.
   * - 21
     - Start-up at slow read 2.37 % once the sinks' well junctions were
       simulated.
     - medium
     - Output cascode gates on IREF, 56 um MIM (doc/failures.rst, entry
       42).
     - startup_well_junctions, ``signoff/nenlad_wells.toml``
     - Fixed, 1.54 % at slow.
