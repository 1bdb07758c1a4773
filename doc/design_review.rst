Design review
=============

1 Design
--------

The postcorner design was reviewed before any work by three reviewers who had
no part in it, each hunting one kind of fault across the whole design
(ordinary operation, limits and errors and mode changes, and budgets). A
second review read the design and its specification again and brought four
more cases, which were worked through by the simulations named in section 3.
Each finding keeps its failing case, its fix and the test or run that covers
it. A finding whose test or run does not exist yet says so, and its row stands
in ``signoff/pending``.

2 Findings of the first review
------------------------------

The table gives each finding of the first review with its severity, its
failing case, the fix that the design took and what covers it now.

.. list-table::
   :header-rows: 1
   :widths: 6 8 30 28 28

   * - Finding
     - Severity
     - Failing case
     - Fix
     - Test or run
   * - DR-1
     - high
     - A control loop whose second analysis aborts exits 0 with a short
       ``wrdata`` file, so cut curves passed as good data.
     - ``set strict_errorhandling``, every ``wrdata`` file compared with the
       grid its deck asked for, and an aborted analysis in the log fails the
       run.
     - ``tests/test_spice.py`` (truncated and short output files, an aborted
       analysis, a wrong swept value).
   * - DR-2
     - high
     - A device that missed its gate stood on the pending list and CI passed.
     - The published flavours are a committed list in
       ``config/devices.toml``, the gate judges every published flavour as a
       ``[[spec]]`` row that fails CI, and ``build/cards`` is the one card set
       that later steps read.
     - The device gate rows of ``signoff/postcorner.toml``, and the length
       fault, which must fail the gate row.
   * - DR-3
     - high
     - The gate-edge sidewall junction of the drain was never fitted, which
       moved the rise delay of inv_2 by 5.8 % at 100 C.
     - A Cdd bench and stage 3b fitting CJSWGS, MJSWGS and PBSWGS, with
       TCJSWG and TPBSWG fitted in stage 4 on the ratio Cdd(T)/Cdd(27 C).
     - ``tests/test_cards.py`` compares the published card's and the kit's
       operating-point ``capbd`` at one bias.
   * - DR-4
     - high
     - The exchanged-device and capacitance faults could only be caught by a
       crash.
     - A cell that fails its function check is written to no library, so its
       ``present`` item fails, and the load axis reaches the slew limit for
       any cell that switches.
     - signoff's ``faults`` check with the three planted faults.
   * - DR-5
     - high
     - The extraction budget was twice the plan's and IPOP restarts overran
       their own count.
     - Counts per bin and stage, restarts only while a full first generation
       fits, candidates split across workers.
     - The extraction log and ``reports/devices.md`` give evaluations and
       core-minutes for each bin and stage.
   * - DR-6
     - high
     - CI could not finish in 60 minutes.
     - A fixed CI sample of corners, faults that rebuild one cell at one
       corner, crossover by bisection.
     - ``.ci/run`` prints the time of each step. The ss and ff sample and the
       crossover work are not built yet and stand in ``signoff/pending``.
   * - DR-7
     - high
     - Caching every candidate deck would write tens of gigabytes a flavour.
     - Candidate decks are never cached and their run folders are emptied
       after each deck.
     - ``tests/test_extract.py`` runs an evaluation and checks that no cache
       entry was added and the run folders are empty.
   * - DR-8
     - medium
     - The 20 mV crossover bound did not fit the other error budgets.
     - Stage 4 fits Id(T)/Id(27 C), tables are refined to 1 %, and the
       crossover budget is split 5 mV surface and 15 mV cards.
     - Stage 4 and the 1 % refinement are built. The crossover report is not
       built yet and stands in ``signoff/pending``.
   * - DR-9
     - medium
     - A total-degree polynomial surface moved the crossover by 90 mV.
     - A tensor-product basis and a direct fitted-card bisection.
     - Not built yet, in ``signoff/pending``.
   * - DR-10
     - medium
     - The 5 V pair was searched where it has no crossover.
     - The range starts at 1.0 V, and the ratio at the range end is compared
       where neither side crosses.
     - Not built yet, in ``signoff/pending``.
   * - DR-11
     - medium
     - A chain's flavour crossover mixed two flavours.
     - One stage driven by an ideal ramp for each flavour.
     - Not built yet, in ``signoff/pending``.
   * - DR-12
     - medium
     - The crossover gate did not decide the shipped corners.
     - Direct playback at each shipped slow corner's own supply, undecided
       within 1 % or where the simulations disagree.
     - Not built yet, in ``signoff/pending``.
   * - DR-13
     - medium
     - The unseen (V,T) points of the surface were never compared with the
       kit.
     - A validation playback bench held to 5 % or 2 ps by a ``[[spec]]`` row.
     - Not built yet, in ``signoff/pending``.

3 Cases of the second review
----------------------------

The table gives the four cases of the second review and where each stands.
None of them concerns a part built in this release, so each was written into
the design of its part and stands in ``signoff/pending`` until that part is
built and the case is run.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Failing case
     - Standing
   * - 1
     - A timing group without ``when`` carries only the slowest side-input
       state, so minimum analysis of a21oi_2 with B1 falling sees a 2R
       pull-up where A1 = A2 = 0 gives about 1.5R, and hold checks are
       optimistic. B1 and C1 of o211ai_1 behave alike.
     - Not built yet. The multi-input cells come with a timing group and
       its ``when`` for every sensitising state beside the slowest-state
       default, so that OpenSTA takes the least and greatest over states.
       inv_2 has one state only.
   * - 2
     - One slow side per shipped corner cannot be stated where rising and
       falling edges disagree by more than 1 % each way.
     - Not built yet. The corner report gives the slower temperature for
       each arc and edge, and names a corner's side only where all its
       decided arcs agree, else "mixed, both temperatures needed".
   * - 3
     - Adding the ss and ff sample corners scales the tt budget of 46
       minutes to about 76.
     - Not built yet. The ss and ff corners come with a budget measured on
       this machine's CI log. The means the case suggests (held-out curves
       only, committed refined indices, committed brackets) are the
       candidates.
   * - 4
     - The crossover gate's "1.4 % of r" is 2 mV when r is 0.1, and a
       crossing 5 mV past the range end counts as none, so good cards fail.
     - Not built yet. The gate limits the absolute difference of r to 0.014,
       the value 20 mV is worth at 0.7 per volt, and where only one side
       crosses in the range the other is searched up to 20 mV past the
       range end.

4 Review of the extraction change
---------------------------------

