# extractcalc

extractcalc computes gate delay and slew of IHP SG13G2 standard cells that drive long resistive nets. Short-circuit charge, the third figure of the method, is not given by any command yet, and the rows `step:short-circuit-charge` and `step:internal-power` of signoff/pending hold it. Each cell arc is reduced to one switching pair of transistors driving a CRC π load, and the driving-point waveform follows from closed-form expressions in the manner of Hirata, Onodera and Tamaru, "Analytical Formulas of Output Waveform and Short-Circuit Power Dissipation for Static CMOS Gates Driving a CRC π Load" (IEICE Trans. Fundamentals E81-A(3), 1998). Device parameters are fitted to our own ngspice sweeps of the kit's PSP models, and a few bounded factors per arc are calibrated against ngspice transients of the cell.

The program writes a device model file, Liberty libraries and short reports, and the machine's `signoff` command judges the Liberty against fresh ngspice runs and the kit's own tables. doc/method.rst gives the derivation and doc/design_review.rst the review findings with the test or run that covers each.

## Commands

| Command | What it does |
|---|---|
| `make` | installs missing Debian packages, builds, and writes the device model, calibration factors and Liberty of the default corner tt_1p20V_27C under build/ |
| `make test` | the same at all nine corners with the unseen gate, the unit tests, our own gates, the unmet list and `signoff run signoff/extractcalc.toml`, then the unmet run (below) |
| `make models` | extracts every kind at all nine corners and commits the model files under models/ |
| `make calibrate` | calibrates every transition at the eight corners other than tt_1p20V_27C on the committed models and commits the factors under calibration/ |
| `make release` | extracts every kind at all nine corners again and fails on a law that differs from its committed copy, calibrates every transition at every corner, and runs signoff's release bars |
| `make bench` | times the closed form and an ngspice transient (CPU time, model load left out) of every built transition at seven fixed points, prints their ratio per point and per cell, and times the nmos law fit on the cached sweeps. It takes 8 to 10 minutes and is not part of CI |

`make JOBS=<n>` sets both the compile jobs (and the unit-test jobs of `make test`) and the ngspice workers of every command above. The default is the number of cores.

`make CORNER=<name>` works on another corner, and `make reports` copies the short reports of the last run into reports/. The committed model of every corner is played back. At tt_1p20V_27C the single NMOS and PMOS are also extracted afresh and must equal their committed laws, and every transition is calibrated and gated at its unseen points. At the eight others, the two other corners that the kit ships tables for (ff_1p32V_m40C, ss_1p08V_125C) among them, one transition for every kind is recalibrated against the committed factors and gated, with every transition that a row of signoff/pending names, as doc/method.rst ("Committed models") describes. The program itself is build/bin/extractcalc:

