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
       (at least -0.1 V) and top_high (at most vdda + 0.1 V). In the sign-off run of commit d9c55d5 (extracted DAC core) the range was 0.087 to 1.231 V at tt, 0.078 to 1.318 V at ss and 0.115 to 1.170 V at ff. A copy whose register loads the trial at the end of track (``make trial-copy``, with
       tests/cases/trial_at_track_end.patch) converted all 16 inputs to their codes and kept the top
       plate within 0.087 to 1.243 V at tt and 0.115 to 1.162 V at ff (doc/records/trial-copy.txt),
       so the charge loss did not appear. A scratch copy of the convert deck, cut to 800 ns and
       saving the bit lines and cnv, run once on the same copy and not committed, showed why: at
       the edge that ends track after code 0, b6 crossed half supply 0.42 ns (ff) and 0.91 ns (ss)
       after clk while cnv rose 1.37 ns and 2.53 ns after it, and the top plate stayed above 0.49 V.
       The phases chain delays cnv past the register's clock to output by about 1 ns at both
       corners. The register keeps the safer order, which does not rest on that race.
   * - The comparator deck voided its run on a wrong decision, so the planted StrongARM fault
       could never be caught, and a trim search would void its own runs.
     - serious
     - A wrong or missing decision prints resolve_ns = 20, the whole evaluation window. The raw
       measures are listed in the bench's may_fail.
     - The planted fault (one inner precharge device left out of the StrongARM) is run by
       ``signoff run`` against spec:comparator. In the sign-off run of commit d9c55d5 the faulty copy gave 20 ns at tt, ss and ff, and the clean circuit resolved in 1.43 to 3.02 ns.
   * - With CORNERS = slow fast the stock flow stops at floorplan on sky130hd, because the
       platform sets no SLOW_LIB_FILES or FAST_LIB_FILES. The kit's Liberty also shows
       temperature inversion, so a single slow and a single fast file miss a worst case.
     - serious
     - The design's config.mk exports SLOW_LIB_FILES (ss_n40C_1v60) and FAST_LIB_FILES
       (ff_100C_1v95). The slack script also times ss_100C_1v60 and ff_n40C_1v95 and keeps the
       worst of each pair.
     - The flow bench (flow/run.tcl, flow/slack.tcl) in the sign-off run of a clean clone of
       commit 9fbd06c: the flow read both Liberty files and routed with no violation, and the
       slack script gave 0.134 ns (ss_n40C_1v60, the worse of the slow pair) and 0.113 ns
       (ff_n40C_1v95, hold, the worse of the fast pair) with a 5 % derate.
   * - CI wall time was budgeted without the fault reruns, the drawn DAC's checks and the run
       order, so it ended near 33 to 40 minutes against a 30-minute aim.
     - serious
     - A model sample aims under 20 s in one ngspice process, one vvp call serves all bisections,
       and convert and agree get 60 minutes each.
     - The sign-off run of commit d9c55d5 took 523 s on 8 cores; its convert runs at tt, ss and ff,
       each single-threaded with the extracted DAC core, took 500, 514 and 495 s side by side.
       In the sign-off run of a clean clone of commit 9fbd06c a model sample took 61 to 73 s,
       the agree bench 673 to 693 s a corner, and the whole run with the build 1343 s.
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
       phase_convert_gap. In the sign-off run of commit d9c55d5 the shortest gaps were 0.492 ns and 0.342 ns, both at ff. The crossing at ff with 0 C and 1.98 V is now a column of the crossings table (``make crossings``, doc/crossings.md), where they are shorter, because the long delay inverters run faster cold.
   * - The register was budgeted at 25 uW, but its clock pins alone take 23 to 32 uW at 25 MHz.
     - minor
     - The register budget is 40 uW and the convert bench prints vddd power on its own.
     - The convert bench in the sign-off run of commit d9c55d5 gave 68.7 uW at tt, of which 17.9 uW came from vddd.
   * - Settling was sized on typical values (unit capacitor, string resistance, lvt bins).
     - minor
     - Every time constant is sized at ss with cap high and res high, and the lvt length and width
       limits are kept.
     - The dac_settle bench prints each step's error beside the worst at every corner.
       The worst error in the sign-off run of commit d9c55d5 was 0.93 mV, for the first decision after track at vin = 1.2 V at ff (extracted DAC core); at ss it was 0.50 mV, for a tap step.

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
     - The startup bench at every corner. The band is 5 to 20 uA. In the sign-off run of commit d9c55d5 the final tail current was 9.99, 7.75 and 13.88 uA at tt, ss and ff, and the worse ramp settled in 0.096 us at ss. A copy of the bias without its start-up branch stayed dead and printed 100 at tt and ss. That copy ran in a scratch configuration outside the project.
   * - Bit weights taken as raw top-plate steps include the top plate's nonlinear capacitance,
       which cancels at the real thresholds, so the model's DNL at code 64 reads about 0.5 LSB
       wrong.
     - serious
     - The model will measure each weight and tap as the sampled vin that brings the top plate
       back to vcm at the latch instant, and build its thresholds from those.
     - The weights deck takes every weight and tap step that way, on the extracted core at every
       corner, and the project's weights row holds the worst within 0.25 LSB (0.041, 0.045 and
       0.047 LSB at tt, ss and ff in the sign-off run of commit d9c55d5). The model that will read
       them is not built yet; the rule stands in the model's pending entry.
   * - The model's near-Nyquist SNDR holds no input-tracking error, and no row limits the weak
       region of the sampling gates near mid-range.
     - serious
     - The track deck measures the sampling time constant against vin, and the model will apply
       that input-dependent lag to its sine.
     - The track deck prints the sampling time constant at vin = 0, 0.6, 0.75, 0.85, 0.95 and
       1.2 V and the largest of them. In the sign-off run of commit d9c55d5 the largest was 1.79,
       3.72 and 1.32 ns at tt, ss and ff; at ss it falls at 0.85 V, where the gates are weakest.
       The 40 ns track phase is still 10.7 of those time constants. The model part is not built
       yet and stands in the model's pending entry.

