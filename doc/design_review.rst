Design review findings
======================

The findings below come from the design review of the plan, and each of them changed the plan. This
table is our own record of them. The last column names the test or run that covers each finding today, or the
row of signoff/pending that stands for the part not built yet.

Review of the plan
------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-01
     - nand2_2 B to Y falling. A two-high NMOS stack carries 0.62 of the current of one device of twice the
       length, so a single equivalent device would need Kdrive near 0.65 on every stacked arc.
     - high
     - Stacks are device kinds of their own, fitted per corner, with a two-high stack in the held-out playback.
     - the playback of the 0.84 um two-high stacks, a width that no fit sees, in ``extractcalc extract`` at
       every corner; the hand check ``DeviceStack.TwoHighNmosAgainstTheSingleDeviceByHand``, a listed
       miss on signoff/pending; nand2_2 B to Y in the unseen gate (``extractcalc verify``) at every corner
   * - DR-02
     - R read in kΩ as Ω went unseen because the calculator and the reference decks shared one parsed value.
     - high
     - The unseen π set is written twice, as KOHM SPEF and as literal ohm element lines.
     - ``ParasiticsSpef.PiOfKohmFileByHand``, ``UnseenSet.KohmSpefAgainstItsLiteralTwin``, and the fault
       ``r_kohm_as_ohm``, which signoff plants and the unseen gate catches
   * - DR-03
     - The load charge on a falling output was taken as the change of C1 and C2, giving +64.6 fC where ngspice
       shows 1.45 fC returned to VDD, and internal power took the load out twice.
     - high
     - Load charge is what enters C1 and C2 from VDD, the model adds the input's coupling charge, and
       internal power takes the load out once.
     - not built yet: ``step:short-circuit-charge``, ``step:internal-power``
   * - DR-04
     - An arc left out of the Liberty was still written to the SDF and OpenSTA found no paths.
     - medium
     - annotate reads the written Liberty, and a missing instance arc is an error naming the unmet row.
     - not built yet: ``step:sdf-annotate``
   * - DR-05
     - inv_1 falling at 10 ps into 0.5 fF: 1.9 ps from the gate and 0.5 ps from interpolation pass every own
       gate but not signoff's 2 ps.
     - medium
     - The interpolation share is 0.25% or 0.1 ps, checked at every midpoint, and the unseen set holds the range
       corners.
     - ``Grid.QuarterPercentDecidesAnInsertion``, ``Grid.CurvedFunctionReachesTheBound``,
       ``Grid.StepCannotReachTheBound``, the refinement run of every table in ``extractcalc liberty``;
       range corners: ``UnseenSet.OffTheTrainingPointsWithCornersAndAShieldedPi``
   * - DR-06
     - A π deck with R = 0 failed its operating point or ran for minutes, and voided its whole deck.
     - high
     - A resistor below 1 mΩ merges its nodes in our networks and in every deck, and a CPU-time guard ends a
       hung ngspice as a failed deck.
     - ``SpiceRunner.ZeroResistancePi``, ``SpiceRunner.GuardEndsLongDeck``, ``SpiceNetwork.KeepsResistorsAtTheLimit``,
       ``ArcDeck.LumpedAndPiPointsGoToSeparateDecks``
   * - DR-07
     - inv_1 falling at 10 ps into 0.5 fF, 5 kΩ, 300 fF. The far node's delay falls in the last region, which has
       no end, and a straight resistor current there is 21% high at 1 ns.
     - high
     - The resistor branch is solved exactly in every piece, and the settled linear region uses the device's
       conductance, renewed on every piece.
     - ``StageAgainstReference.LargeFarCapacitance``, ``StageLimits.SlowFarBranchIsolatesC2``;
       unseen π points: ``step:pi-unseen-gate``
   * - DR-08
     - With the device sets exchanged, inv_1 needs Kdrive 1.85 falling and 0.54 rising. A dropped arc or a crash
       would not count as a catch.
     - medium
     - A fit that ends on a bound is reported and written clamped, the build exits 0, and
       ``calibrate --check`` fails with "calibration bound".
     - ``Calibrate.DriveBeyondBoundEndsOnIt``, ``Calibrate.BoundDetectionJustInsideAndPast``, the
       ``swapped_device_sets_bound`` fault in signoff/extractcalc.toml (``calibrate --check``), and the
       ``swapped_device_sets`` fault, which the unseen gate on inv_1's arcs catches with the clamped factors
   * - DR-09
     - Leaving out one arc of a21oi_1 keeps failing through the unconditional arc, so the row flips on and off.
     - medium
     - The unit left out is a whole cell at a corner, and left-out cells are judged by a second, non-gating
       configuration whose figures are printed beside the row.
     - ``extractcalc liberty`` writes a left-out cell to build/liberty/unmet/, ``make test`` runs
       ``signoff run signoff/unmet.toml`` without gating and prints its counts and worst table entry beside each
       row (scripts/unmet_figures.py, tests/scripts/test_unmet_figures.py)
   * - DR-10
     - A bound of 5% of Ion allowed most of the current where the output switches, and the check left out the
       band near threshold where 1.26 fC of short-circuit charge flows.
     - high
     - 3% local or 0.2% of Ion from Vth - 0.1 V up, with the near-threshold band held out and a moderate-inversion
       term in the law.
     - the held-out playback of ``extractcalc extract`` and its histograms in build/reports/extract_<corner>.txt;
       slow-input light-load unseen points: ``step:pi-unseen-gate``
   * - DR-11
     - buf_8 with its inner node replaced by an equivalent ramp gives the output slew 15% low.
     - high
     - The inner waveform is kept piecewise linear with six or more segments.
     - ``StageAgainstReference.ChainedWaveformInput`` for the solver; the cells: ``step:stage-chains``
   * - DR-12
     - 5% per cell and 5% for π against RC make 10.25% per stage, and D2M reads a uniform line 24% low under a
       slow driving ramp.
     - medium
     - π against full RC at 2% or 1 ps, sink waveforms from a two-pole model driven by the piecewise-linear
       driving point, and a written path budget.
     - not built yet: ``step:pi-playback-gate``, ``step:sink-two-pole``, ``step:timed-paths``
   * - DR-13
     - The CI estimate missed transitions, mux2_1's cost and the fault rebuilds, and came to 52 to 57 minutes.
     - high
     - CI runs a fixed sample, ccache keeps fault rebuilds short, and measured step times replace estimates.
     - the CI time table in README.md
   * - DR-14
     - OpenSTA's default report prints 10 ps steps, too coarse for a 0.01 ps comparison.
     - low
     - SDF in ps with three decimals, OpenSTA with ``-digits 6``, numbers compared rather than text.
     - not built yet: ``step:opensta-sdf-compare``

