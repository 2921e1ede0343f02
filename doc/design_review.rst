=========================================
guerun design review of the architecture
=========================================

1 Findings
==========

The architecture was read against the specification, and concrete cases were worked by hand
and in short scripts. The table below lists each fault found, the change made to the plan and
the run that covers it. A case marked open has
no run yet and stands in signoff/pending.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - A minimal top-plate transmission gate has 8 to 12 kOhm at mid-rail at the slow corner,
       so the 10.8 pF at T settles in about 1 us against 400 ns.
     - high
     - Both top-plate switches are below 1 kOhm at VCM at the slow corner (8 um NMOS and
       16 um PMOS, 450 to 750 Ohm), with equal channel charge in both halves.
     - settling bench at the slow corner, switch in the loop (integrator_settling,
       integrator_phase_margin)
   * - 2
     - With 300 fF units and range 0 disjoint from ranges 2 to 7, one of the eight 30-sample
       gain rows fails for 42 % of seed draws.
     - high
     - Every range from 2 up contains G0 and G1, and the unit is 350 fF.
     - gain bench, 30 samples (gain_range1 to gain_range8); the statistic over many draws
       on the model is open
   * - 3
     - Trim conversion 2 at 250 LSB overloads when the offset exceeds +5.2 LSB, and the
       procedure then trims the gain the wrong way.
     - high
     - Conversion 2 runs at 224 LSB, and a conversion whose residue leaves the loop's bounds
       is rejected with an error and sets no pin.
     - unit tests of the trim procedure at +/-15 LSB and +/-6 % in both orders; trimmed bench
   * - 4
     - Each phase 1 kicks VCM by up to 1.9 pC, which a 20 uA divider with 5 pF does not
       absorb within phase 1.
     - medium
     - VCM is buffered by a level-compensated source follower with 10 pF, and the comparator
       is strobed before phase 1.
     - conversion bench (vcm_step_mv, error at mid-scale)
   * - 5
     - At 3.0 V the largest downward step brings the output to 3 mV above a 0.45 V floor.
     - medium
     - C_T is C_R/16 with a 9-bit offset pin, and the OTA swings 0.40 V to VDDA - 0.40 V at
       the slow corner.
     - conversion bench (vout_min, vout_max at every corner)
   * - 6
     - The model rows had no corners, and the trimmed bench approached the time-out.
     - medium
     - The model rows run 10 samples at each corner, and the trimmed bench has 60 minutes.
     - run times in the README; CI log

2 Second review
===============

A second reading of the plan gave four more cases, listed in the table below.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 7
     - The residue read at ATB after done is moved by the next phase 2 when start is low, and
       a loaded test bus slows the integrator during the conversion.
     - high
     - After cycle 255 the phases stop in phase 1 until the next start, and after reset the
       integrator holds its reset level. ATB is connected only while the run is stopped.
     - conversion bench, which reads V_0 and V_256 at ATB into 10 pF
   * - 8
     - The transistor trim row runs without mismatch, so a reversed trim sign passes.
     - high
     - The trimmed bench runs with a fixed seed whose untrimmed offset exceeds 4 LSB and with
       VREFP shifted by 2 %.
     - trimmed bench at three corners
   * - 9
     - No corner runs a low logic supply with a high analog supply, where a level shifter
       can stick.
     - medium
     - The phase generator is run at slow with VDDA 3.6 V and VDDD 1.08 V, kept as a row,
       and at fast with VDDA 3.0 V and VDDD 1.32 V.
     - clockgen bench, row clockgen_cross_nonoverlap
   * - 10
     - The offset read at 20 LSB contains the gain error, so a part with 6 % gain error is
       mistrimmed by 1.1 LSB.
     - medium
     - Both readings are solved together for offset and gain.
     - unit test of the trim with 6 % gain error and zero offset

3 Review of the first cut
=========================

