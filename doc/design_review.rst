Design review
=============

The findings below are those of "Design review of the architecture" and
keep its numbers. Findings 1 to 9 came from the review of the plan before any
cell was drawn, findings 12 to 17 from runs on the first drawn cells and a
review of those changes, and finding 21 from a small block routed in
OpenROAD. Each row gives the failing case, the severity that the review gave
it, the fix, and the test or run that covers it, with the later part that
brings that test where it is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With the filter delay measured to the delayed copy, a pulse 10% wider
       than 0.5 ns overlapped that copy by 50 ps. The TH22 needs more overlap
       than that to latch, so the wide pulse was blocked at every corner.
     - serious
     - The filter delay is measured from X to Y for a long pulse, so it
       includes the TH22. knv_dly_1 is sized for about 1 ns at the typical
       corner.
     - Filter bench rows ``filter_delay``, ``filter_wide_passes`` and
       ``filter_narrow_blocked``, which come with knv_dly_1 and the filter
       bench in phase 2.
   * - 2
     - The fault ``filter_short`` could not be caught, because the bench
       scales both pulses from the delay it measures and a shorter delay
       cell shortens the narrow pulse with it.
     - serious
     - The fault cuts knv_dly_1 to about a fifth of its delay, and the locked
       row ``filter_delay`` requires at least 0.5 ns at every corner.
     - The fault ``filter_short``, caught by ``spec:filter_delay``, which
       comes with knv_dly_1 and the filter bench in phase 2.
   * - 3
     - knv_regtmr_1 is 44 to 51 µm wide. It fit in no gap between taps
       36 µm apart, and standing alone between two taps its middle was more
       than 20 µm from a tie.
     - serious
     - The register carries a knv_tap_1 at mid-width. Taps are placed in a
       checkerboard with a spacing of 55.68 µm (116 sites) in each row, and the bit-slice
       pitch is the register width rounded up to whole sites.
     - The tap arrangement tests in ``tests/taps.test``, which check the
       20 µm bound of rules LU.a and LU.b at a spacing of 55.68 µm for every
       core width, and count the places that hold a 51 µm cell, and
       ``template-gap-cell-committed`` in ``tests/template.test``, which
       reads the drawn register's LEF and layout. It is 37.44 µm wide, fits
       the 54.72 µm gap, and since finding 17 carries two taps, at 9.12 µm
       and 28.32 µm, so no point of it is more than 9.12 µm from a tie.
   * - 4
     - OpenSTA writes a zero delay on each arc that it disables to break a
       handshake loop, among them the completion tree's root that drives the
       input register's ``KI``. The Icarus cycle time would have come out
       short by up to 1.5 ns.
     - serious
     - ``block/sdf.tcl`` replaces every zero IOPATH with the arc's delay from
       ``report_dcalc`` and fails if a zero is left.
     - ``block/sdf.tcl`` and its tcltest on a three-stage ring, which come
       with the block. Until then the cells' specify delays come from the
       typical Liberty at the nominal slew and load, and
       ``tests/verilog.test`` compares them with a hand interpolation.
   * - 5
     - A single inverter on ``KI`` drives it low after reset, so every input
       rail gate holds NULL while the environment presents DATA and the
       block deadlocks.
     - moderate
     - ``KI`` is buffered by knv_inv_1 driving knv_inv_4, a non-inverting
       pair.
     - The block's ``ki`` buffer pair, which comes with the inverters in
       phase 2. Until then the tree's last gate drives ``KI`` directly.
   * - 6
     - The cycle-time estimate counted one wavefront and left out
       the 260 fF ``KI`` net, so it was about half the likely figure.
     - moderate
     - The budget reads about 4.5 ns at the typical corner and 7 ns at the
       slow one, and bench windows are sized from it.
     - The cycle-time runs at the three corners, in phase 2.
   * - 7
     - The slice bench runs at every corner, but the cycle time was planned
       at the typical and slow corners only, so the bench had no Icarus
       reference at the fast corner.
     - moderate
     - The cycle time is measured at all three corners, and the slice bench
       fails when the Icarus table of its corner is missing.
     - The slice bench, in phase 2.
   * - 8
     - Counting side states, TH34W2 needs 784 transients per corner and the
       register up to 1,568, against a cap of 400. Phase 1 alone would run
       past 60 minutes on two cores.
     - serious
     - One ngspice process for each cell, corner and arc. The slowest side
       state is chosen at the grid's four corner points before the full
       sweep, and transient windows and steps follow the expected delay. CI
       is budgeted at 45 minutes on eight cores, and a two-core overrun is
       listed as unmet.
     - ``flow/characterise.tcl`` runs one ngspice process for each cell,
       corner and arc, and CI prints the time of each cell and corner.
       knv_th34w2_1 takes 500 transients per corner (501 at the fast
       corner) with its static run, against 815 with every side state
       swept, and knv_th23_1 takes 323 against 458. The Results document
       (Characterisation, Budgets) holds the times of the cells against the
       budget. knv_regtmr_1 takes 1,457 transients per corner, under the
       1,600 of the budget, but 143.6 CPU-minutes at three corners, so a
       two-core run passes 60 minutes and is listed as unmet.
   * - 9
     - The Metal1 tracks at y = 0.21 µm and 3.57 µm lie under the 0.44 µm
       rails, so only seven of the nine tracks can carry a pin.
     - minor
     - The template states seven usable tracks, and pins use tracks 1 to 7
       only.
     - Replaced by finding 16, since the template now takes the kit's grid.
   * - 12
     - Magic derived pSD from the p diffusion alone, so beside the kit's
       cells pSD.b failed in 30 places at knv_th23_1's sides, and pSD.k
       failed where a kit fill's pSD strip under VSS stood alone.
     - serious
     - Every cell carries the kit's two pSD bands (y = 1.76 to 3.60 µm and
       −0.18 to 0.18 µm, 0.07 µm past each side) as ``MASKHINTS_PSD``, and
       ``abuts`` names sg13g2_inv_1, sg13g2_nand2_1, sg13g2_a21oi_1,
       sg13g2_dfrbp_1 and sg13g2_fill_1.
     - ``signoff``'s abutment check with those five kit cells in every
       flip, and the ``cells-psd-*`` tests in ``tests/cells.test``, which
       compare each cell's bands with the template.
   * - 13
     - Our tracks lay half a pitch off the kit's grid (OFFSET 0 in its
       technology LEF), so in a block routed with the kit's cells every pin
       of ours was off track.
     - serious
     - The template takes the kit's grid, y = 0.42 k µm and x = 0.48 k µm.
     - ``template-kit-tracks`` in ``tests/template.test``, which reads the
       kit's technology LEF, and the pin tests of ``tests/lef.test``, among
       them ``lef-committed-cells`` on the committed LEF.
   * - 14
     - ``tapcell -distance`` is half the in-row spacing in checkerboard
       mode, and no tap stood at the row ends, so the core's edge was about
       31.6 µm from a tie.
     - serious
     - The block script places the taps itself (``tap_method place``), with
       knv_tap_1 at both ends of every row, and the tap model counts each
       tie only where its well reaches.
     - ``tests/taps.test``, for example ``taps-worst-committed-sweep``,
       ``taps-spacing-past-limit`` and ``taps-three-rows``.
   * - 15
     - In checkerboard mode ``tapcell`` puts a tap every 27.84 µm into the
       first and last rows, so no register fits there.
     - serious
     - The same placement by the block script, with the in-row spacing in
       every row.
     - ``taps-places-113-um`` and the other ``taps-places-*`` tests, which
       count the places in each row that hold a 51 µm cell.
   * - 16
     - A Via1 pad on the tracks at y = 0.42 µm and 3.36 µm sits 0.095 µm
       from a rail, under Metal1's 0.18 µm spacing.
     - moderate
     - Pins use the six tracks from y = 0.84 µm to 2.94 µm.
     - ``template-pin-track-1``, ``template-pin-track-8``,
       ``template-rail-too-near-pin-track`` and ``lef-pin-on-track-1``.
   * - 17
     - A register 44 to 51 µm wide with one tap at mid-width leaves its
       edges 22 to 25 µm from a tie, which fails rules LU.a and LU.b
       wherever registers abut, as in the hand-tiled slice.
     - serious
     - Two knv_tap_1 subcells, at a quarter and three quarters of the
       register's width.
     - The drawn knv_regtmr_1, 37.44 µm wide, has its taps' centres at
       9.12 µm and 28.32 µm. ``template-gap-cell-committed`` finds no point
       of it more than 9.12 µm from its own ties, and signoff's drc and
       abutment checks pass it alone and beside itself and every other
       cell.
   * - 21
     - In OpenROAD 26Q2 ``detailed_route`` stopped with ``DRT-0073 No
       access point`` for pin A of knv_th22_1 and pin D of knv_th34w2_1 in
       every orientation. A Metal2 strap of the cell's own internal node lay
       over or beside the vertical track above pin A, and pin D's only
       intersection lay on a Metal1 stub too narrow for a Via1 pad. The LEF
       carries the straps as OBS, so signoff's lef check passed both cells.
     - serious
     - The Z strap of knv_th22_1 moved off the track over A, and each pin of
       knv_th34w2_1 gained Metal1 over an intersection that its Metal2
       leaves free. Every pin must cover an intersection that the cell's
       other Metal2 keeps 0.355 µm from, and OpenROAD's pin access is run
       on every row cell alone in four orientations.
     - ``pin-access-committed`` and its planted case
       ``pin-access-planted-obs``, and ``lef-committed-cells`` with the
       cases ``lef-pin-metal2-in-keepout-x`` and
       ``lef-pin-metal2-in-keepout-y``.

