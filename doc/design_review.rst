=========================================
guerun design review of the architecture
=========================================

1 Findings
==========

The architecture was reviewed against the specification by reviewers with no part in the
plan, who worked concrete cases by hand and in short scripts. The table below lists each fault
they could show, the change made to the plan and the run that covers it. A case marked open has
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
     - trimmed bench (open)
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