The first cut was read again with a whole sign-off run and a resource profile of a 20-cycle
conversion. It gave eight more cases, listed in the table below. The figures that close them
are in the README's results and run-time tables, each with the run that made it.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 11
     - One conversion took about 25 min alone against 5 min, with 88,877 Newton iterations in
       20 cycles, and device loading took most of the time.
     - high
     - The phase generator has one driver cell for each phase, which leaves 11 transitions in
       series after a clock edge, and the logic launches the phase 2 plate controls on the clk
       fall, so no held latches remain (143 transistors in place of 193). The extracted core's
       parallel fingers are merged into one device each. Looser tolerances, a larger step cap,
       trtol 12 and KLU each stopped whole conversions, also with breakpoints forced ahead of
       the phase edges, so reltol 1e-4, trtol 7 and the 5 ns cap stay, and a conversion is
       still over its budget (open).
     - profile before and after in the README's run-time table; CI log
   * - 12
     - The benches had not passed a whole sign-off run inside CI's time limit.
     - high
     - One whole CI run on a clean clone, with the trimmed bench's two conversions of a stage
       run side by side.
     - CI log
   * - 13
     - gain_range8 read -0.193 % against 0.2 %, with a mean of -0.051 % on 30 samples that
       grows with the number of units.
     - medium
     - The phase-1 kick into VCM left a residue on T, and the OTA rang in phase 1 with C_O alone
       as feedback. VCM's buffer was rebuilt, the OTA's PMOS cascodes were shortened and its
       mirror was lengthened, which removed the systematic term on the schematic. The drawn
       core added a term of its own, -0.084 % on range 8 from the coupling of the bottom-plate
       lanes to T and VG, which the layout now equalizes for every group.
     - make gain-sweep, 200 samples at typical; gain rows in CI; phase-1 loop margin in the
       settling bench (integrator_phase1_margin)
   * - 14
     - The trimmed bench drew no mismatch, so a reversed or dead trim_os path stayed within
       1 LSB.
     - high
     - The trimmed bench builds its header from the kit's mismatch sections with a fixed seed
       whose untrimmed offset exceeds 4 LSB, and stops when the offset found is smaller.
     - trimmed bench at three corners
   * - 15
     - The trimmed bench printed no integrator minimum or maximum.
     - medium
     - Both check conversions print vout_min and vout_max.
     - trimmed bench at slow
   * - 16
     - VCM's excursion over a whole conversion mixed the phase-1 kick with drift, and no bench
       measured VCM's level or kick recovery.
     - medium
     - The conversion bench prints the change in VCM from the end of phase 1 to the end of
       phase 2 in cycles 2 and 250. The bias bench gives VCM, its output resistance, its kick
       recovery and its start-up at every corner.
     - conversion bench; bias bench at three corners
   * - 17
     - At slow, VCM sat 131 mV below VDDA/2 and the integrator came within 36 mV of the OTA's
       planned floor.
     - medium
     - VCM is set to the middle of the OTA's half-gain swing at every corner, from a divider
       of VDDA and a diode level and a replica fed by mirrored currents. The trimmed check
       conversion at 2.5 LSB still reaches 110 mV below the half-gain level at slow (seed 12, CI), so the
       OTA's swing is open.
     - OTA swing bench at three corners; trimmed bench at slow (vout_min), open
   * - 18
     - The settling bench's operating point converged only through the transient fallback.
     - medium
     - The test bus atb had no DC path. It now has 10 MOhm, and the direct Newton step is no
       longer skipped. The loop copies sit in a deck of their own, held at DC by an inductor,
       and that deck fails when it needs the transient fallback.
     - settling bench at three corners

4 Review of the built converter
===============================