Third review
------------

A third review read the plan's sections on mismatch, the crossings, the drawn DAC core and its
configuration, and CI time, with both locked limit files, the kit's models and the sign-off manual.
It ran no simulation.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A preamplifier gain of 5 with the pair's well on its source leaves the pair no headroom at
       ff, 1.98 V, 85 C, where the lvt threshold is lowest and the common source sits lowest.
     - serious
     - Headroom is judged at ff as well as at ss. The pair's well is on vdda, which raises its
       threshold by the body effect and the tail with it. The gain is not fixed; the offset is met
       by a mix of pair area, gain and latch device area.
     - The offset bench prints the preamplifier's gain beside the offset at every corner: 1.56 to 1.74 at tt, 1.40 to 1.60 at ss and 1.79 to 1.93 at ff over
       30 mismatch samples.
       The same design first put its pair in triode when one side carried the whole tail, which
       dac_settle caught at tt and ff; the loads were widened (design note "Preamplifier pair in
       triode slowed the top plate"). In the sign-off run of commit d9c55d5 the comparator resolved 1 mV in 2.03,
       3.02 and 1.43 ns at tt, ss and ff, dac_settle's worst error was 0.17, 0.50 and 0.93 mV
       and track's 0.005, 0.57 and 0.001 mV, all against their limits.
   * - The offset target did not fit the top-plate capacitance budget: a pair with little enough
       mismatch loads the top plate so much that alpha falls below 0.8 at ff with capacitors low.
     - serious
     - The row holds the offset sigma referred to vin at 0.5 LSB (4.7 mV) at every corner, with the
       mean printed; alpha is held at 0.8 or more at ff with capacitors low, and the unit
       capacitor grew from 3 by 3 um to 4 by 4 um before it was drawn.
     - The project's offset row, 30 fixed-seed samples at tt, ss and ff: sigma 0.345, 0.354 and
       0.340 LSB with means -0.035, 0.011 and -0.109 LSB in the sign-off run of commit d9c55d5. The alpha row
       from the weights deck on the extracted core: 0.850, 0.865 and 0.827 in the same run
       (design note "Comparator offset was 1.4 LSB sigma").
   * - The model would take each bit's raw top-plate step at the latch instant, which includes the
       top plate's nonlinear capacitance and reads b6 about 0.7 LSB off at ss.
     - serious
     - Weights and taps are taken as the sampled vin that returns the top plate to vcm at the latch
       instant, exactly as the weights deck does, and the model reads them from that deck.
     - The weights deck runs at every corner on the extracted core (row weights, at most
       0.25 LSB): 0.041, 0.045 and 0.047 LSB at tt, ss and ff in the sign-off run of commit d9c55d5. ``make weights-mismatch`` records 40 samples at ss. The model
       reads its weights and taps from the same deck at every corner and sample (scripts/blocks.tcl,
       tested by tests/test_blocks.tcl). In the sign-off run of a clean clone of commit 9fbd06c its
       DNL without mismatch was 0.038, 0.045 and 0.045 LSB at tt, ss and ff (row model_dnl), all
       40 samples at ss kept DNL within 0.5 LSB (worst 0.114 LSB), and the agree bench found the
       model's codes equal to the transistors' on the 16 inputs at every corner.
   * - A bottom-plate wire that crosses under the top-plate net couples alike for every bit and
       so breaks the binary ratios; 0.25 fF on one bit gives -0.29 LSB of DNL while LVS passes.
     - serious
     - Bottom-plate wires stay out from under the top-plate net, or every unit carries one
       identical stub so that the coupling scales 8:4:2:1:1.
     - The drawn core keeps its bottom-plate tracks beside the units; its extraction gives
       17.71, 8.92, 4.40, 2.27 and 2.28 fF from the five bottom plates to the top plate, each
       within 0.09 fF (0.04 LSB) of its share (design note "Bottom-plate coupling of the 4-unit
       group short by 0.24 fF"). The weights deck on the extracted core covers it in CI.
   * - CI would take about 290 CPU minutes at the plan's own rates, near 36 minutes on 8 cores.
     - serious
     - The weights deck runs without samples in CI, with 40 samples at ss in a make target; the
       offset bench runs 30 samples aiming under 10 s each; the string fault will aim at a model
       row without mismatch.
     - The weights deck runs without samples in CI and ``make weights-mismatch`` runs its 40 ss
       samples outside it (doc/records/weights-mismatch-ss.txt: worst error 0.029 to 0.072 LSB).
       The offset bench's 30 samples a corner took 6 to 9 s each, and the whole
       ``signoff run signoff/datsplice.toml`` on a clean clone of commit d9c55d5 took 523 s on 8
       cores, with the three convert runs (500, 514 and 495 s, extracted DAC core) side by side.
       With the model (43 samples of 61 to 73 s), the agree bench and the string fault aimed at
       the model's DNL row without mismatch (three model runs), the sign-off run of a clean clone
       of commit 9fbd06c took 1343 s with the build on 8 cores, faults 112 s of it.
   * - The locked row of the drawn core was named dac_settle while its bench was cdac_settle, so
       its figure would never be printed.
     - minor
     - The locked row is cdac_settle with the figure cdac_settle.error_mv.
     - ``signoff run signoff/cdac.toml`` prints cdac_settle: 0.250, 0.944 and 0.290 mV at tt, ss
       and ff on the extraction of the drawn core at commit d9c55d5, with SIGNOFF PASS and the
       planted unit swap caught by LVS.

Fourth review
-------------

A fourth review read the built converter from three sides (the analog cells and their benches, the
model and its linearity code, and the drawn core with the register's flow), ran a few short ngspice,
Icarus and Magic jobs in scratch copies, and read the outputs of a CI run. A further review then read
the plan's new sections on drawn blocks, benches, model checks and CI time with the five locked
limit files, without simulation. The findings on the drawing are covered as each block is drawn;
until then each stands in the pending list, as said in its row. A review of the bench repairs then
read the repaired track deck, the agree-ideal record and the noise text; its five findings follow
the noise row, the next row was found while the redrawn core was landed, and the last after the
converter was signed off.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The split DAC of the specification holds the string subDAC as well as the array, but only the
       array was planned to be drawn, so the string runs as a schematic with estimated loads in every
       bench.
     - serious
     - The string is drawn by its own script (``layout/rstring.tcl``): eight equal res_high_po
       segments in one row with a dummy at each end, the mux slices beside the taps. Its
       configuration of kind analog gives the locked row string_settle, and every bench of
       datsplice.toml simulates the extracted string.
     - ``signoff run signoff/rstring.toml`` in the sign-off run below: SIGNOFF PASS, no DRC error,
       72 devices and 13 ports matched by LVS, a LEF view, and string_settle 0.093, 0.452 and
       0.024 mV at tt, ss and ff on the extraction; 18.99 by 43.66 um, 829 um2. The datsplice
       run's notes list no rstring among the blocks simulated without a layout.
   * - The track deck held b6 and tap 0 through conversion, so its 0 to 1.2 V step moved 8 of the
       16 units. It read 0.568 mV at ss where the converter's own step leaves about 0.75 mV before
       sampling.
     - serious
     - The deck drives code 0 before the rising step and code 127 before the falling one, with the
       MSB trial through each track phase, so all 16 units move.
     - The track row at every corner: 0.002, 0.640 and 0.001 mV at tt, ss and ff in the sign-off
       run below, with the redrawn core (0.680 mV at ss on the first drawing, 0.568 mV with the old
       deck). At ss the top plate is the larger part (design note "A bottom-plate measure passed a
       slow reset switch").
   * - At ff, 1.62 V, 85 C with vin = 1.2 V the first decision puts the top plate at 0.1 V, where
       the preamplifier pair carries the whole tail with 20 mV across it. Its channel ties the
       floating top plate to the preamplifier's output, and dac_settle_ff_low_supply read 1.50 mV.
     - serious
     - dac_settle and track load the preamplifier with the latch, held in precharge. The loads
       widen from 3/3 to 5/3 um. The pair is still in triode there for a top plate under about
       0.37 V (32 mV across it at 0.1 V), but its triode now costs about 0.2 mV against the DAC's
       own 0.1 mV. Lower outputs would keep it saturated but cost the StrongARM its decision at ss
       (design note "Preamplifier pair in triode slowed the top plate", attempts 5 and 6).
     - dac_settle and its two crossing rows. With the latch load and the old loads the deck read
       1.68 mV at ff with 1.62 V. In the sign-off run below, with the string and the redrawn core
       extracted: 0.209, 0.564 and 0.157 mV at tt, ss and ff, 0.327 mV at ff with 1.62 V and
       0.692 mV at ss with 85 C. The comparator resolves 1 mV in 2.82, 4.19 and 1.95 ns there. The
       offset row holds: sigma 0.352, 0.363 and 0.346 LSB over 30 samples at tt, ss and ff
       (``signoff sim`` on the corrected offset deck of commit 7312550, see the last row).
   * - The 16 agree inputs sit at code centres and the transistor codes equal the ideal ones, so a
       model that always returns ideal codes, or one with 0.3 LSB errors, reads code_diff_lsb = 0.
     - serious
     - The agree bench also compares the model's top-plate residue with the transistors' at every
       latch instant within 4 LSB of vcm, referred to vin, for decisions of the same trial code.
     - The project's row agree_residue (at most 0.25 LSB): 0.020, 0.141 and 0.014 LSB at tt, ss
       and ff in the sign-off run below. The model on its ideal parameters misses it at tt, while
       its code_diff_lsb stays 0 (``make agree-ideal``, doc/records/agree-ideal-tt.txt, which
       names its commit and figure).
   * - No gating check ran the model's offset, pedestal or noise. A sign flip of the offset term
       passed every row and would silently change the datasheet's offset.
     - serious
     - A test runs the model in Icarus on typed parameter files and checks the transition levels
       from the charge equation, with errors of both signs, alpha below 1 and one noise case. The
       model calls ``ideal()`` at the start of ``load`` and reads its parameters by name, so a
       duplicated or missing name stops it.
     - tests/test_model.tcl in ``make test``. With a pedestal of +0.1 LSB, a b6 error of +0.3 LSB
       and an offset of +0.3 LSB it expects T1 = 0.8 and T64 = 64.1 LSB. The planted patch
       tests/cases/model_offset_sign.patch flips the offset's sign in a copy, which then reads
       T1 = 1.4 LSB and fails the check.
   * - ``make layout`` passed when the drawing failed, because Magic exits 0 after an error in its
       script, and the old GDS survived to be judged.
     - serious
     - The layout rule deletes the old GDS first, and each drawing script exits non-zero on any
       error.
     - tests/test_layout.tcl in ``make test``: a copy of the Makefile and layout/ with a stale GDS
       and LEF, patched by tests/cases/cdac_band_typo.patch (a comma for a decimal point in the
       band table), makes Magic exit non-zero and ``make build/layout/cdac.gds`` fail with
       neither file left; the intact copy builds. Both drawing scripts catch every error from
       their first line.
   * - The drawn core searches for device places and packs 24 bus lanes, so its floorplan cannot be
       read from the source, and its switch section is as large as the array.
     - serious
     - Every drawing places from an explicit table; the core is redrawn under 2400 um2.
     - ``layout/cdac.tcl`` places from its plan, track, band and slice tables, with the switch
       slices under the array in bit order, the crossing buses in one 3.3 um band and the widest
       switches folded. ``signoff run signoff/cdac.toml`` in the sign-off run below: SIGNOFF PASS,
       44.04 by 50.33 um, 2216 um2 (3317 um2 before), the rewritten unit swap caught by LVS,
       a LEF view, and cdac_settle 0.102, 0.475 and 0.119 mV at tt, ss and ff.
   * - The top plate runs 53 um down the cell edge in metal4 to a corner port, unshielded, with
       about 4 fF to the substrate on that run.
     - serious
     - The reset switch and the top port sit beside the top-plate join, and vss guards the top plate
       wherever it leaves the array.
     - The extraction of the landed core (``signoff extract signoff/cdac.toml cdac`` on commit
       9309d71) gives 17.77, 8.97, 4.42, 2.29 and 2.29 fF from the top plate to bottom6, bottom5,
       bottom4, bottom3 and bt, 7.64 fF to vss (12.81 fF before), 0.05 fF to rst_top (1.79) and
       0.11 fF to rst_b (0.73); no bit, cnv, gnd_on or ref_on net reaches 0.05 fF (design note
       "Switching nets coupled to the drawn top plate"). The reset dummy was retuned from 2.1 to
       0.7 um for it (design note "Reset pedestal set a uniform offset of -0.2 LSB").
   * - Once the latch and the string are drawn, their faults, which patch only the schematics, no
       longer reach the benches, which simulate the unchanged layouts.
     - serious
     - A circuit fault patches the schematic and the block's drawing script together.
     - The string fault (tests/faults/string_swap.patch) patches cells/rstring.sch and
       layout/rstring.tcl and is built by ``make cells layout``; the sign-off run below catches it
       by model_dnl (1.00 LSB at every corner). The latch is still a schematic in every bench, so
       its fault reaches it as before; its layout half comes with the drawn latch (pending key
       comparator_layout).
   * - The register's routed die is 64.9 by 64.9 um for 1160 um2 of cells, so the converter could
       not meet its area aim.
     - serious
     - The flow gets a die budget under 2000 um2; the analog blocks aim under 4000 um2.
     - Not covered yet (pending key flow_die_budget).
   * - CI ran the configurations one after another, and agree's single-threaded tail left five
       cores idle. Three more configurations of kind analog would push it past 30 minutes.
     - serious
     - The small configurations run beside datsplice.toml, each in its own build/signoff/NAME, and
       the CI log gives its wall and CPU time.
     - ``.ci/run`` at each landing: on a clean clone of commit 9309d71, with an empty HOME, it
       took 1083 s and 108 CPU minutes (user) on 8 cores, tests included; the wall and CPU time of
       .ci/run itself are printed at the end of its log.
   * - Once every block is drawn, the wires between blocks would belong to no extraction and vanish
       from the converter's benches.
     - minor
     - The estimated wires between blocks stay in the top netlist until the converter is drawn as
       one macro.
     - netlist/datsplice.spice keeps them, and says that the wiring inside the core and the
       string comes from their extractions; alpha at ff on the extracted DAC is 0.845 in the
       sign-off run below.
   * - The comparator row is labelled schematic, but once the comparator is drawn it is measured on
       the extraction.
     - minor
     - The README labels it extracted then, and a make target keeps a schematic record.
     - Not at issue yet: the comparator is still a schematic.
   * - The noise estimate leaves out the latch, whose own noise the preamplifier's gain hardly
       divides, so the true figure may be up to 1.4 times higher.
     - minor
     - The datasheet says so beside the figure. With the 5/3 um loads the gain is 1.2 to 1.4, so
       the factor is larger, worst at ss.
     - The noise deck, in the sign-off run below: 0.362, 0.349 and 0.386 mV rms at tt, ss and ff, a gain of 1.29, 1.20 and 1.43. With the latch at 0.52 mV rms at its input the factor is 1.50, 1.59 and 1.37, worst at ss (0.56 mV rms); README and datasheet give that worst.

   * - The track deck held lclk low, but in the converter the StrongARM evaluates in the second
       half of every track clock and resets at the edge that ends track, 0.6 ns before rst_top
       falls.
     - minor
     - The deck clocks the latch from the phases' lclk.
     - The design note "A bottom-plate measure passed a slow reset switch": track at ss 0.680 mV
       before and 0.679 mV after (``signoff sim signoff/datsplice.toml track`` on commits 294a437
       and 5de1c3e), and 0.640 mV in the sign-off run below with the redrawn core.
   * - The track deck's comment said that the conversion from 50 ns ends at code 0 with tap 0, but
       the register holds its last trial, so the DAC ends at 0000 with tap 1.
     - minor
     - The deck drives sel1 there as the converter does, and its comment says so.
     - benches/track.sp from commit 5de1c3e; the same runs as the row above.
   * - doc/records/agree-ideal-tt.txt came from a commit before the 5/3 um loads and the repaired
       benches, and ``make agree-ideal`` did not fail when the ideal model met the residue row.
     - minor
     - ``make agree-ideal`` fails unless the ideal model's residue_lsb exceeds the row's
       0.25 LSB, and the record is rerun on the commit that lands.
     - doc/records/agree-ideal-tt.txt, which names the commit it was run on and its residue_lsb.
   * - The noise text put the true input noise at up to about 1.5 times the estimate, but at ss it
       is 1.59 times.
     - minor
     - README, datasheet and this review give the worst factor, 1.59 at ss.
     - The noise row above, with the figures of the sign-off run below.
   * - After the largest input step at ss the top plate is 172 mV from vcm 20 ns before the end of
       track and 0.61 mV at the fall of rst_top, falling with a time constant of about 3.4 ns.
       Not a fault: it sets what a finer or faster conversion needs from the reset switch.
     - note
     - Recorded, with no change to the design.
     - The design note "A bottom-plate measure passed a slow reset switch", section "Decay of the
       top plate at ss", from the ss convert waveform of the sign-off run of commit cf2b611 and a
       measure added to a copy of the track deck.
   * - Found while landing the redrawn core: the offset deck's own copy of the cdac's reset group
       kept the first drawing's 2.1 um dummy and top-plate wiring, so the sign-off run below read
       the offset row on a pedestal that the converter no longer has.
     - minor
     - The deck takes the redrawn core's 0.7 um dummy and wiring, and a test reads its four
       reset devices against the cdac netlist.
     - tests/test_benches.tcl in ``make test``. ``signoff sim signoff/datsplice.toml offset`` on
       commit 7312550: sigma 0.352, 0.363 and 0.346 LSB and mean -0.038, -0.037 and -0.039 LSB at
       tt, ss and ff, against 0.359, 0.369 and 0.353 and -0.024, +0.021 and -0.099 LSB in the
       sign-off run below (design note "The offset bench kept the first drawing's reset group").
   * - The power rows simulate the register on cell netlists without junction areas or wiring,
       so its vddd share and the total read low.
     - minor
     - The power rows and the datasheet's Not measured say so.
     - The README and datasheet.

The sign-off run behind these figures is ``.ci/run`` with an empty HOME on a clean clone of commit
9309d71, which runs the five configurations side by side (datsplice, cdac and rstring SIGNOFF PASS,
comparator and phases SIGNOFF OPEN with only pending rows failing), with the DAC core and the string
extracted in every bench of the converter, schematic bias, preamplifier, latch and phases, and model
parameters from their block runs. Rows that name another run come from it.