Findings since the review
-------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-15
     - The DR-05 share could not be met by inv_1 at tt_1p20V_27C with sampled tables. Delay and transition bend
       the same way along both axes, so bilinear error at a cell centre is the sum of the two edge errors. With
       24 log-spaced points an axis the worst centre error was about 2 times 0.25% or 0.1 ps, and the best
       spacing found still left 1.44 to 1.59 times on the four tables.
     - medium
     - Table values are fitted so that interpolation follows the calculator at the grid points, edge midpoints
       and centres together, which about halves the worst miss. Each table has its own indices, spaced by the
       curvature of a pilot grid once bisection runs out of points. The four tables of inv_1 now meet the share
       at 21 to 23 points an axis.
     - ``Grid.FittedTableBeatsSamplesOnACurvedSurface``, ``Grid.FittedValuesHalveALoneBump``,
       ``Grid.QuarterPercentDecidesAMiss``, ``Grid.BestGridAtTheLimitReportsItsMiss``, and
       build/reports/liberty_tt_1p20V_27C.txt
   * - DR-16
     - The Miller term used the measured drain-to-gate capacitance also as the node's own capacitance. That
       charge includes the drain's share of the channel in saturation, and calibration drove Kout onto its 0.5
       floor on both edges of inv_1.
     - high
     - The coupling keeps the drain-to-gate transcapacitance, and the node carries only the overlap. Kout now
       lands at 1.05 and 1.08.
     - ``Reduce.InverterFunctionArcsAndPair``, ``extractcalc calibrate --check``
   * - DR-17
     - The fit of a behavioural device with a known law missed its own 1% recovery check because ngspice
       solved the I-V decks to its default relative tolerance of 1e-3.
     - medium
     - The I-V and playback decks set reltol to 1e-6.
     - ``DeviceExtraction.RecoversLawOfBehaviouralDevice``