Faults found in later runs
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 44 28 28

   * - Failing case
     - Fix
     - Covered by
   * - KO of knv_regtmr_1 was a NOR of the loaded Q0 and Q1, so at the
       adder's loads it ran up to 25% slower than its Liberty.
     - KO is the AND of the voters' Z nodes.
     - The row ``ko_load`` of ``signoff/knevra.toml``.

Cases from the second review of the plan
----------------------------------------

A second reading of the plan raised two more cases. The first is now
simulated on the drawn register. The second waits for knv_dly_1 and stays on
the pending list as ``plan:case:filter_negative_dip`` until its part is built
and the case is simulated.

.. list-table::
   :header-rows: 1
   :widths: 4 40 36 20

   * - Case
     - Failing case
     - Rule for the fix
     - Status
   * - 1
     - We start in NULL and send DATA0, so all three rail-0 copies rise and
       Q0 is asserted. If copy Q0a wrongly stays high while D0 and KI fall,
       Q0b and Q0c fall and the voter sees 1, 0, 0. A TH23 releases only
       when every input is low, so its hold1 network keeps Q0 asserted, KO
       stays low and the handshake stalls. The 12 cases of the tmr bench
       hold the correct rail low or the other rail high, never the correct
       rail high through NULL, so ``tmr_unmasked`` would read 0 although the
       plan expects any single wrong copy to leave Q correct and the
       handshake running. The planted fault ``regtmr_voter_cut_high`` gives
       the voter the same inputs.
     - The tmr bench adds six cases, in which each copy of the correct rail
       is held high through NULL for both DATA values. The register's voter
       must release with any two copies low, or else the bench must report
       the stall as unmasked.
     - Covered by the six cases of ``bench/tmr.sp`` that hold a copy of
       the correct rail high through NULL (a0_high, b0_high and c0_high for
       DATA0, a1_high, b1_high and c1_high for DATA1). With the majority
       voter all 18 cases were masked at the three corners in the sign-off
       run of ``.ci/run`` on commit 3475e07, and the fault
       ``regtmr_voter_cut_high`` left b0_high and c0_high stalled there.
   * - 2
     - The transient filter is specified and tested for positive pulses
       only, so a short dip on an asserted rail can pass. With a delay cell
       of 0.9 ns rising and 0.1 ns falling delay every row passes, yet a
       0.4 ns dip on X while DATA is held drops Y. That can let the next
       register clear early and take the same DATA twice.
     - The filter delay is specified for both edges, and
       ``filter.delay_ns`` reports the smaller of the two. Wide and narrow
       pulses are sent in both polarities. ``wide_passed`` counts a pass
       only if both polarities pass, and ``narrow_passed`` counts one if
       either passes.
     - Not built yet. It comes with knv_dly_1 and the filter bench in
       phase 2, whose wide and narrow pulses are sent in both polarities.