The built converter was read again with a whole sign-off run on a clean clone and the
waveforms of its runs. The cases below have a run each.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 19
     - The 18 transistor-level conversions took about 250 of CI's 312 core-minutes, and
       reltol 1e-3, which halves the Newton iterations, had been dropped because whole
       conversions stopped on "timestep too small".
     - high
     - The conversion bench converts 224 LSB and gives the model's agreement from the same
       run, so the agreement bench and its three conversions are gone, and the model bench
       runs in two thirds of its time. The stops were traced to Newton iterates that diverge
       from the previous solution, which ngspice does not limit for the kit's PSP model, until
       PSP returns a NaN. The first path found, a floating stack node of the gain-trim gates,
       was mended with 50 fF on every stack node, and chgtol 5e-14 then cut the iterations by
       27 % with 0.011 LSB of drift, but whole conversions still stopped at the slow corner
       through the level shifters and the offset-trim gate. Both changes were taken out, the
       tolerances stay, and the halving is open (design failures, sections 32, 34 and 37).
       The conversion deck factors with KLU, which saves about 5 % and moves no figure.
     - README's run-time table and profile; CI log with its /usr/bin/time figures; open
   * - 20
     - The OTA's half-gain levels did not cover the integrator's excursion of 18/16 V_step
       below and 17/16 V_step above VCM, and at fast process with VDDA 3.0 V they missed even
       the excursion without trims, by about 100 mV on each side.
     - high
     - Cascodes in weak inversion at the shortest length, cascode diodes that leave 0.2 V on
       the mirror and 0.3 V on the PMOS sources, a wider mirror, a 15 uA fold branch and a VCM
       divider with less weight on VDDA. The half-gain levels now lie 53 to 315 mV beyond the
       excursion at every condition (gr_integrator note, section 4).
     - ota_swing_low, ota_swing_high and their fast, 3.0 V rows; trimmed bench vout_min and
       vout_max at three corners
   * - 21
     - The model lost about 0.9 fC a cycle more than the transistors, a gain difference of
       0.06 % that one input could not tell from a constant.
     - medium
     - The model's cycle testbench stepped VIN at the clk edge of its input cycle, whose
       coupling into VCM and VREFN was carried into C_O and q_ref. VIN now steps in a quiet
       phase 2, and the injection charge was measured at two output and two input levels (at
       most 0.032 fC apart from the model's charges).
     - conversion bench (model_agreement from conversion.delta_lsb at every corner); error
       model note, section 5
   * - 22
     - Both phase-margin rows were listed as extracted, but their loop gains came from a copy
       of the OTA and switch from the schematic, with T lumped and estimated wire loads.
     - medium
     - The settling bench breaks the loop of the extracted core at the OTA's inverting input
       and measures both loop gains there by double injection. The extracted wiring takes 1.5
       degrees from phase 2 and 7.5 degrees from phase 1, and both rows still pass.
     - settling bench at three corners (integrator_phase_margin, integrator_phase1_margin);
       gr_integrator note, section 2.1
   * - 23
     - The comparator testbench strobed the latch from a pulse source of 1 ns edges through
       200 Ohm and loaded dec with a larger inverter than XDEC.
     - low
     - A testbench strobed by gr_clockgen itself, with dec loaded by XDEC, the decd stage and
       the top level's wire, gave 0.71, 0.77 and 0.69 ns at typical, slow and fast on the
       schematic. With that strobe the planted weak latch (L = 30 um) decides in 38.5 to
       40.9 ns, inside the 50 ns limit, so the row would no longer catch that fault. The
       testbench keeps its pulse strobe until the planted fault is settled.
     - open (signoff/pending)
   * - 24
     - The datasheet plots import matplotlib, which the setup did not install, so `make plots`
       failed on a fresh machine.
     - low
     - The setup installs matplotlib with the other Python packages that the make targets
       import. The plot script also handed the run folder to ngspice as a relative path, which
       the model's block decks could not include from their own folders, and now resolves it.
     - `make plots` after CI7 on its clean clone
   * - 25
     - The stretch row offset_before_trim read -10.9 mV (mean - 3 sigma of 30) against 10 mV.
     - low
     - The offset was split into its mean and sigma and, on a DC copy of the OTA, into its
       device groups. The 48/0.5 um input pair made nearly all of it through its area and
       the kit's spread of gate length, and a 96/1 um pair cut sigma from 3.10 mV to 1.61 mV.
     - offset_before_trim (stretch, 30 samples); gr_integrator note, section 5
   * - 26
     - Two of 200 model samples were lost with untraced causes, one overloaded at its
       252.5 LSB check and one with no figure from the caps testbench.
     - medium
     - ngspice's figures and notes went to one file, and a note split a figure line; they now
       go to separate files. The overloaded sample's offset, +17.05 LSB from +10.3 mV at the
       OTA, lies beyond the trim range, and the trim procedure now rejects such a sample by
       name.
     - make model-yield over 1,000 samples at typical (README); unit tests of the trim
       procedure

5 Review of the converter with the wider-swing OTA
===================================================

The converter with the wider-swing OTA was read again with the waveforms of a clean-clone
sign-off run and short block testbenches. The cases below list their fix and the run or
document that covers it, or say that they are open.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - The trim flow read V_0 at ATB before each start, where ATB still holds the previous
       conversion's V_256, so a tester that follows it mistrims good parts or rejects them.
     - medium
     - Every trim and check conversion follows a rst_n pulse before V_0 is read. A rejection
       of a V_0 away from the reset level in `model.trim` and its unit test are open.
     - datasheet, section 5; README, section 4; open for the procedure

The case below was found later in the converter's own runs.

.. list-table::
   :header-rows: 1
   :widths: 4 38 8 28 22

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The comparator's tail gate shared nbias, so VOUT's step kicked the OTA's bias, and
       settling at slow read 469 ns.
     - high
     - The comparator's tail mirrors from a diode of its own.
     - settling bench loaded by the comparator (integrator_settling, core_settling)