Review of the budget change
---------------------------

After the first landing the plan's budgets were rewritten from measured costs: a speed target for
the closed form and the law fit, a CI sample, and committed device models for the six corners that
the kit ships no tables for. A second reading of that change against the budgets and limits gave
these findings.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-18
     - Once the models of six corners are committed, a new kit or a rewritten fit leaves stale laws in use.
       CI extracts only the three kit corners, one recalibrated transition takes up the shift within its
       Kdrive bound, and a new law miss at another corner never reaches signoff/pending.
     - high
     - A committed model file names the kit stamp and a hash of the fitting code, and CI fails when either
       differs. CI plays every committed law back in ngspice at a fixed subset of the bias points that the
       fit left out, and those figures refresh the unmet rows. The calibration file records the hash of the
       model files it was fitted on, and recalibrated factors must agree with the committed ones within 2%.
     - ``CommittedModels.StaleHeaderOrMissingKindFails``, ``DeviceModelFile.MissedKindsInTheHeader``, the
       playback step of every other corner in CI, and ``make release``
   * - DR-19
     - With both speed targets met, Liberty on one thread still takes about 17 minutes for nine corners, the
       projection left out signoff, the π and SDF steps and the ngspice transients, and a rule tied to 8
       cores could fire with nothing left to shrink.
     - high
     - The budget is measured on 2 cores (``taskset -c 0,1``) in core-seconds per unit, every step has a row,
       the table refinement runs on the runner's workers, and the sample shrinks once a 2-core run passes
       45 minutes.
     - ``SpicePool.*``, the library diff of ``extractcalc liberty`` at 1, 2 and 8 workers, and the CI time
       table in README.md from runs on 2 and 8 cores
   * - DR-20
     - nor3_1 at a corner outside the kit's: its A, B and C rising transitions switch three different PMOS
       stack kinds, so one transition per cell leaves two kinds with no playback, unseen gate or charge gate
       there.
     - medium
     - The sample at the six other corners takes one transition for every kind that the arcs use, 9 a
       corner.
     - ``CalibrationSample.OneTransitionForEveryOpeningKind`` and
       ``CalibrationSample.OpensEveryKindOfTheBuiltCells``; the unseen gate's sample takes the same
       transitions (``extractcalc verify --sample``)
   * - DR-21
     - The plan extracted 12 kinds, but no cell of the six has a three-high NMOS stack. Those kinds cost a
       quarter of the fit time, and a miss on one would hold back a release while no arc uses it.
     - medium
     - The kinds extracted follow from the series paths that the reduction finds, 9 a corner for the six
       cells.
     - ``SwitchedKinds.SixCellsUseNineKinds``, ``CommittedModels.KindsOfTheCellCopies`` and the four-high
       stack case of ``tests/unit/test_cell_kinds.cpp``
   * - DR-22
     - inv_1 already needs 21 to 23 of the 24 points an axis. Bilinear error falls with the square of the
       spacing, so a cell that bends 10 to 30% more (buf_8 into large loads, mux2_1's chained waveform, the
       slow corners) cannot meet the interpolation share and leaves the library for a reason that is not a
       timing miss.
     - medium
     - The cap is set again, with margin, from the counts of all built cells at the extreme corners before
       the chained cells land.
     - the cap stays 40 from the counts of inv_1, nand2_2, nor3_1 and a21oi_1 at ff_1p32V_m40C and
       ss_1p08V_125C (largest 32 and 30 points an axis in the Liberty reports of 2026-12-21), and of inv_1
       and nand2_2 at the nine corners before that (28 to 34); the chained cells are not built yet

Review of the plan changes after the four-cell library
------------------------------------------------------