| Subcommand | Purpose | Results |
|---|---|---|
| `netlists [--cells X,...]` | copies each cell's subcircuit from the kit | build/netlists/X.spice |
| `extract --corner C [--kinds K,...]` | I-V and C-V sweeps, law fit and held-out playback of every kind the cells switch through, and the law of every path of unequal levels, fitted to the cell's own devices of the path; `--kinds` extracts those kinds only, with no unequal law, and fails when a law differs from its copy in models/C.model | build/models/C.model, build/reports/extract_C.txt (C.subset.model and extract_C.subset.txt with `--kinds`) |
| `playback --corner C [--models F] [--stride N]` | checks a committed model (kit stamp, fitting code, kinds, unequal laws), plays its laws back on every N-th gate row (default 4), and on every row for a kind that its header names as missed, plays each unequal law back on every point its fit left out, and copies the model into the build | build/models/C.model, build/reports/extract_C.txt |
| `unequal --corner C` | plays the committed law of every two-high path of unequal levels (a21oi_1's pull-up with A1 and A2 low) back against ngspice on the cell's own devices, on the whole bias grid from Vth - 0.1 V up; a cell whose law misses the device bound is left out of the corner's library | build/reports/unequal_C.txt |
| `calibrate --corner C [--cells X,...] [--check] [--sample]` | per-arc factors against ngspice on training points; `--check` fails with "calibration bound" when a fit ended on a bound, unless a row of signoff/pending leaves the cell out at that corner and names the transition; `--sample` recalibrates one transition a kind and compares it with calibration/C.cal, the factors within 2% and the rest levels of its kept nodes within 1 mV | build/calibration/C.cal, build/reports/calibrate_C.txt |
| `unseen` | draws the unseen points of the built cells (fixed seeds) and writes them, each load once as KOHM SPEF and once as literal ohm elements | tests/cases/unseen/ |
| `verify --corner C [--cells X,...] [--sample] [--transitions T,...] [--set DIR] [--strict]` | the unseen gate: the calculator with every load read from its SPEF against ngspice on the kit's own netlist with the literal elements, 5% or 2 ps on delay and slew at the driving point and the far node; `--sample` takes one transition a kind, every transition with points in the set's filed.txt and every transition that a row of signoff/pending names; `--strict` fails on a miss | build/reports/verify_C.txt |
| `liberty --corner C [--cells X,...]` | the corner's library, with every cell whose tables miss the interpolation share, that misses the unseen gate, that switches through a kind that missed its bound or whose calibration ended on a bound left out and written to the unmet library (named extractcalc_unmet_C) instead | build/liberty/extractcalc_C.lib, build/liberty/unmet/extractcalc_C.lib, build/reports/liberty_C.txt |
| `delay --cell X --arc A:Y --edge E --slew S --c1 C [--r R --c2 C] [--side P=0,...] [--corner C] [--bare]` | delay and slew of one arc at the driving point and the far node, printed in ps | standard output |
| `pending [--corners C,...]` | compares signoff/pending with what extract and liberty measured, and fails on a missing or stale row | standard output |

`extractcalc --help` lists the commands, and `extractcalc <command> --help` gives the options of one, their units and where its results land.

For `delay`, `--edge` is the output edge (rise or fall), `--slew` the input slew as the Liberty
header states it (the 20 to 80% time, slew derate 1), `--c1` and `--c2` are in farads and `--r` in
ohms, each with a SPICE scale suffix where wanted (`--slew 100p --c1 5f --r 1k --c2 50f`), and
`--side` holds the other inputs of an arc that has side states. `--corner` defaults to
tt_1p20V_27C, and `--bare` gives the closed form without the calibrated factors, from the rest levels
that the calibration file holds (doc/method.rst, "Rest levels"). A point beyond the
slew or load range of the cell's tables is computed with a warning on stderr, and a cell that a row
of signoff/pending leaves out at the corner is refused unless `--allow-unmet` asks for the number
anyway. Every reader of a model file refuses one whose kit stamp or fitting-code hash differs from
the build's, and every reader of a calibration file refuses one fitted on another model file.

A subset or probe run (`--cells`, `--transitions`, `--set`) writes beside the corner's own outputs
under a `.subset` name (build/calibration/C.subset.cal, build/reports/verify_C.subset.txt,
build/liberty/extractcalc_C.subset.lib) and never over them. `--calibration F` names another factor
file, where `calibrate` writes and where `verify`, `liberty`, `delay` and `calibrate --check` read.
The planted faults' build writes build/calibration/tt_1p20V_27C.faults.cal, and each fault's
command reads it. `make test` writes the same file with the unpatched code first, because signoff
runs every fault's command on the clean project before it plants the fault.

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| the IHP SG13G2 kit in $PDK_ROOT | models, cell netlists, LEF and the Liberty headers whose thresholds we copy |
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands on signoff/pending |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |

Debian packages (cmake, g++, make, libeigen3-dev, libgtest-dev, libssl-dev, ccache, python3) are installed by `make` and by .ci/run when missing, and `make bench` adds libbenchmark-dev (Google Benchmark).

## What is not met

signoff/pending is the one list of what is not built or not met, and `make test` prints it. No release is cut while it holds a row.

A cell that misses at a corner is left out of that corner's library whole, and written to
build/liberty/unmet/ instead. `make test` then runs `signoff run signoff/unmet.toml` on those
libraries and prints each row of signoff/pending that leaves a cell out at a corner with what that
run measured of it: its checks' counts and its worst table entry against ngspice
(scripts/unmet_figures.py). The unmet run does not gate CI. Its verdict is FAIL whenever any corner
wrote no unmet library, because signoff then finds no file there.

Our own gates decide which cells are written, but signoff's arcs check simulates points of its own.
Where it finds a table entry out of its bound in a cell that our gates passed, the cell's row at that
corner gives signoff's figure in a reason that starts with "signoff arcs:", and `extractcalc
liberty` then leaves the cell out there. The unmet run judges it again in every CI run, and the row
goes when that run shows it passing.

## CI time

.ci/run installs the packages and calls `make test`, which prints for every step the time it ends
and the wall and CPU seconds of its main command (CPU includes the ngspice runs it waits for, and is
user plus system time). The figures below come from runs of .ci/run on clean clones of main with an
empty HOME and empty ngspice and ccache caches, on 2026-12-21, with inv_1, nand2_2, nor3_1 and
a21oi_1 built (22 transitions a corner, 19 unseen and 28 training points a transition):

| Run | Commit | Cores | Tt extraction | Result | Wall |
|---|---|---|---|---|---|
| E | "make test writes the faults' factor file ..." | 2 (`taskset -c 0,1`) | every kind afresh | green, SIGNOFF OPEN | 47 min 23 s |
| F | the same | 6 (`taskset -c 2-7`) | every kind afresh | green, SIGNOFF OPEN | 21 min 49 s |
| G | "The budget's first cut ..." | 2 | nmos and pmos afresh, the rest played back | green, SIGNOFF OPEN | 46 min 4 s |
| I | the same | 6 | the same | green, SIGNOFF OPEN | 21 min 10 s |
| H | "verify evaluates the calculator at its points on the workers" | 2 | the same | green, SIGNOFF OPEN | 46 min 43 s |

E and G shared the machine with F and I for their first 21 minutes, and E also with other work on
the remaining cores. H ran alone, but its ngspice runs took 5% more CPU than the same decks in G
(3,396 against 3,242 s in all), which took back what H's parallel calibration fits saved. The
machine's speed moves the 2-core totals by more than a minute from run to run.

| Step | Unit | E, 2 cores, wall | H, 2 cores, wall | I, 6 cores, wall | CPU per step (H) |
|---|---|---|---|---|---|
| Debian packages (already installed) | | 4 s | 4 s | 4 s | |
| build (CMake, ccache empty) | | 4 min 24 s | 4 min 49 s | 1 min 46 s | 557 s |
| extract, tt_1p20V_27C, every kind | kind (9) | 4 min 45 s | | | 560 s (E) |
| playback of the committed laws, tt_1p20V_27C | | | 43 s | 14 s | 84 s |
| extract, tt_1p20V_27C, nmos and pmos | | | 1 min 4 s | 38 s | 122 s |
| playback of the committed laws, eight corners | corner | 25 to 55 s | 32 to 47 s | 11 to 17 s | 63 to 92 s |
| unequal (a21oi_1's pull-up law against ngspice), nine corners | corner | 5 to 9 s | 6 to 10 s | 5 to 9 s | 6 to 10 s |
| calibrate, 22 transitions at tt_1p20V_27C | | 2 min 1 s | 2 min 0 s | 1 min 0 s | 233 s |
| calibrate, the sample at eight corners | corner | 38 to 71 s | 41 to 65 s | 26 to 37 s | 70 to 118 s |
| verify (unseen gate), 22 transitions at tt_1p20V_27C | | 2 min 18 s | 2 min 34 s | 52 s | 299 s |
| verify, the sample at eight corners | corner | 67 to 112 s | 70 to 110 s | 32 to 39 s | 135 to 213 s |
| liberty, nine corners | corner | 23 to 43 s | 24 to 37 s | 12 to 19 s | 42 to 67 s |
| unit tests | | 1 min 59 s | 1 min 52 s | 42 s | 221 s |
| own gates (`calibrate --check`, `pending`) and the faults' factor file | | 7 s | 4 s | 8 s | |
| `signoff run`, nine corners, four cells, five planted faults | | 1 min 56 s | 2 min 6 s | 1 min 26 s | 191 s |
| unmet run (`signoff run signoff/unmet.toml`, not gating) and its figures | | 35 s | 35 s | 25 s | 64 s |
| total | | 47 min 23 s | 46 min 43 s | 21 min 10 s | |

The band points (doc/method.rst, "Unseen gate") made every calibration a sixth and every unseen
transition a fifth dearer than in the runs before them, and run E passed 45 minutes. The first cut
that "Budgets" names and that applies today was taken at once: CI plays the committed laws back at
tt_1p20V_27C as at the other corners, and extracts only the single NMOS and PMOS afresh there,
against their committed copies (doc/method.rst, "Committed models"). On 2 cores that step took 1 min
40 s in G against 4 min 45 s in E, while the whole run came out only 1 min 19 s shorter, because
the 3,030 ngspice decks that both runs share (all but the device sweeps and playback) took 9% more
CPU in G (2,530 against 2,321 s). The calibration fits then moved onto the workers, which saves their
8 to 16 s of one idle core at every calibrate step. The other cuts of that list (the charge
measured in the unseen gate's decks, delay and charge tables from one solve) wait for the charge,
and the sample at the eight other corners already holds only one transition for every kind that
opens in some transition and every transition that a row of signoff/pending names, which it must
keep. So no further cut remains, and the three 2-core runs measured 46 to 47.5 minutes, inside the
60-minute limit. One cost that is not a cut is still open: every unseen point is a deck of its
own, whose model load (0.2 s of its 0.64 s of CPU on average) comes to about 550 s a run. In runs
E to I the law of a21oi_1's unequal pull-up was also fitted again, on one core for 4 s, by each of
unequal, calibrate, verify and liberty at every corner. It is now fitted once by `extract` and
committed in the model file.

The sample CI runs:

- the committed laws of all nine corners played back on every fourth gate row of the bias points
  left out of the fit, and on every row for a kind that missed, with the single NMOS and PMOS of
  tt_1p20V_27C extracted afresh, whose current must lie within 1e-6 of the bound of their committed
  laws' at every grid point; `make release` extracts every kind at every corner and checks that
  the parameter lines are unchanged;
- at tt_1p20V_27C, calibration of every transition and every unseen point;
- at the eight other corners, libraries written from committed calibration factors, one transition
  recalibrated for every kind that opens in some transition, and the unseen points of one
  transition for every such kind of each cell and of every transition that a row of
  signoff/pending names;
- the committed law of a21oi_1's unequal pull-up played back at all nine corners;
- signoff on all nine libraries with its five planted faults, and the unmet run.

Six cells at full coverage add mux2_1 and buf_8 (14 transitions a corner), which by the unit costs
above add about 9 minutes on 2 cores, so the chains must bring their own savings.

The law fit with its local targets and twelve stack starts, the unequal law fitted at extraction and
the held channels (doc/method.rst) were timed in two runs of .ci/run on clean clones of main at
commit "Calibration of the sampled corners and the pending rows from the run with the held
channels' repairs ...", side by side on another host of the same kind on 2026-12-21, with an empty
HOME and empty caches. Both were green with SIGNOFF OPEN, lock and faults passing:

| Run | Cores | Wall |
|---|---|---|
| M | 2 (`taskset -c 0,1`) | 19 min 53 s |
| L | 6 (`taskset -c 2-7`) | 8 min 54 s |

| Step | Unit | M, 2 cores, wall | L, 6 cores, wall | CPU per step (M) |
|---|---|---|---|---|
| build (CMake, ccache empty) | | 2 min 19 s | 55 s | 270 s |
| playback of the committed laws | corner | 11 to 18 s | 5 to 8 s | 21 to 34 s |
| extract, tt_1p20V_27C, nmos and pmos | | 51 s | 45 s | 96 s |
| unequal, nine corners (the playback's deck, from the run cache) | corner | under 0.1 s | under 0.1 s | |
| calibrate, 22 transitions at tt_1p20V_27C | | 47 s | 19 s | 93 s |
| calibrate, the sample at eight corners | corner | 18 to 24 s | 7 to 12 s | 33 to 42 s |
| verify, 22 transitions at tt_1p20V_27C | | 57 s | 23 s | 113 s |
| verify, the sample at eight corners | corner | 31 to 41 s | 12 to 16 s | 60 to 81 s |
| liberty, nine corners | corner | 12 to 20 s | 6 to 7 s | 24 to 39 s |
| unit tests | | 1 min 58 s | 43 s | 235 s |
| `signoff run`, nine corners, four cells, five planted faults | | 58 s | 37 s | 91 s |
| unmet run and its figures | | 6 s | 4 s | 11 s |

The ngspice decks took about 2.5 times less CPU on this host than in runs E to H (verify at
tt_1p20V_27C 113 against 299 s), so the wall times of the two hosts do not compare. The fit's own
cost shows in the steps that fit: the fresh extraction at tt_1p20V_27C, whose two fits took 43 and
47 CPU s in the extraction that wrote the committed models, and the unit tests, which took 235 CPU s
against 221 in run H although the ngspice decks among them ran faster. Run M is 25 minutes inside
the 45 at which the sample shrinks.

The measured rest levels, the shielded training point and nor3_1's six filed points
(doc/method.rst, "Rest levels" and "Unseen gate") were timed in two runs of .ci/run on clean clones
of main at commit "CI's fresh extraction at tt_1p20V_27C as a listed miss ...", side by side on an
AMD EPYC host on 2026-12-22, with an empty HOME and empty caches. Q shared the host with P for its
first 10 minutes.
Both were green with SIGNOFF OPEN, lock and faults passing, 363 unit tests and the arcs check at
986 items. On that host the fresh extraction at tt_1p20V_27C does not reproduce the committed laws,
and the run goes on under the row host:fresh-law of signoff/pending (doc/method.rst, "Committed
models").

| Run | Cores | Wall |
|---|---|---|
| Q | 2 (`taskset -c 0,1`) | 22 min 24 s |
| P | 6 (`taskset -c 2-7`) | 10 min 15 s |

| Step | Unit | Q, 2 cores, wall | P, 6 cores, wall | CPU per step (Q) |
|---|---|---|---|---|
| build (CMake, ccache empty) | | 2 min 27 s | 56 s | 284 s |
| playback of the committed laws | corner | 18 to 28 s | 7 to 14 s | 34 to 52 s |
| extract, tt_1p20V_27C, nmos and pmos | | 54 s | 45 s | 105 s |
| calibrate, 22 transitions at tt_1p20V_27C | | 53 s | 24 s | 104 s |
| calibrate, the sample at eight corners | corner | 18 to 27 s | 9 to 14 s | 34 to 49 s |
| verify, 22 transitions at tt_1p20V_27C | | 1 min 7 s | 28 s | 132 s |
| verify, the sample at eight corners | corner | 36 to 48 s | 15 to 18 s | 71 to 94 s |
| liberty, nine corners | corner | 13 to 19 s | 5 to 9 s | 25 to 37 s |
| unit tests | | 1 min 48 s | 40 s | 214 s |
| `signoff run`, nine corners, four cells, five planted faults | | 1 min 10 s | 43 s | 110 s |

### Speed of the closed form and the law fit

`make bench` at tt_1p20V_27C, CPU time, model load left out of ngspice. The first two columns are
the runs of 2026-12-20 before and after the speed work; the third is the run of 2026-12-21
(`taskset -c 2,3 make JOBS=2 bench`, commit "Rows for the cells not built yet at every corner ...")
with the law of the stack kinds, whose series, ceiling and shield terms and the lateral field term
make every evaluation of the law and every step of the fit dearer. The fourth is the run of
2026-12-21 (`taskset -c 6,7 make JOBS=2 bench`, commit "The benchmark's longer deck holds 11
copies ...") after the arc transients were made to stop halfway from their last measured level to
the rail. Until then each ngspice transient ran to a settling bound about ten times the edge, so the
earlier ratios set the closed form against a reference that did several times the work it needs.

| Figure | Before (commit "Arc deck test reads the kit subcircuit ...") | After the speed work | With the stack terms of the law | Against the stopped transient |
|---|---|---|---|---|
| closed form, inv_1, per point | 490 to 850 us | 20 to 92 us | 31 to 117 us | 39 to 165 us |
| closed form, nand2_2, per point | | | | 32 to 163 us (A), 213 to 2,659 us (B, with the inner node) |
| ngspice over closed form, smallest of the points | 216 | 2,448 | 1,769 (100 ps into 5 fF, 1 kOhm, 50 fF, rising output) | inv_1 267 (100 ps into 5 fF, 1 kOhm, 50 fF, falling output); nand2_2 53 (B falling, same point) |
| ngspice over closed form, sums over the cell's 14 points | 3,384 and 4,119 (two runs) | 51,125 | 22,235 | inv_1 3,201; nand2_2 1,266 over its 28 |
| law fit of one kind, CPU | nmos 40 to 43 s, pmos 52 to 55 s, on 20,100 points | nmos 4.2 to 4.6 s, pmos 5.8 s, on 20,100 points | nmos 18.8 s on 5,982 points; 15 to 29 s a kind in the extractions of 2026-12-21 | nmos 19.0 s |

The stopped ngspice transients of the fixed points take 17 ms to 2.5 s each, so the ratio is lowest
where ngspice is fastest, at moderate slews into moderate π loads. Against the stopped transient the
closed form misses the target of 1,000 at 28 of inv_1's and nand2_2's 42 points. The inner node of
nand2_2's B arcs makes the closed form 4 to 23 times dearer than the A arcs at the same point, because each piece
solves the node's level and the third state's rate. The closed form's speed comes from
pieces whose length follows an error estimate and that each cost one evaluation of the device pair
(doc/method.rst, "Pieces"), and the fit's from an analytic Jacobian of the law. The fit of the
current law, with its 31 parameters, misses the target of a fifth of the first column's CPU time
(8 s for the nmos) by a factor of 2.3, although it now takes a quarter of the bias points. The
local targets and the twelve starts of the stack stage (doc/method.rst, "Where the arcs need the law"
and "Stack stage") took each kind's fit to 43 to 50 CPU s in the extraction of tt_1p20V_27C of
2026-12-21 with them, about five times the target.
