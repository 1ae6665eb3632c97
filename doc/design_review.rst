Design review
=============

The plan was reviewed before any design work by reviewers who had no part in it and read only the
specification and the plan. They worked concrete cases through it by reading the kit's model and
Liberty files and ran no simulation. A second review of the plan added three cases. Each finding
below holds for the plan as it stood, and the plan was changed. No requirement was eased.

The last column names the test or run that covers the case now. Where that test is not built yet,
the case is on the pending list (``signoff/pending``) and the rule is written into the part's
description.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The first trial code was loaded at the edge that ends track. The bit lines settle up to
       2 ns after that edge while cnv rises 0.5 ns after rst_top, so the bottom plates briefly take
       the previous code. After code 0 an input of 1.195 V pulls the top plate to about -0.53 V,
       where the reset NMOS conducts and loses 2 to 7 LSB.
     - serious
     - The register loads the MSB trial at the edge that starts track and holds it through track.
       Only cnv moves the bottom plates. At the start of track cnv falls, then rst_top rises, then
       smp.
     - The convert bench prints the lowest and highest top-plate voltage between each sampling
       instant and the next track phase at every corner, held by the project's rows top_low
       (at least -0.1 V) and top_high (at most vdda + 0.1 V). In the CI run of commit 21fe94a the range was 0.036 to 1.277 V at tt, 0.026 to 1.298 V at ss and 0.053 to 1.221 V at ff. A copy with the trial loaded at the end of track has not been run yet.
   * - The comparator deck voided its run on a wrong decision, so the planted StrongARM fault
       could never be caught, and a trim search would void its own runs.
     - serious
     - A wrong or missing decision prints resolve_ns = 20, the whole evaluation window. The raw
       measures are listed in the bench's may_fail.
     - The planted fault (one inner precharge device left out of the StrongARM) is run by
       ``signoff run`` against spec:comparator. In the CI run of commit 21fe94a the faulty copy gave 20 ns at tt, ss and ff, and the clean circuit resolved in 0.54 to 2.11 ns.
   * - With CORNERS = slow fast the stock flow stops at floorplan on sky130hd, because the
       platform sets no SLOW_LIB_FILES or FAST_LIB_FILES. The kit's Liberty also shows
       temperature inversion, so a single slow and a single fast file miss a worst case.
     - serious
     - The design's config.mk exports SLOW_LIB_FILES (ss_n40C_1v60) and FAST_LIB_FILES
       (ff_100C_1v95). The slack script also times ss_100C_1v60 and ff_n40C_1v95 and keeps the
       worst of each pair.
     - Planned for the flow bench, which is not built yet and is on the pending list. Not run.
   * - CI wall time was budgeted without the fault reruns, the drawn DAC's checks and the run
       order, so it ended near 33 to 40 minutes against a 30-minute aim.
     - serious
     - A model sample aims under 20 s in one ngspice process, one vvp call serves all bisections,
       and convert and agree get 60 minutes each.
     - The CI run of commit 21fe94a took 777 s to build and sign off on 8 cores. Separate single-threaded `signoff sim` runs of commit 56e4284, before the bottom-plate wire loads were added, took 626 s for convert at tt, 716 s at ss and 685 s at ff, and 4.1 s for one comparator run at tt. The model and agree benches are not built yet, so their times are not known.
   * - The convert bench ran 5.2 us, so the 16th code and its valid pulse fell after the run.
     - minor
     - The bench runs 5.4 us. Fewer than 16 codes read prints code_error_lsb = 128.
     - The convert bench prints 16 codes at tt. The code reader's tests give it 15 and 17 codes
       and a half-level bit, and each must read 128.
   * - Phase gaps were timed from smp only. Near vin = 1.2 V at 1.62 V only the PMOS of the input
       gate conducts, so smp_b is the edge that opens the gate.
     - minor
     - cnv rises at least 0.2 ns after both smp and smp_b. The gaps are measured at every corner,
       ff (1.98 V, 85 C) being the fastest.
     - The phases bench prints both gaps, held by the project's rows phase_end_gap and
       phase_convert_gap. In the CI run of commit 21fe94a the shortest gaps were 0.421 ns and 0.264 ns, both at ff. A crossing run at ff with 0 C (`signoff sim --at temp=0` in a scratch configuration, made while the phases cell was designed) gave shorter ones, 0.397 ns and 0.240 ns, because the long delay inverters run faster cold at 1.98 V. That case is recorded in the design notes.
   * - The register was budgeted at 25 uW, but its clock pins alone take 23 to 32 uW at 25 MHz.
     - minor
     - The register budget is 40 uW and the convert bench prints vddd power on its own.
     - The convert bench in the CI run of commit 21fe94a gave 60.1 uW at tt, of which 17.3 uW came from vddd.
   * - Settling was sized on typical values (unit capacitor, string resistance, lvt bins).
     - minor
     - Every time constant is sized at ss with cap high and res high, and the lvt length and width
       limits are kept.
     - The dac_settle bench prints each step's error beside the worst at every corner.
       The worst error in the CI run of commit 21fe94a was 0.115 mV, for b6 at ss.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The start-up row passed when the bias never started. A constant-gm loop stuck near zero
       current settles at once to its own final value, and a fast supply ramp can start a loop that
       a millisecond ramp would leave dead.
     - serious
     - settle_us fails unless the final tail current lies in a stated band about its 10 uA design
       value. The bench also ramps the supply in 1 ms and reports the worse of the two ramps.
     - The startup bench at every corner. The band is 5 to 20 uA. In the CI run of commit 21fe94a the final tail current was 10.07, 7.84 and 13.97 uA at tt, ss and ff, and the worse ramp settled in 0.097 us at ss. A copy of the bias without its start-up branch stayed dead and printed 100 at tt and ss. That copy ran in a scratch configuration outside the project.
   * - Bit weights taken as raw top-plate steps include the top plate's nonlinear capacitance,
       which cancels at the real thresholds, so the model's DNL at code 64 reads about 0.5 LSB
       wrong.
     - serious
     - The model will measure each weight and tap as the sampled vin that brings the top plate
       back to vcm at the latch instant, and build its thresholds from those.
     - Not built yet. The rule stands in the model's pending entry.
   * - The model's near-Nyquist SNDR holds no input-tracking error, and no row limits the weak
       region of the sampling gates near mid-range.
     - serious
     - The track deck measures the sampling time constant against vin, and the model will apply
       that input-dependent lag to its sine.
     - The track deck prints the sampling time constant at vin = 0, 0.6 and 1.2 V: 2.89, 2.97 and 3.12 ns at ss in the CI run of commit 21fe94a. The gates are weakest near 0.85 V (30.5 kOhm at ss), which none of those three inputs reaches yet. The model part is not built yet and stands in the model's pending entry.