A reading of the work items that followed the four-cell library, with small ngspice runs, gave
these findings among others. The rows below are those of the review repairs; the others belong to
the chains and the charge, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - DR-25
     - Subset runs that write beside the corner's files break the planted faults. If the fault's build
       calibrates inv_1 and nand2_2 with ``--cells`` and its command reads the corner's own factor file,
       ``calibrate --check`` finds no bound and ``verify`` judges factors that the patched code never fitted.
     - high
     - A subset or probe run (``--cells``, ``--transitions``, ``--set``) writes beside the corner's outputs
       under a ``.subset`` name and never over them. The faults' build writes
       build/calibration/tt_1p20V_27C.faults.cal, and every fault's command names that file with
       ``--calibration``. The project's own build writes that file with the unpatched code too, because
       signoff runs each command on the clean project before it plants the fault.
     - ``SubsetRuns.LeaveTheCornersOwnOutputs``, ``SubsetPath.BesideTheCornersOwn``, and signoff's faults
       check on the five [[fault]] entries of signoff/extractcalc.toml
   * - DR-27
     - buf_8's loads reach 2.4 pF, so a band of moderate slews into loads below 2 fF lies below its tables or
       holds no point at all, while DR-11's own failing point (650 ps into 4 fF) lies outside such a band.
     - medium
     - The band's upper load is 2 fF times the cell's drive multiple, from the cell's smallest load index up,
       and every transition gets three unseen points and four training points there.
     - ``UnseenSet.OffTheTrainingPointsWithCornersAShieldedPiAndTheBand``, ``UnseenSet.BandEdges``,
       ``UnseenSet.CommittedFilesAreTheGeneratorsOwn``, ``Calibrate.TrainingPointsStayInsideTheRangeAndRepeat``

Second review of the plan
-------------------------

These cases came from a reading of the plan without simulation. Each was checked with the shortest run or
calculation that shows it.

.. list-table::
   :header-rows: 1
   :widths: 6 40 54

   * - Case
     - Finding
     - State
   * - SR-1
     - Holds. For a driver, 100 Ω, sink A with 5 fF, then 1 kΩ and sink B with 200 fF, matching A's two transfer
       moments gives b1 = 20.5 ps and b2 = -4000 ps², so one pole is at +0.0186 per ps. Sinks are not built.
     - The rule stands in ``step:sink-two-pole``: two stable poles from the admittance moments, residues per sink,
       and a sink gate against the full RC at 2%.
   * - SR-2
     - Holds for the plan. A sampled corner that omits a row's failing transition would call the row stale.
     - The rule stands in ``step:unmet-config``: a row records its failing transitions and points, and only
       those, rerun and passing, clear it.
   * - SR-3
     - Holds. inv_1 falling at 2.6 ns into 0.5 fF in ngspice: 7.39 fC leave VDD until the output is within 1% of
       VSS at 2.72 ns, and 7.69 fC until the ramp ends at 4.35 ns, so a window that closes on the output misses
       0.30 fC (4%).
     - The rule stands in ``step:short-circuit-charge``: the window closes after the input ramp has ended and
       every node has settled, and the model and internal power use the same window.
   * - SR-4
     - Held. With the threshold shifted by Vds and by length alone the worst held-out errors were 4.87% (NMOS)
       and 4.73% (PMOS) against 3%.
     - Fixed. The law also carries a quadratic drain term, narrow-width terms and a length-dependent width loss.
       At tt_1p20V_27C the worst held-out errors are 0.99 (NMOS) and 0.79 (PMOS) of the bound, in
       build/reports/extract_tt_1p20V_27C.txt.

Review of the law's local accuracy
----------------------------------