The first extractions of nfet_01v8 and pfet_01v8_hvt (L 0.15 um, tt) found
two gaps in the extraction design. With body biases 0 V and -0.9 V alone the
fit left the split between K1 and K2 free, and nfet_01v8 fitted every curve
within 0.9 % while missing the held-out Vbs -0.45 V curve by 24 % (K1 0.155,
K2 0.098). The kit's pfet_01v8_hvt carries gate-induced drain leakage, which
no parameter group could fit. The change fits Id-Vg at a third body bias
(-0.2 V), adds a group of AGIDL, BGIDL, CGIDL and EGIDL, and corrects four
smaller faults (DWJ fixed at 0, PDIBLCB kept in stage 2, candidate instances
with the card's instance values, three bounds). A reviewer with no part in the
change, given only the specification, its review and the change, worked the
cases below with ngspice and the kit's models. The table gives each finding
and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - CR-1
     - medium
     - At AGIDL 0 the other GIDL parameters have no effect, the AGIDL that
       matches the kit spans 7.5 decades with BGIDL, and bounds of 0 on
       BGIDL or CGIDL switch GIDL off. A fit without GIDL bent the
       subthreshold parameters and ended 0.40 decade off at Vbs -0.45 V.
     - AGIDL (1e-13 to 0.1), BGIDL and CGIDL are searched on log axes with
       positive lower ends. GIDL is freed in stage 1 with the I-V group and
       refitted alone in stage 1b. The start is the lower end of AGIDL's
       range, not a value derived from the measured excess current.
   * - CR-2
     - medium
     - At ngspice's default gmin the off-state points sit on 1.8 pA of gmin
       current, so the 1 pA floor of the device gate judged little leakage.
     - Every device bench runs at gmin 1e-15.
   * - CR-3
     - low
     - Stacked nfets of nand3_1 start an arc near Vbs -1.4 V, where no
       held-out point checks the body effect. A card fitted at 0 and -0.9 V
       is 23 mV off there.
     - Not adopted yet. A held-out Id-Vg at Vbs -1.35 V comes with the
       stacked cells and stands in ``signoff/pending``.
   * - CR-4
     - low
     - Stage 1 frees 44 parameters and sweeps six Id-Vg curves a temperature,
       so the core-minute budget of each stage no longer holds, and GIDL adds
       dimensions that do nothing for three flavours.
     - The extraction log and ``reports/devices.md`` give the measured
       core-minutes of each stage. GIDL is freed for every flavour, and an
       AGIDL that ends on its lower bound is printed as such.
   * - CR-5
     - low
     - BSIM4 4.5 has no GIDLMOD, and its GIDL has no temperature dependence.
     - No card writes GIDLMOD, and the documents say that GIDL does not
       depend on temperature.
   * - CR-6
     - low
     - The new bounds were given for warnings that ``ng_nomodcheck`` never
       prints.
     - The bounds are kept (CDSCD from 0, MOIN 5 to 25, ACDE 0.2 to 2) and
       justified by BSIM4's own model check.
   * - CR-7
     - low
     - No planted fault exercises GIDL. A card without GIDL misses the held-out
       point at Vbs 0.45 V, Vds -1.8 V by 0.36 decade.
     - Not built yet, in ``signoff/pending``.
   * - CR-8
     - low
     - VFBCV is read only under CAPMOD 0 and does nothing under CAPMOD 2.
     - VFBCV is dropped from the C-V group.
   * - CR-9
     - low
     - The card and the candidates agree only while the card's RSH is 0,
       because the kit's cells leave NRD and NRS at their defaults.
     - RSH is fixed at 0 on every card, and the card's subcircuit gives NRD
       and NRS a default of 0.

The reviewer also found the K1/K2 diagnosis and the choice of -0.2 V sound (a
synthetic fit at 0, -0.2 and -0.9 V predicted -0.45 V within 0.02 mV), and
confirmed that GIDL appears at the drain terminal of both nmos and pmos cards,
that fixing DWJ removes the C-V effect on I-V, and that PDIBLCB has no data in
stage 2.

5 Faults found in the first extractions
---------------------------------------

Eight extraction runs of the two L 0.15 um bins found the faults below in the
implementation, besides those of section 4. The table gives each with the case
that showed it and the fix.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Fault
     - Case
     - Fix
   * - ngspice's BSIM4 runs OpenMP threads that spin when several runs share
       the cores, whatever OMP_NUM_THREADS says.
     - Eight copies of one candidate deck took 3.7 s together against 0.39 s
       alone, with 22.8 s of processor time.
     - ``set num_threads=1`` in every ``.spiceinit``. The eight copies then
       took 0.49 s.
   * - Two processes shared the run folders ``build/runs/wN``.
     - A kit sweep started beside a running extraction emptied a worker's
       folder, and one of its candidates failed.
     - Each process owns ``build/runs/PID/``.
   * - A candidate instance without drain perimeter values let BSIM4 compute
       its own perimeter.
     - The default card's Cdd was 1.40 fF against 0.75 fF with PD 0, and
       stage 3b ended with every junction parameter on a bound.
     - Every candidate instance carries the card's instance values.
   * - BSIM4 keeps a negative drain sidewall perimeter at exactly zero drain
       bias when PD is 0.
     - The fitted nfet_01v8 card's Cdd was 0.23 fF at 0 V and 0.55 fF at
       1 mV, against the kit's 0.30 fF and 0.32 fF.
     - The Cdd sweep starts at 0.1 V. Stage 3b then fitted Cdd to an MSPE
       below 3e-7.
   * - The log(gds) term of stage 2 was the squared difference of ln(gds),
       about 100 times the weight of the percentage error that the
       specification names, and gds lacked its 1/V unit.
     - Stage 2 moved Id-Vd of pfet_01v8_hvt near threshold from 4.2 % to
       10.1 % at 27 C.
     - The term is the percentage error of log(gds), with gds in A/V. Stage 2
       then left that error at 2.7 %.
   * - Stage 1's count of 40 000 evaluations was too small for 44 parameters.
     - The best loss fell by a factor of 2.6 over the last 13 000 evaluations
       of a 40 000 count, and by 5 % over the last 3 000 of a 100 000 count
       for pfet_01v8_hvt, whose held-out error was then 5.07 %.
     - Stage 1 runs 160 000 evaluations. The pfet_01v8_hvt held-out error
       became 3.98 %. The count was raised after the gate had missed, so the
       held-out points took part in that choice.

6 Review of the later extraction changes
----------------------------------------

The changes made after section 4 (stage 1b, the stage 2 loss with the stage 1
terms, the percentage error of log(gds), the Cdd sweep from 0.1 V and the
stage 1 count of 160 000) went to a second reviewer with no part in them,
given only the specification, its first review and the two changes. The table
gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - CR2-1
     - medium
     - Starting the Cdd sweep at 0.1 V hides the cause. With ngspice's
       default CJSWS a card keeps the negative sidewall perimeter at zero and
       at forward bias (0.743 fF against 1.068 fF at 1 mV), and playback
       drives the junctions forward through Miller excursions, which moved
       generic inv_2 delays by up to 1.1 ps at 5 ps and 0.5 fF.
     - Fixed. CJSWS (and CJSWD with it) is 0 on every card, whose cells give
       no drain or source area. The published nfet_01v8 card then gives
       0.325 fF at -0.05 V, 0 V and 1 mV, against the kit's 0.302, 0.302 and
       0.324 fF. The sweep still starts at 0.1 V, where the kit itself steps.
   * - CR2-2
     - medium
     - The percentage error of log(gds) weighs a 10 % gds error at 5e-5 to
       1e-4, so the term is nearly inert and a 30 % gds error could still be
       traded for Id errors past the gate.
     - Still open, in ``signoff/pending``. The term is the measure that the
       specification names. A stated weight on the squared ln difference, or
       a stage 2 bounded by its stage 1 terms, is the candidate.
   * - CR2-3
     - medium
     - The point sets of the losses were not defined in the plan (Vds 0 rows,
       sub-pA points, gm below threshold, threshold of an Id-Vd point).
     - Already handled. Every loss and the gate use kit current of at least
       1 pA, gm only above threshold, and the Id-Vd threshold interpolated in
       Vds between the 0.05 V and 1.8 V Id-Vg curves (``doc/design.rst``
       section 3).
   * - CR2-4
     - high
     - Stage 1 at 160 000 evaluations cost 78 summed worker-minutes a bin
       (29 ms a candidate with two bins sharing 8 cores), so the extraction
       budget of the plan (11 core-hours for 75 bins) cannot hold.
     - Still open, in ``signoff/pending``. The cost a candidate with one
       worker a core is to be measured before the other bins are extracted.
   * - CR2-5
     - medium
     - The count was raised after pfet_01v8_hvt missed the gate at 5.07 %,
       which uses held-out data to choose the method.
     - Stated in ``reports/devices.md`` and section 5. The rule that counts,
       seeds and groups are fixed before a gated run and raised only on
       fitting-loss evidence stands in ``signoff/pending`` for the next bins.
   * - CR2-6
     - low
     - The channel masks GIDL in the drain current, and nfet_01v8's GIDL is
       under 1 pA, so stage 1b leaves its group unconstrained.
     - Still open, in ``signoff/pending``. Fitting log10 of the bulk current
       is the candidate. nfet_01v8's AGIDL ends on its lower bound, which the
       device report prints.
   * - CR2-7
     - low
     - A non-finite loss had no defined rank.
     - Already handled. ``cmaes.py`` ranks every non-finite loss after the
       finite ones and counts it as failed toward the stop at half.
   * - CR2-8
     - low
     - The plan's tables do not carry the changes, and the reason for keeping
       PDIBLCB in stage 2 is stale now that stage 2 sees Id-Vg under body
       bias.
     - The project's ``doc/design.rst`` carries the changed tables. PDIBLCB
       stays at its stage 1 value, where it was fitted on the same Id-Vg data.

7 Review of the publish, refusal and split change
-------------------------------------------------

The publish step, the comparison of regenerated reports by their figures, the
refusal of unfitted device sizes and corners, the split of characterisation
into six modules and the new planted faults (``doc/design.rst`` sections 1, 4,
6 and 7) went to a reviewer with no part in them, given only the
specification, the issue and the changed design. The reviewer worked the
cases in ngspice 45 with the kit's tt models and in Python where the table
says simulated, and by reasoning elsewhere. The table gives each finding and
what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - PR-1
     - medium
     - Rows added to or dropped from the end of a report are not counted
       where figures are paired by position, so a stale report passes.
     - Already handled. A difference in line count is counted, and a line
       with more or fewer figures differs in its words. Test
       ``test_a_report_cut_short_is_stale``.
   * - PR-2
     - medium
     - A one-step flip is larger than one step in floating point
       (abs(3.85 - 3.84) = 0.010000000000000231), so a right run fails.
     - Already handled by a relative guard of 1e-9 on the step. Test
       ``test_a_flip_that_floating_point_makes_larger_than_one_step_is_allowed``.
   * - PR-3
     - medium
     - With the coarser of two steps, "10" against "10.9" passes a 9 %
       change. An exponent split from its figure, or nan read as a number,
       would pass a tenfold change or a nan.
     - Fixed. The finer of the two steps is taken. The exponent is part of
       the figure, and nan is a word. Tests
       ``test_a_figure_printed_with_fewer_digits_takes_the_finer_step``,
       ``test_an_exponent_is_part_of_its_figure`` and
       ``test_a_figure_that_became_words_is_stale``.
   * - PR-4
     - medium
     - The design did not say how the report's own run name is left out,
       and a count moving by one on a histogram edge changes its bar of
       ``#``, so a right run fails on its words.
     - Fixed. The run name on the ``Generated by`` line is left out and a bar
       is judged by its count, as ``doc/design.rst`` section 4 now says.
       Test ``test_histogram_bars_are_judged_by_their_counts``.
   * - PR-5
     - medium
     - A card header holding an absolute path or the cards run would differ
       on every run, so sign-off's exact comparison of cards would fail, and
       the VTH0 fault would be caught by the path alone.
     - Already handled. The header names the fit file relative to the
       project and the fit's committed run. Sign-off's faults check reports
       the VTH0 fault caught by ``rebuilt:cards/tt/nfet_01v8.spice``.
   * - PR-6
     - medium
     - The width check ignored ``nf``, ``m`` and ``mult`` (simulated). A
       pfet_01v8_hvt at ``w=1e+06u nf=2`` is two fingers of W 0.5 um, 19.6 %
       (0.078 decade) above the one-finger device at Vgs -0.5 V, and passed a
       check on total W. ``mult=2`` does nothing to the kit's current, while
       ``m=2`` doubles it.
     - Fixed. A device with ``nf``, ``m`` or ``mult`` other than 1 is
       refused. Test ``test_fingers_and_multipliers_are_refused``. The card
       writer maps ``mult`` to ``m``, unlike the kit, which no cell of this
       release exercises.
   * - PR-7
     - medium
     - The corner check does not cover body bias (simulated). In nand3_1 at
       A = B = 1, C = 0 the stack nodes sit at 1.29 V to 1.49 V at 1.80 V and
       1.39 V to 1.63 V at 1.95 V, so a stacked nfet conducts near Vbs
       -1.4 V, past the least fitted step of -0.9 V.
     - Stated. ``doc/design.rst`` section 6 says that the check covers
       supply and temperature only, and the row ``plan:review:cr3_vbs_1v35``
       of ``signoff/pending`` carries the measured body bias.
   * - PR-8
     - medium
     - An operating-point deck without its own gmin takes ngspice's default
       of 1e-12 S and shares the gmin fault. At Vds 0.05 V the fault moves Id
       by only 2.6 % (simulated).
     - Already handled. The test's deck sets gmin 1e-15 itself and picks its
       off point at the highest drain voltage, and the fault's build sweeps
       the kit again through the patched deck.
   * - PR-9
     - medium
     - A fault caught by a test's name after FAILED also accepts a crash in
       that test, which is no catch.
     - Fixed. Each of the four ``says`` strings is the assertion's own
       message, such as "recombination weights sum to 0.747".
   * - PR-10
     - medium
     - The fault table put netlist assembly in ``logic.py`` while the module
       table did not, and the merge fault touches ``extract.py`` although the
       bug is the card writer's.
     - Fixed in ``doc/design.rst``. ``logic.py`` is listed with the cells'
       kit netlists, and the merge row names the merge that the card writer
       calls. Every patch applies to the split tree (``patch --dry-run``),
       and sign-off's faults check passed all ten.
   * - PR-11
     - medium
     - Sign-off's ``rebuilt`` check allows 1 % on Liberty, so it cannot hold
       the split to the byte identity that it needs.
     - Done as a run. Both libraries rebuilt after the split were compared
       with ``cmp`` against those of the commit before and were identical,
       and every characterisation deck was served from the cache (54 runs,
       no new entry), so no deck changed.
   * - PR-12
     - low
     - The specification still says that cards are copied to ``cards/``,
       lists four faults in ``characterise.py`` and budgets 12 minutes for
       four faults, lacks the new modules, and stops the step on an unknown
       flavour where the design refuses the cell.
     - The specification is not the project's to edit. ``doc/design.rst``
       carries the changed design. Ten faults took 76 s of sign-off on two
       cores in the CI run of this change. A device of a flavour that the
       configuration does not know (as in the kit's flip-flops) refuses its
       cell, which the specification's rule for an unfitted width also does.
   * - PR-13
     - low
     - A width exactly 1 % low was refused and exactly 1 % high was served,
       and a supply just above 0 V, below every fitted Id-Vd curve, passed.
     - Fixed. Both 1 % edges are served (test
       ``test_widths_exactly_one_percent_either_side_are_served``), and the
       supply range starts at the least gate step of the fitted Id-Vd curves
       (0.6 V).
   * - PR-14
     - low
     - After new cards, a publish run with one corner characterised again
       copies a mix of old and new libraries.
     - Fixed. Publish copies nothing while a library or report is older than
       the cards. Test ``test_publish_of_a_view_older_than_the_cards_fails``.

The reviewer also found sound the six cells' sizes (only W 0.65 um and
1.00 um at L 0.15 um), the 1 % width tolerance (simulated over W 0.98 um to
1.02 um for pfet_01v8_hvt, under 0.1 % fully on and 1.3 % in subthreshold),
the closed bin interval against ngspice's own bin selection, all 18 shipped hd
corners inside the supply and temperature range, the exchanged-device fault
reaching the function check, and the hand calculation of the CMA-ES weights.

8 Change review of the converging extraction
--------------------------------------------

The changed extraction (symmetric overlaps, batched decks, the least-squares
polish and counts set from loss histories) was reviewed with the plan before
it was built, and its five findings carry the names DR-14 to DR-18 there. The
table gives each finding with the test or run that now stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - DR-14
     - high
     - The best CMA-ES sample of a parameter that wants its bound lies just
       outside the box, the solver refuses an infeasible start, and a
       forward step from the upper bound leaves the box.
     - Fixed. The polish starts from the CMA-ES best clipped into the box and
       scored again without the penalty, and a column at the upper bound
       takes a backward step. Tests
       ``test_polish_from_just_outside_the_box_reaches_the_bounded_optimum``
       and ``test_jacobian_steps_stay_inside_the_box``.
   * - DR-15
     - high
     - One failed candidate in a Jacobian deck gives a nan column, the
       solver stops, the stage is never recorded and a resumed run replays
       the same failure.
     - Fixed. A failed column is retried at a quarter of its step and then
       backward. If it still fails, the polish ends and the stage keeps its
       CMA-ES result, which the fit file records as kept. The count of
       evaluations counts each Jacobian by its columns and a wrapper keeps
       the best point seen. Tests
       ``test_jacobian_with_a_failed_candidate_ends_the_polish_and_keeps_the_start``,
       ``test_jacobian_candidate_retried_at_a_quarter_step_goes_on``,
       ``test_failed_start_point_keeps_the_cmaes_result`` and
       ``test_polish_counts_jacobian_columns_and_keeps_the_best_point``.
   * - DR-16
     - medium
     - TCJSWG and TPBSWG only scale the sidewall junction with temperature,
       so DC current ratios leave their Jacobian columns zero.
     - Already handled. Stage 4 fits them on Cdd(T)/Cdd(27 C). Run: the
       device report now gives the Cdd error at -40 C and at 125 C for every
       bin (section 2 of the report).
   * - DR-17
     - medium
     - A width refusal on the assembled netlist would stop the step before
       the function check, so the exchanged-device fault would crash.
     - Handled then by a refusal that read the kit netlist. With the card
       windows the refusal reads the assembled netlist instead (DR-20,
       section 11), and the sign-off fault ``devices_exchanged`` still fails
       its named item ``liberty`` on every CI run.
   * - DR-18
     - medium
     - 29 ms at three candidates a deck and 16 ms at fifteen imply about
       49 ms a deck that does not depend on its candidates, so a lone bin
       split two a deck on eight workers costs more than three a deck.
     - Fixed. A generation runs in as few decks as the deck size of
       ``config/extract.toml`` allows (64 candidates, one for the C-V decks
       of stage 3, whose cost grows faster than their candidates), whatever
       the worker count, and bins run side by side. Tests
       ``test_one_generation_as_one_deck_and_as_single_decks_gives_equal_losses``,
       ``test_deck_split_depends_on_the_candidates_only`` and
       ``test_rerun_with_the_same_seed_gives_the_same_card_on_one_and_eight_workers``.

9 Review of the converging-extraction change
--------------------------------------------

The built change (``doc/design.rst`` sections 3 and 9, ``config/extract.toml``
and the ``[validation]`` table of ``config/corners.toml``) went to a reviewer
with no part in it, given the specification, the issue and the changed
design. The reviewer simulated in a copy of the tree with ngspice 45 and the
kit's tt models where the table says simulated, computed in Python elsewhere,
and reasoned where neither was cheap. The table gives each finding and what
was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - XR-1
     - high
     - With the cards of the first extraction, the pfet_01v8_hvt card's
       gate-to-node capacitance is 5.3 % below the kit's at Vg = Vnode =
       -1.8 V, so the new test fails (simulated).
     - With the published cards it misses by 9.8 % at Vg -0.6 V and node
       -0.45 V, where the C-V stage (loss 8.2e-3 with CGSO held equal to
       CGDO) fits worst. The pfet_01v8_hvt cases are listed misses and stand
       in ``signoff/pending``. The nfet_01v8 cases pass.
   * - XR-2
     - medium
     - A failed trial point ended the polish and threw away its progress,
       although the solver shrinks its trust region on a non-finite trial
       point by itself (computed). The stage's recorded loss, when the
       CMA-ES result was kept, carried the out-of-box penalty.
     - Fixed. A failed trial point now only shrinks the trust region (test
       ``test_failed_trial_point_shrinks_the_step_and_the_polish_goes_on``),
       and a kept CMA-ES result records the unpenalised loss of the clipped
       point. A Jacobian column that still fails after its retries keeps
       the CMA-ES result, as the specification asks.
   * - XR-3
     - medium
     - Stage 1 at 160 000 evaluations costs 40 to 45 worker-minutes alone,
       so the counts give up the target of 30 worker-minutes a bin without
       saying so (computed).
     - Stated. ``doc/design.rst`` section 3 gives each stage's cost in the
       published run and about 52 worker-minutes a bin at the present deck
       sizes, and ``plan:extract:cost_target`` stands in the pending list.
       Stage 1 counts by flavour (``[budget.FLAVOUR]``) are now possible.
   * - XR-4
     - low
     - The statement of the counts gave 5.3e-4 for every nfet_01v8 pilot
       start (5.48e-4 from 10 000), left out the x_scale "jac" run (3.7e-4),
       and did not say that stage 3 had not levelled off.
     - Fixed in ``config/extract.toml`` and ``doc/design.rst`` section 3.
   * - XR-5
     - low
     - Both model sets run with the kit's models would give a worst ratio of
       0 and pass the validation row (reasoned).
     - Fixed. The step stops where the two model sets are the same text or
       every figure equals the kit's, and the fault
       ``pfet_threshold_shifted`` must fail the row on every CI run.
   * - XR-6
     - low
     - The design gave 14 decks of 22 copies, but tt_100C_1v80 plays its
       16-point slew index in decks of 38.
     - Fixed in ``doc/design.rst`` section 9.
   * - XR-7
     - low
     - The specification's evaluation section still says "as few decks as
       the workers allow", and the error of an empty loss term named no
       device or stage.
     - The error now names the device, stage and term. The specification is
       not the project's to edit, and ``doc/design.rst`` carries the deck
       size rule.
   * - XR-8
     - low
     - In ngspice's BSIM4 4.5, TCJSWGD, TPBSWGD and AGISL are not
       recognised, so the symmetry of the temperature and GIDL terms rests on
       the version, and only the AC gate capacitance at 27 C was tested
       (simulated).
     - Fixed by a test that exchanges drain and source at DC at -40 C, 27 C
       and 125 C for both published cards
       (``test_card_current_is_the_same_with_drain_and_source_exchanged``).

The reviewer also found sound the polish's start, steps, retries and count,
the forward step of 1e-4 against the nine digits that ngspice prints (forward
and central Jacobians agree within 0.2 % for every column of norm above
0.05), the residuals (every stage's sum of squares equals the mean-based loss
within 3e-15), one generation as one deck and as single decks (bit-equal over
40 candidates for three stages), the drain and source exchange at DC at three
temperatures, the counts' arithmetic, the validation bench's conditions and
points, and the threads rule at every entry point.

10 Review of the binned extraction
----------------------------------

The binned change (``doc/design.rst`` sections 2 to 4, the ``[neighbour]``
and ``[stall]`` tables of ``config/extract.toml``, ``config/devices.toml``,
the card writer, the refusal, the waits between bins and the two pilots)
went to a reviewer with no part in it, given the specification, the issue
and the built change. The reviewer simulated bin choice with the built cards
and ngspice 45 in its own folder where the table says simulated, ran the
functions in Python on copies elsewhere, and read the rest. The table gives
each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - BR-1
     - high
     - While nfet_01v8_lvt was being extracted again, ``postcorner
       devices`` stopped on its unfinished bins, so ``figures`` had nothing
       to print, and the committed cards and report still held one bin.
     - A state of the work tree during the extraction. The device step
       judges every extracted bin and stops on a fit that has not finished,
       which is kept: no unfinished fit is committed. The views were
       published from the finished fits before the landing.
   * - BR-2
     - medium
     - A bin could wait for ever for its neighbour: ``--length 0.50`` alone
       with no L 0.25 result, a neighbour in another run that failed, and a
       neighbour taken from the flavour's five lengths while a corner
       extracts only some of them (computed, still waiting after 10 s).
     - Fixed. The neighbour is the next shorter length extracted at the
       corner. A run claims all its bins (``flock`` on a claim file, freed
       when its process ends) before any starts, and a wait ends with an
       error when the neighbour's stage is not recorded and no run holds
       its claim. A failure stops the waiting bins of its own flavour only.
       Tests in ``tests/test_starts.py``.
   * - BR-3
     - medium
     - A subcircuit instance exactly on the lower end of the shortest bin
       (L 0.1485 um) or on the upper end found no model in ngspice while the
       refusal served it, the longest bin ended at 10 um against the kit's
       100 um, and the card header did not say that lengths above 1.00 um
       are not gated (simulated).
     - Fixed. The refusal serves LMIN to below LMAX, with the shortest bin's
       lower end excluded. The longest bin ends at the flavour's ``lmax`` in
       ``config/devices.toml`` (the kit's longest model bin), and the header
       says that lengths above the longest swept length are not gated. The
       bin choice test adds subcircuit instances half a nanometre either
       side of every inner edge, and the refusal tests add both outer ends.
   * - BR-4
     - medium
     - No check tied an unpublished bin to ``signoff/pending``, and the list
       still said that nfet_01v8_lvt was not extracted.
     - Fixed. A test requires a ``plan:bin`` row with its measured error for
       every extracted bin that is not published, and none for a published
       bin.
   * - BR-5
     - low
     - A bin's recorded start names the neighbour's length but not the run
       or loss of the result it started from, and
       ``scripts/polish_from_fit.py`` replaced a whole fit file.
     - The script now refuses to write over a fit file. The start line is
       unchanged, and the neighbour's stage 1 record in the same fit file
       gives its run and loss.
   * - BR-6
     - low
     - The start pilot measured the L 0.18 um bins only, chose the step size
       on 4.41e-5 against 4.45e-5 for one seed, and the stall rule of the
       minimum-length bins was piloted on the two nfet flavours but applies
       to pfet_01v8_hvt as well. Every longer nfet_01v8 bin starts from an
       L 0.15 um result chosen after held-out figures had been seen.
     - Stated in ``doc/design.rst`` section 3 and in the device report. The
       pfet_01v8_hvt L 0.15 um fit was made before the stall rule and was not
       extracted again.
   * - BR-7
     - low
     - ``doc/design.rst`` section 4 still named the L 0.15 um bins alone, and
       a card's model numbers followed its published bins, so in a card with
       a gap the L 0.50 um bin was ``.2``.
     - Fixed. Every bin keeps the number of its length in the flavour.

The reviewer also found sound the bin edges of the written cards (adjacent
LMAX and LMIN print alike, and over 53 lengths of nfet_01v8 and 10 of
pfet_01v8_hvt every swept length takes its own bin, an exact edge the longer
one and half a nanometre below it the shorter), a card with a gap and the
refusal of the same lengths, the atomic fit file writes under the lock, the
resumed start, the stall rule cases, the gate row test, and that no held-out
figure of nfet_01v8_lvt existed before the stall pilot ran.

11 Card windows and the refusal of the assembled netlist
--------------------------------------------------------

The review of the card windows (Design review of the postcorner
architecture, section 3) found that a width window would turn the
exchanged-device fault into a crash. The table gives that finding, one
found while the windows were built and one found after publication, each
with the test or statement that now stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - DR-20
     - high
     - With the nfet and pfet of inv_2 exchanged, the pfet card is called at
       W 0.65 um and the nfet card at W 1.00 um, outside their 1 % windows,
       so ngspice stops with "could not find a valid modelname" and the step
       exits non-zero, which signoff counts as no catch. A refusal that reads
       only the kit netlist cannot see the exchange.
     - Fixed. The refusal reads the cell's netlist as the decks include it
       and checks each instance against the windows of the card it calls,
       taken from the function that writes them (``cards.window``). Tests
       ``test_exchanged_devices_of_inv_2_lie_outside_both_width_windows`` and
       ``test_characterise_refuses_a_cell_from_its_assembled_netlist`` (no
       ngspice is started), and the sign-off fault ``devices_exchanged``,
       which must fail its named item ``liberty``.
   * - CW-1
     - medium
     - With LMIN written as 0.99 L, ngspice found no model for a device drawn
       exactly on it (``l=148500u`` against ``lmin=1.485e-07``), because it
       compares sizes after scaling and rounding, while the refusal served
       that device (simulated).
     - Fixed. Each written edge lies a part in 1e7 outside its 1 % window,
       and the refusal compares with the window itself. Tests
       ``test_published_cards_run_at_every_swept_length_and_window_edge`` and
       ``test_published_cards_refuse_every_geometry_outside_their_windows``
       (a tenth of a nanometre outside each edge, L 0.30 um and W 0.42 um).
   * - CW-2
     - medium
     - Ungated sizes inside the windows run: nfet_01v8 L 0.2475 um misses by
       20.8 % above threshold, pfet_01v8_hvt L 0.15 um W 0.99 um by 5.46 %,
       each bin being fitted at one size (second simulation).
     - Not fixed. Stated in the README, the design's section 4 and the card
       header.

The built change then went to a reviewer with no part in it, given the
specification, the issue and the changed design. The reviewer simulated
every case below in ngspice 45 with the project's ``.spiceinit`` and the
published cards, and ran the refusal on the same text. The table gives each
finding with its disposition.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - CR-1
     - medium
     - The refusal matched device names in lower case only. An nfet called
       ``SKY130_FD_PR__NFET_01V8`` at W 1.0 um passed it, and ngspice, which
       ignores case, stopped.
     - Fixed. Names are compared in lower case. Tests
       ``test_device_names_are_read_in_any_case`` and
       ``test_netlists_that_the_refusal_refuses_find_no_model_in_ngspice``.
   * - CR-2
     - medium
     - A ``w=`` inside a ``$`` or ``;`` comment was read as the width, while
       ngspice used the card's default width and stopped.
     - Fixed. Inline comments are cut, and the card's subcircuit defaults L
       and W to zero, outside every window. Tests
       ``test_inline_comments_are_no_parameters`` and
       ``test_netlist_forms_that_the_refusal_serves_run_in_ngspice``.
   * - CR-3
     - low
     - A size given twice was read from its first copy.
     - Fixed. A size, ``nf``, ``m`` or ``mult`` given twice is refused. Test
       ``test_sizes_and_fingers_given_twice_or_garbled_are_refused``.
   * - CR-4
     - low
     - The refusal compared with the written edges, and just inside LMAX
       ngspice found no model (L 1.0100001 um and pfet W 1.010000101 um).
     - Fixed. The refusal compares with the 1 % window, a part in 1e7 inside
       the written edges. Test
       ``test_a_size_is_inside_from_either_edge_included``.
   * - CR-5
     - low
     - The card header said that ngspice finds no model at any other
       geometry, but a device without W or L took the card's defaults, and
       ngspice bins a device of two fingers on its finger width.
     - Fixed. The defaults are zero, and the header and the README speak of
       drawn length and finger width. The refusal refuses more than one
       finger or a multiplier.
   * - CR-6
     - low
     - The refusal refused forms that ngspice reads (``650000U``, ``w = 0.65``,
       ``w={0.65}``, ``w='650000u'``, ``6.5e-7meg``, a continuation line with
       leading spaces).
     - Fixed. Suffixes are read in any case with ``meg`` and ``mil``, spaces
       around ``=`` are closed up, braces and quotes around a plain number
       are read, and an expression is refused. Tests
       ``test_suffixes_in_any_case_spaces_braces_quotes_and_continuations_are_read``
       and ``test_a_size_given_as_an_expression_is_refused``.
   * - CR-7
     - low
     - An instance of a subcircuit that nothing defined
       (``sky130_fd_sc_hd__macro_sparecell`` calls ``sky130_fd_sc_hd__conb_1``)
       passed the refusal, and ngspice stopped.
     - Fixed. Such an instance is refused. Tests
       ``test_an_instance_of_a_subcircuit_that_no_file_defines_is_refused`` and
       ``test_an_instance_of_a_subcircuit_of_the_same_netlist_is_served``.
   * - CR-8
     - low
     - The design said that ngspice takes a bin from LMIN up to below LMAX.
       With edges written at 0.99 L and 1.01 L, L 0.1782 and 0.1818 um ran
       while L 0.1485, 0.2525 and 1.01 um did not, so rounding decides each
       edge.
     - Fixed in ``doc/design.rst`` section 4.

The reviewer also found sound the exchanged-device fault as a refused cell
(no ngspice started, and ``validate`` stopping on one message), the refusal
of every cell of the kit's hd netlist against ngspice at commit aa7ebd7 (195
of 437 served, and each of the 173 cells refused only for its windows
stopping in ngspice; with CR-7 fixed, 194 are served),
the window edges and forms listed in section 6 of the design, and the inv_2
libraries rebuilt from an empty cache byte for byte equal to ``lib/``.

12 Validation over the V-T domain
---------------------------------

The review of the V-T validation domain (Design review of the postcorner
architecture) found that the first validation set left out the cold end, that
its decks would not scale to the larger set, and that a miss had no
committed way out of the library. The table gives those findings with the
test or run that now stands for each.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - DR-19
     - high
     - The first set (1.28 to 1.76 V at 0 C and 100 C) left out the cold
       end, where the unfitted junction current shows. With the first cards
       the worst ratio was 1.482 at 1.28 V and -30 C (inv_2 rise delay at
       5 ps and 0.5 fF, 7.4 % fast) but only 0.677 at 1.05 V and -30 C, where
       the weak pfet_01v8_hvt pull-up stretches the delay to 213 ps.
     - Fixed. The whole set spans 1.05 to 1.93 V and -30 C to 115 C, and
       CI's sample, chosen by measured sensitivity and written in
       ``config/corners.toml`` before a gated run, holds 1.28 V at -30 C with
       a spec row of its own (``validation_tt_n30C_1v28``). Run: the junction
       current fault (``junction_current_defaults_validation``) failed that
       row in signoff's faults check in both CI runs of commit 3aab052,
       while the row passed at 0.293 with the cards of stage 3c. Tests
       ``test_sample_holds_the_chosen_points`` and
       ``test_every_sample_condition_has_its_spec_row``.
   * - DR-21
     - high
     - Loading the kit's models costs 10 s a deck on one core, so one deck
       for each cell and condition would multiply the cost of the larger set
       by the count of cells.
     - Fixed. Every cell of one condition shares one deck for each model
       set, split by count only past 64 copies, and the budget table is
       restated from measured CI step times (postcorner design, section 8).
       Run: the CI runs of commit 3aab052 on two cores, 1224 s and 1211 s in
       all, the validation sample 68 s alone. Tests
       ``test_every_cell_of_a_condition_shares_one_deck_for_each_model_set``,
       ``test_decks_split_by_count_only_just_past_the_limit`` and
       ``test_mixed_deck_gives_the_figures_of_one_deck_a_cell``.
   * - DR-22
     - medium
     - A cell, arc or corner that misses had no way out of the library but
       a pending row, which nothing tied to what the library holds.
     - Fixed. A ``[[left_out]]`` item of ``config/cells.toml`` names it with
       its measured error and run, ``liberty`` writes no left-out item, the
       bench judges what the library holds, and a test requires a
       ``signoff/pending`` row for every item and none for any other. Tests
       ``test_an_item_without_its_row_fails_and_with_it_passes``,
       ``test_a_row_without_its_item_fails``, ``test_garbled_item_fails``,
       ``test_liberty_writes_no_left_out_arc`` and
       ``test_bench_judges_only_what_the_library_holds``.

The whole set was first played with the cards whose junction current group
was still at ngspice's defaults (run 'postcorner validate tt
2026-12-20T20:46Z at commit 8ca9c3b'), and then with the cards of stage 3c
(run 'postcorner validate tt 2026-12-20T21:12Z at commit 64780da'). The
table gives each miss found and what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - VD-1
     - high
     - inv_2 rise delay at 5 ps and 0.5 fF at 1.28 V and -30 C is 3.07 ps
       (7.41 %) faster with the cards than with the kit, a ratio of 1.482,
       so ``validation_worst_ratio`` and ``validation_tt_n30C_1v28`` fail.
     - Fixed by stage 3c (NJS, IJTHSFWD). With its cards the worst ratio at
       1.28 V and -30 C is 0.293 (inv_2 fall transition at 664 ps and 0.5 fF,
       1.02 ps fast). The junction current fault, which writes the nfet_01v8
       card without the group, must fail ``validation_tt_n30C_1v28``.
   * - VD-2
     - medium
     - inv_2 fall delay at 1.5 ns and 0.5 fF at 1.62 V and -30 C is 2.26 ps
       (12.57 %) slower with the cards, a ratio of 1.129, with and without
       the junction current fitted. The point is not in CI's sample. The
       kit's delay there is near zero, so the 2 ps floor binds, and the
       same slow-input fall delay is 0.5 ps to 3.1 ps slow over the whole
       set.
     - Left out. The measurement was checked at a 0.1 ps step and reltol
       1e-5, which moves each delay by under 0.03 ps. The pfet_01v8_hvt card
       gives two thirds of the error through its gate-drain capacitance,
       7.8 % above the kit's at the crossing, and the nfet_01v8 card a
       third, while the static currents agree within 1.3 % and the switching
       voltage within 0.2 mV. In scratch copies, 10 % less CF on the pfet
       card moved the error from +2.26 ps to +1.66 ps and 20 % less CJSWGS
       to -1.90 ps. The mend is a fit of the gate charge, not of this
       method, so inv_2's A->Y is left out at tt_n30C_1v62 by
       ``config/cells.toml``, with its row in ``signoff/pending``.

13 Repairs of the fourth review
-------------------------------

The fourth review ran the project's own steps on copies of a clean build, as
a new user would, and the review of its failure handling change (Design
review of the postcorner architecture, section 5) found DR-27 to DR-31. The
table gives each finding with the test that now stands for it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - DR-27
     - high
     - With inv_2's function written as ``(A)``, ``characterise`` stopped
       but kept the earlier table and record beside the new error file, and
       a guard on missing tables alone let ``liberty`` either drop the cell
       or write the old inverter tables under the new function.
     - Fixed. ``liberty`` stops when an active cell has an error file at a
       corner, and each record holds the function text its truth table was
       checked against, which ``liberty`` compares with
       ``config/cells.toml``. Tests
       ``test_wrong_function_stops_characterise_and_liberty_and_keeps_tables_and_libraries``
       (both steps exit 1, the tables and both libraries byte-equal),
       ``test_cell_with_an_error_file_stops_and_keeps_the_library`` and
       ``test_tables_checked_against_another_function_are_refused``.
   * - DR-28
     - high
     - Once a refused cell stops the step, the exchanged-device fault's
       build ``characterise && liberty`` fails, and signoff counts a failed
       build as no catch.
     - Fixed. The fault is a ``command`` and ``says`` entry on the refusal
       line of ``characterise --cell sky130_fd_sc_hd__inv_2 --at
       tt_025C_1v80``, which the clean copy never prints. Test
       ``test_characterise_refuses_a_cell_from_its_assembled_netlist``; run:
       signoff's faults check.
   * - DR-29
     - medium
     - A run folder named by a bare PID belongs to no host, so a step on
       another host or in another PID namespace would delete a live run's
       folder, while a reused PID would keep a dead one for good.
     - Fixed. Folders are ``build/runs/HOST-PID``, made under a hidden name
       with the owner's lock on ``owner.lock`` already held, and a step
       removes only folders of its own host whose lock it can take without
       waiting. Tests ``test_a_dead_run_folder_is_removed_and_a_live_one_kept``,
       ``test_the_folder_of_a_killed_step_is_removed_by_the_next`` and
       ``test_two_runs_at_once_keep_their_folders_and_agree``.
   * - DR-30
     - low
     - An item for one arc would have let a whole cell without tables vanish
       from the library.
     - Fixed. Only an item of the whole cell or the whole corner excuses an
       error file or missing tables. Test
       ``test_an_arc_item_excuses_no_error_file_and_no_missing_table``.
   * - DR-31
     - low
     - A failed step keeps the folders its error names, and the next step
       of any kind would remove them first.
     - Fixed. They move to ``build/failed/STEP``, replacing that step's
       earlier failure, and the message is rewritten to point there. Tests
       ``test_a_failed_step_keeps_the_folders_its_error_names`` and
       ``test_characterise_with_a_card_that_ngspice_rejects_stops_and_keeps_the_tables``,
       in which the log outlives a later pool and a ``cards`` step.

The other cases of the fourth review (validation points that a fit has seen,
worker counts, output folders in the way, the suite with SIGINT ignored and
the circle of imports) are listed with their tests in section 10 of the
postcorner design.

The change was then reviewed by one reviewer with no part in it, given the
specification and the plan, who worked cases through the steps on a scratch
copy of a clean build at commit 7cc9d96. The table gives each fault found and
what became of it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - RR-1
     - medium
     - Four processes each claiming a run folder 300 times and dropping it
       as a killed run would: 35 of 1200 claims failed, 11 with a raw
       ``BlockingIOError`` and 24 with a false "still holds its lock". A
       step removing dead folders took the lock file of a folder that
       another step was still making.
     - Fixed. Removing dead folders and making a new one happen under one
       lock on ``build/runs/.claims``, and the hidden name is gone. Test
       ``test_claims_at_once_never_take_each_other_down`` (four processes,
       100 claims each; the earlier claim failed 1 of 400 there).
   * - RR-2
     - medium
     - Two failed runs of ``characterise`` at once, one for each corner: the
       second removed ``build/failed/characterise`` as a whole, and the first
       run's message named a log that no longer existed.
     - Fixed. Each run keeps its folders under
       ``build/failed/STEP/HOST-PID`` and removes only the failures whose
       names it found when it began. A first version compared modification
       times with the clock at the start, and the file system's coarser
       times made its test fail once in a CI run of commit 0e6ac5a. Test
       ``test_a_failure_kept_by_a_run_of_the_same_step_meanwhile_stays``.
   * - RR-3
     - medium
     - A file or a link to nothing at ``build/failed`` turned a failed
       ngspice run into a raw ``[Errno 20]`` or ``[Errno 17]``, and the run
       folder was left behind.
     - Fixed. Every step that runs workers checks ``build/failed`` before
       its first deck, and a folder that cannot be kept leaves the message
       as it was with the reason added. Test
       ``test_a_failure_that_cannot_be_kept_keeps_its_own_message``.
   * - RR-4
     - low
     - A validation point at 1.80 V and 24.6 C, or at 1.799 V and 25 C, was
       named ``tt_025C_1v80``, the name of a sample corner, so an item that
       leaves that corner out would act on the point too. Two points named
       alike passed in CI's sample and were refused only with ``--whole``.
     - Fixed. A name keeps the digits of a temperature off a whole degree
       or a supply off a hundredth of a volt, and the whole set is refused
       in either mode where a point takes the name of another or of a
       corner. Tests
       ``test_a_point_off_the_whole_degree_or_hundredth_keeps_its_digits``
       and ``test_two_points_of_one_name_are_refused_in_either_set``.
   * - RR-5
     - low
     - A ``cards`` run killed with SIGKILL left ``build/cards/tt.partialPID``
       after the next clean run.
     - Fixed. Runs of ``cards`` take turns on a lock of ``build/cards`` and
       remove the partial and old sets of a killed run. Test
       ``test_cards_remove_the_partial_and_old_sets_of_a_killed_run``.
   * - RR-6
     - low
     - A folder of this host without its lock file, a hidden folder being
       made, and a folder of the earlier form ``build/runs/PID`` were never
       removed.
     - Fixed for the first, which the claims lock shows to be dead. Folders
       are no longer made under a hidden name, which only the first version
       of this change did and which never landed. A ``PID`` folder is kept,
       because nothing shows whether its run has ended, and each step names
       such folders in a note. Test
       ``test_a_dead_run_folder_is_removed_and_a_live_one_kept``.
   * - RR-7
     - low
     - With ``Y = "1"`` for inv_2, ``liberty`` stopped on the committed
       item of the A->Y arc, which that function no longer has, before it
       reached the error file. Exit status and outputs were as specified.
     - Not changed. Both refusals are true of the input, and the first one
       that ``liberty`` reads is the item. The test of the wrong function
       expects that line for ``"1"``.

The reviewer also noted three smaller points. A kept truth deck
(``CELL.truth.sp``) now goes with the error file when the cell's next tables
are written. ``-j`` above the cores is now said only by a step that runs
workers. A temperature that rounds onto a fitting temperature (27.0001 C) is
still allowed, because only an equal one is refused, and its name now shows
its digits.


14 Gate charge
--------------

The gate charge review (Design review of the postcorner architecture,
section 3) found DR-23 to DR-26 in a plan that had an oxide stage and a 1 %
capacitance bound. The table gives each finding with the test or run that
now covers it.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Test or run
   * - DR-23
     - high
     - An oxide stage on Cgg at two lengths could not find the oxide. With
       TOXE alone free the start overlap (1.35 fF) exceeded the kit's whole
       Cgg at L 0.15 um (0.98 fF), and TOXE ran to its 8 nm bound in all
       three flavours.
     - No oxide stage. TOXE stays in stage 1, whose loss now holds Cgg at
       Vds 0.05 V, and the device report gives each bin's fitted TOXE and
       whether it sits on a bound (run 'postcorner devices tt
       2026-12-21T08:01Z at commit 73b3459'). None sits on a bound.
   * - DR-24
     - high
     - The first pfet_01v8_hvt card left accumulation at +0.33 V against the
       kit's +0.67 V, so its Cgg was 14 % to 22 % low from Vgs -0.1 V to
       -0.7 V and inv_2's input capacitance 5.4 % low at 1.00 V and -40 C
       from that card alone.
     - Stage 1 fits Cgg at 26 gate voltages with the drain current (tests
       ``test_stage_1_sees_cgg_at_vds_005_and_27c_only`` and
       ``test_cgg_subset_bench_matches_the_cv_bench_point_for_point``), and
       the capacitance gate's rows judge inv_2's pin at 1.05 V and -40 C.
       In the run 'postcorner capacitance tt 2026-12-21T08:03Z at commit
       0455741' the worst error was 0.80 % (limit 2 %), but the cold-to-hot
       difference 1.30 points at 1.05 V (limit 1), which failed. After
       stage 3 fitted the gate charge (CR-1 to CR-8 below), the run
       'postcorner capacitance tt 2026-12-21T10:47Z at commit 46848c5' gave
       0.75 % and 0.98 points, which pass.
   * - DR-25
     - high
     - A 1 % bound on the capacitance error passed -1 % cold and +1 % hot,
       which moves the delay ratio by 2 %, and 2.96 points of cold-to-hot
       difference moved the fo4 crossover by about 21 mV.
     - Two rows, ``capacitance_worst`` (2 %) and ``capacitance_cold_hot``
       (1 point). Test ``test_first_cards_fail_both_rows`` reads the
       figures of the first cards (5.57 % and 2.74 points at 1.05 V), and
       cases just past each bound fail in both orders. The fo4 crossover of
       inv_2 with both model sets is in the device report.
   * - DR-26
     - medium
     - TOXE bounded at 2 to 8 nm left a trial fit of nfet_g5v0d10v5's gate
       charge on the 8 nm bound with 25 % rms error.
     - TOXE bounds by oxide class in ``config/devices.toml`` (8 to 16 nm
       for the 5 V pair). Tests ``test_toxe_bounds_follow_the_oxide_class``
       and ``test_toxe_on_a_bound_is_judged_in_its_own_class``. The 5 V
       pair is not extracted yet.

The plan of the change (Cgg in stage 1, the C-V group freed with it, the
subset bench, oxide classes and a start of every bin from its earlier fit)
went to a reviewer with no part in it, given the specification and the plan.
The reviewer simulated with ngspice 45, the kit's tt models and the first
cards, one process at a time, and read no code. The extraction had been
started on the plan and was stopped after 12 minutes, when the report came,
and a second run with the seed was stopped after 10 minutes (GR-1).
The table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - GR-1
     - high
     - The restart of pfet_01v8_hvt L 0.15 stays at the old flat band.
       Freeing the C-V group alone takes its Cgg loss from 2.3e-2 to
       5.8e-3, the pilot's plateau at every step size, while moving VTH0
       (-0.537 to -0.331), K1 (0.40 to 0.72) and K2 (-0.016 to -0.156)
       alone takes it to 2.3e-3 and a C-V fit after that to 1.7e-4
       (simulated).
     - Fixed. A seed fits VTH0, K1 and K2 alone by bounded least squares
       before CMA-ES. On that bin it ended at VTH0 -0.330, K1 0.718 and K2
       -0.156, stage 1 loss 2.8e-3 from 2.1e-2. In the first run with the
       seed no CMA-ES sample came below the seed's loss, so the polish now
       starts from the better of the two. Tests
       ``test_seed_moves_its_parameters_alone_to_the_least_loss`` and
       ``test_a_seeded_stage_polishes_from_its_start_when_no_sample_is_better``.
       The review's 3 % bound on stage 1's worst Cgg error was not made a
       stop, because the capacitance gate judges the result.
   * - GR-2
     - medium
     - With the whole C-V group free in stage 1 the fit takes three
       quarters of the Cgg loss through CKAPPAD (on its bound), MOIN and
       CGDL without moving the flat band, and the stage table of the
       architecture frees only the I-V groups in stage 1.
     - Fixed. Stage 1 holds CGDL, CKAPPAD, NOFF, VOFFCV, ACDE and MOIN at
       the earlier fit's values and frees only the overlap, fringe and
       effective-size terms, which the default overlap would otherwise push
       onto TOXE. ``doc/design.rst`` section 3 states the departure. Tests
       ``test_restarted_stage_1_holds_the_kept_cv_terms_at_the_earlier_fit``
       and ``test_a_later_stage_takes_a_held_value_only_where_no_stage_fitted_it``.
   * - GR-3
     - medium
     - The stated cause was wrong in part. In ngspice's CAPMOD 2, halving
       LPE0 moves the accumulation edge by -0.119 V and the inversion edge
       by -0.112 V, while K1 +0.4 widens their separation from 1.110 V to
       1.405 V against the kit's 1.484 V (simulated).
     - Fixed in ``doc/design.rst`` section 3, which now says that K1 sets
       the separation and K2 takes up the body effect.
   * - GR-4
     - high
     - nfet_01v8_lvt was not in the pilot, and its first cards are as far
       off as the pfet's (L 0.15 accumulation edge -0.437 V against -0.765
       V, Cgg loss 8.0e-3; L 1.00 loss 1.4e-2 and +19 % in inversion with
       TOXE 2.90 nm).
     - The seed serves every flavour. On nfet_01v8_lvt L 0.15 it took the
       stage 1 loss from 7.8e-3 to 2.5e-3. No pilot of nfet_01v8_lvt was
       run.
   * - GR-5
     - medium
     - No fitting stage sees Cgg away from 27 C. A card within 7.5 % at
       27 C gave a cold-to-hot difference of -1.61 points at 1.05 V, and
       KT1 +-0.05 moves it between -0.62 and -2.59 points (simulated).
     - Confirmed by the first fits of the change: the worst error was
       1.86 % but the cold-to-hot difference 2.43 points at 1.05 V. Stage 4
       now sees Cgg(T)/Cgg(27 C) at the 26 points, which moved the
       difference by 0.05 point only, and stage 3 sees Cgg at -40 C and
       125 C, which the second review below took up.
   * - GR-6
     - low
     - No Cgg point lay between 0.95 V and 1.45 V on either side, where the
       kit's pfet Cgg still changes by 10 % and 16 %, and the accumulation
       edge moves to -0.883 V at 125 C.
     - Fixed. Points at -1.15 V and 1.15 V, 26 in all.

The reviewer found sound: the gds group leaves Cgg unchanged at both drain
voltages, the first cards' Cgg edges follow the kit's with temperature
within 12 to 22 mV from -40 C to 125 C, every halfway point of the edges at
L 0.15 um lies between -0.95 V and 0.95 V, every first TOXE (2.90 to 4.51
nm) lies inside its bounds, and the pfet_01v8_hvt L 1.00 card already held
Cgg within 0.6 % at every point. The reviewer did not check the subset
bench, the held-out device gate of the moved cards, Cgd, the later stages,
the bins from L 0.18 to 0.50, the 5 V pair or the cost.

The changes made for GR-5 (Cgg over temperature in stages 3 and 4), and the
keeping of the first extraction's fit where the new fit missed the device
gate, went to a second reviewer with no part in them, given the
specification and the plan. The reviewer simulated the first and the new
pfet_01v8_hvt L 0.15 um cards and the kit, one process at a time, measured
the pfet's Cgg averaged from Vgs 0 to the supply (about 1.6 times the
inverter's figure), and read no code. The table gives each finding and
what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - TR-1
     - high
     - NOFF ended on its bound of 4 in stage 3 over temperature. At 5 the
       difference at 1.05 V went from -2.92 to -1.89 points and the 27 C
       RMS error from 2.61 % to 2.07 %, at 6 to -0.80 points (simulated).
     - Tried and put back. With NOFF bounded at 8, stage 3 of both L 0.15
       um bins (run 'postcorner extract tt 2026-12-21T07:18Z at commit
       55e048c') ended with NOFF at 4.53 for pfet_01v8_hvt, its stage 3
       loss at 1.2e-2 against 1.2e-3 with the bound at 4, and the
       inverter's difference at 1.13 points (1.28 V) against 1.31 (1.05
       V), both before stages 3b to 4 ran again. The bound is 4 again, and
       the published bins keep stage 3 of the run with it.
   * - TR-2
     - high
     - The other C-V terms only trade the difference against the 27 C fit
       (MOIN 5: -1.04 points at -6.35 %; CGDL 6e-11: +0.05 points at
       +10.0 %), and no random C-V set within 3 % RMS at 27 C improved it.
     - Judged by the gate, as the reviewer advised. The figures of the
       published pair are in the device report and the closing run.
   * - TR-3
     - high
     - In a fresh extraction stage 3 runs before stage 4, with KT1, KT1L and
       KT2 at ngspice's defaults. The cold and hot term then rose to 13.5
       times the 27 C term and the difference to +19.1 points.
     - Not fixed in the method. In this release stage 3 over temperature
       ran only on the two L 0.15 um bins, after their stage 4. The fix, a
       step after stage 4 that frees NOFF, VOFFCV and MOIN on the cold and
       hot Cgg, stands in ``signoff/pending`` as
       ``plan:extract:cv_temperature_step``.
   * - TR-4
     - high
     - The nfet_01v8 L 0.15 um miss is GIDL. The new card drew 9.6e-10 A at
       Vgs 0, Vds 1.8 V at every temperature and matched the kit with AGIDL
       0. The kit's current at 27 C is 1.4e-13 A, under the 1 pA floor, so
       stage 1b could raise AGIDL from 1.06e-13 to 2.3e-4 at no cost.
     - Not fixed. The bin keeps the first extraction's fit, and
       ``plan:extract:gidl_floor`` stands in ``signoff/pending`` (a card
       current above the floor where the kit's is below it should cost).
   * - TR-5
     - medium
     - The gate figures sent for review came from a pair that does not
       ship (the re-extracted nfet_01v8 L 0.15 um).
     - Fixed. Every gate figure in the reports and the closing run is of
       the published pair.
   * - TR-6
     - medium
     - The kept pfet_01v8_hvt fits bring the DR-24 fault back: the L 0.25
       um card's Cgg is up to 35 % high at Vgs +0.2 V to +0.3 V and the L
       0.50 um card's up to 9.3 %, and no cell samples those bins.
     - Stated in ``signoff/pending`` beside each kept bin.
   * - TR-7
     - medium
     - Stage 3 run again after stages 3b and 4 leaves them stale: CGDL from
       1.0e-11 to 3.2e-11 raises Cdd at Vds 0 by 5.1 %.
     - Fixed. Stages 3b, 3c and 4 ran again after stage 3 on both L 0.15
       um bins.

Stage 3's gate charge term went to a third reviewer with no part in it,
given the specification and the plan. The reviewer simulated the published
pair and the kit with ngspice 45, one process at a time, on benches of its
own (device AC from -1.95 V to 1.95 V in 0.01 V steps, device gate charge
by transient between a cell's end states, and inv_2's A pin, whose figures
matched the gate's within 0.02 point), wrote every card variant into bin
1 of a copy without an optimiser, and read no code. It did not run the
extraction or the tests. The table gives each finding and what was done.

.. list-table::
   :header-rows: 1
   :widths: 5 8 45 42

   * - Finding
     - Severity
     - Failing case
     - Disposition
   * - CR-1
     - high
     - The term ranks card sets against the gate. With the published nfet,
       pfet_01v8_hvt CGDO = CGSO 1.7e-11 lowers the pfet term from 1.46e-4
       to 1.20e-4 and fails the gate (1.25 points), while MOIN 12 with that
       CGDO raises it to 2.40e-4 and passes (0.85 points). Charge at
       Vds 0.05 V leaves out the overlap charge of the drain's swing (0.18
       of 0.895 fC on the nfet at 1.05 V, -40 C), and summed over inv_2 it
       gives 1.65 points where the gate gives 1.31. The charge between a
       cell's end states ranks those sets in the gate's order.
     - Not fixed. A term on the end-state charge, Q(Vgs V, Vds 0) -
       Q(Vgs 0, Vds V), judged as a cold-to-hot difference at each supply,
       stands in ``signoff/pending`` as ``plan:extract:end_state_charge``.
       The gate judges the published pair itself (section 7).
   * - CR-2
     - high
     - CGBO and DWC sit on their upper bounds on both cards, and every
       gate-passing set the reviewer wrote without an optimiser scored
       worse on the stage 3 loss than the published cards (MOIN 12: 1.94e-3
       against 1.34e-3). The cheapest passing set lay out of bounds (CGBO 2.5e-10).
     - No bound was moved. Stage 3 with the term (run 'postcorner extract
       tt 2026-12-21T10:00Z at commit bdde260') ended on a loss of 1.32e-3
       for pfet_01v8_hvt L 0.15 um with CGBO, DWC and NOFF on a bound, and
       the gate's difference at 0.98 points, a margin of 0.02 point.
   * - CR-3
     - high
     - Stage 4's KT1 moves the difference by about 0.37 point per 0.019
       (pfet KT1 -0.519 to -0.50 gave 0.95 points, with Id at -40 C and
       Vgs 0.45 V from +2.9 % to +18.2 %), so a refit of stage 4 after
       stage 3 can take the probe's margin away.
     - Judged after the final stage 4. Stages 3b and 4 ran again after
       stage 3 (run 'postcorner extract tt 2026-12-21T10:22Z at commit
       bdde260'), and the gate was measured on those cards: 0.98 points at
       1.05 V, worst error 0.75 %.
   * - CR-4
     - high
     - With the temperature group at ngspice's defaults, as stage 3 sees it
       in a fresh extraction, the pfet term is 6.28e-3, 43 times the
       published figure, and no C-V term moves it below 6.19e-3.
     - Not fixed. It joins TR-3 in ``plan:extract:cv_temperature_step``. In
       this release stage 3 ran after stage 4, with that record present.
   * - CR-5
     - medium
     - The term's swings (-0.05 V to 0.95, 1.15, 1.45, 1.95 V) are offset
       from the gate's (0 V to 1.05, 1.28, 1.55, 1.80 V). At -40 C the row
       to 0.95 V gives -2.60 % where a fine sweep to 1.05 V gives -2.10 %
       and the end states -1.56 %.
     - Not fixed. Cold and hot Cgg points at the gate's supplies belong to
       the end-state term of CR-1.
   * - CR-6
     - low
     - The coarse trapezoid misjudges the kit's charge by up to -0.49 %
       (pfet, -40 C, end 1.45 V), which cancels between kit and card to
       within 0.03 point on the published pair and to 0.25 point where the
       inversion edge moves by VOFFCV -0.25 V.
     - Accepted, and noted in ``config/extract.toml``.
   * - CR-7
     - medium
     - The charge rows are sums of the cold and hot Cgg points, so an error
       common to them counts twice, yet the test was named for weighing
       them alike.
     - Fixed. The configuration states the doubling, and the test is
       ``test_stage_3_counts_the_cold_and_hot_cgg_in_two_terms``.
   * - CR-8
     - low
     - The plan sent for review said the output is loaded by 2 fF, the
       gate loads it with 0.5 fF.
     - The specification gives no load. The gate uses 0.5 fF, as section 7
       of the design and the gate's report say. The reviewer's figures at
       2 fF lay within 0.01 point of those at 0.5 fF.