The method changes for the law where the arcs need it (the local targets of the fit, its stack
starts, the unequal law fitted to the cell's own devices and the comparison of a fresh law by its
current) had one independent review by reading before they landed. Its findings and what became of
each are below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Finding
     - Severity
     - Fix
     - Covered by
   * - LR-1
     - The committed models and calibration were written by the code before the change, so every reader
       would stop on their fitting-code hash, and the figures of the documents mixed two versions.
     - high
     - ``make models`` and ``make calibrate`` at all nine corners with the code that lands, and every
       figure of doc/method.rst taken from that run.
     - ``CommittedModels.StaleHeaderOrMissingKindFails`` and the playback step of every corner in CI
   * - LR-2
     - No figure showed what the chosen targets cost each kind's bound, and the report did not print it.
     - high
     - Every fit line of the extraction report gives the worst point over the bound before and after
       the local targets and the worst over the targets, and doc/method.rst gives the table of both
       regions at every corner.
     - the extraction report of every corner; doc/method.rst, "Where the arcs need the law"
   * - LR-3
     - The method said that a kind above 0.8 of the bound keeps the law fitted to the bound alone, while
       the code takes any law within that kind's own worst point.
     - medium
     - The text states the rule as coded and that it guards the fitted points only.
     - doc/method.rst, "Where the arcs need the law"
   * - LR-4
     - The last part of the fit could give up bound margin for any gain over the targets, however small.
     - medium
     - A law of the last part must lower the worst error over the targets by 2%.
     - ``DeviceFitRegions.TargetsTightenTheDeepLinearRegion``, which also checks that the fitted worst
       stays within the larger of 0.8 and the worst before the targets
   * - LR-5
     - At one geometry, the unequal law's width and length terms traded freely with the others (dW of
       -3.9 um, dL on its bound).
     - medium
     - A fit whose points share one geometry holds dW, dL and every length and width term at zero, and
       the unequal law's report lists the parameters on a bound.
     - the unequal law's lines of every model file (dw and dl of 0), and its report
   * - LR-6
     - The unequal law's figures in "Stack kinds" came from a run before the targets, over another
       drain window.
     - medium
     - The figures are those of the run that writes the committed models, and the window is named.
     - doc/method.rst, "Stack kinds"
   * - LR-7
     - A fresh law whose current is not a number at some grid point, or a capacitance that is not a
       number, passed the comparison with its committed copy.
     - medium
     - Such a ratio counts as infinite and a capacitance that is not a number differs.
     - ``DeviceModelFile.FreshKindsAgainstTheCommittedFile``
   * - LR-8
     - The fit of a kind took about four times its earlier CPU, and the README's figures were stale.
     - medium
     - The README gives the new fit time and the CI times of a run on 2 cores with the change.
     - README.md, "CI time"
   * - LR-9
     - A point with a current that is not a number, or an on current of zero, divided by zero in the fit.
     - low
     - The fit refuses such points.
     - ``DeviceFitRegions.GarbledPointsFail``
   * - LR-10
     - A path of unequal levels of different length would extract and then fail at every use.
     - low
     - Such a path is refused when the unequal laws are listed, because the model holds one length.
     - the message of ``unequalCases``; no covered cell has such a path, and no test builds one
   * - LR-11
     - An unequal law that misses at extraction reaches the report and the model's header but no
       outcome line.
     - low
     - Not changed. ``extractcalc unequal`` fails on it in every CI run, which leaves the cell out.
     - ``UnequalKind.RecordsTheLawsAndTheirMisses``
   * - LR-12
     - The report wrote the region limits as literals beside the constants that the fit uses. While
       the table of both regions was made, the near-threshold figure also turned out to be taken only
       above the law's own Vth - 0.1 V, so at some corners a stack had no point in the region.
     - low
     - The report spells the limits from the constants, and the regions take every point that the
       playback reads, below the law's threshold too.
     - the extraction and unequal reports of every corner

Faults found after the reviews
------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - FA-1
     - nor3_1 A rise 5.3 to 5.9% short in slew, 0.85 to 2 ns into the lightest load, at tt_1p20V_m40C
       and tt_1p20V_27C.
     - high
     - Kept nodes start at ngspice's operating point.
     - filed points p19 to p24, ``RestLevels.*``
   * - FA-2
     - Reported, not run again here: a path fanning out into nor3_1 A and a21oi_1 A2 times more
       than 10% fast, because pin capacitance omits the charge of the stacks' inner nodes.
     - high
     - Not changed. Documented in "Liberty tables".
     - ``step:timed-paths``
