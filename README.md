# extractcalc

extractcalc computes gate delay, slew and short-circuit charge of IHP SG13G2 standard cells that drive long resistive nets. Each cell arc is reduced to one switching pair of transistors driving a CRC π load, and the driving-point waveform follows from closed-form expressions in the manner of Hirata, Onodera and Tamaru, "Analytical Formulas of Output Waveform and Short-Circuit Power Dissipation for Static CMOS Gates Driving a CRC π Load" (IEICE Trans. Fundamentals E81-A(3), 1998). Device parameters are fitted to our own ngspice sweeps of the kit's PSP models, and a few bounded factors per arc are calibrated against ngspice transients of the cell.

The program writes a device model file, Liberty libraries and short reports, and the machine's `signoff` command judges the Liberty against fresh ngspice runs and the kit's own tables. doc/method.rst gives the derivation and doc/design_review.rst the review findings with the test or run that covers each.

## Commands

| Command | What it does |
|---|---|
| `make` | installs missing Debian packages, builds, and writes the device model, calibration factors and Liberty of the default corner tt_1p20V_27C under build/ |
| `make test` | the same at all nine corners with the unseen gate, the unit tests, our own gates, the unmet list and `signoff run signoff/extractcalc.toml`, then the unmet run (below) |
| `make models` | extracts the eight corners other than tt_1p20V_27C and commits their model files under models/ |
| `make calibrate` | calibrates every transition at those eight corners on the committed models and commits the factors under calibration/ |
| `make release` | extracts the eight corners again and fails on a law that differs from its committed copy, calibrates every transition at every corner, and runs signoff's release bars |
| `make bench` | times the closed form and an ngspice transient (CPU time, model load left out) of every built transition at seven fixed points, prints their ratio per point and per cell, and times the nmos law fit on the cached sweeps. It takes 8 to 10 minutes and is not part of CI |

`make CORNER=<name>` works on another corner, and `make reports` copies the short reports of the last run into reports/. At tt_1p20V_27C every device kind is extracted afresh, and every transition is calibrated and gated at its unseen points. At the eight others, the two other corners that the kit ships tables for (ff_1p32V_m40C, ss_1p08V_125C) among them, the committed model is played back, and one transition for every kind is recalibrated against the committed factors and gated, with every transition that a row of signoff/pending names, as doc/method.rst ("Committed models") describes. The program itself is build/bin/extractcalc:

| Subcommand | Purpose |
|---|---|
| `netlists` | copies each cell's subcircuit from the kit into build/netlists/ |
| `extract --corner C` | I-V and C-V sweeps, law fit and held-out playback of every kind the cells switch through, build/models/C.model and build/reports/extract_C.txt |
| `playback --corner C [--models F] [--stride N]` | checks a committed model (kit stamp, fitting code, kinds), plays its laws back on every N-th gate row (default 4), and on every row for a kind that its header names as missed, and copies it to build/models/ |
| `calibrate --corner C [--check] [--sample]` | per-arc factors against ngspice on training points; `--check` fails with "calibration bound" when a fit ended on a bound, unless a row of signoff/pending leaves the cell out at that corner and names the transition; `--sample` recalibrates one transition a kind and compares it with calibration/C.cal within 2% |
| `unseen` | draws the unseen points of the built cells (fixed seed) and writes them under tests/cases/unseen/, each load once as KOHM SPEF and once as literal ohm elements |
| `verify --corner C [--sample] [--transitions T,...] [--strict]` | the unseen gate: the calculator with every load read from its SPEF against ngspice on the kit's own netlist with the literal elements, 5% or 2 ps on delay and slew at the driving point and the far node; build/reports/verify_C.txt; `--sample` takes one transition a kind and every transition that a row of signoff/pending names; `--strict` fails on a miss |
| `liberty --corner C` | build/liberty/extractcalc_C.lib, with cells whose tables miss the interpolation share, that miss the unseen gate, that switch through a kind that missed its bound or whose calibration ended on a bound written to build/liberty/unmet/ instead, and build/reports/liberty_C.txt |
| `unequal --corner C` | plays the law of every two-high path of unequal levels (a21oi_1's pull-up with A1 and A2 low) back against ngspice on the cell's own devices, from Vth - 0.1 V up; a cell whose law misses the device bound is left out of the corner's library; build/reports/unequal_C.txt |
| `delay --cell X --arc A:Y --edge fall --slew S --c1 C --r R --c2 C` | delay and slew at the driving point and the far node |
| `pending` | compares signoff/pending with what extract and liberty measured, and fails on a missing or stale row |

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
user plus system time). The figures below come from two green runs of .ci/run on clean clones of
main with an empty HOME and empty ngspice and ccache caches, on 2026-12-21: one on this machine's 8
cores (commit "Merge branch 'nand2' ...", 12 min 56 s), and one under `taskset -c 0,1`, where nproc
reports 2 (commit "The verify report gives the worst point of each figure ...", which differs only
in the report's text, 40 min 51 s). Other jobs shared the machine during the 8-core run, so its wall
times are upper bounds, while the CPU seconds hold. CI builds inv_1 and nand2_2, 6 transitions a
corner.

| Step | Unit | 8 cores, wall | 2 cores, wall | CPU per step (8 cores) | CPU per unit |
|---|---|---|---|---|---|
| Debian packages (already installed) | | 5 s | 5 s | | |
| build (CMake, ccache empty) | | 1 min 24 s | 4 min 20 s | 450 s | |
| netlists | | under 1 s | under 1 s | | |
| extract, three kit corners | kind-corner (27) | 60 to 89 s a corner | 251 to 358 s a corner | 428 to 636 s a corner | 48 to 71 s |
| playback of the committed laws, six corners | kind-corner (54) | 9 to 16 s a corner | 32 to 57 s a corner | 69 to 109 s a corner | 7.7 to 12 s |
| calibrate, 6 transitions at the kit corners and the sample of 4 elsewhere | transition (42) | 13 to 19 s a corner | 24 to 52 s a corner | 51 to 84 s a corner | 12 to 14 s |
| verify (unseen gate), 6 transitions at the kit corners and the sample of 5 elsewhere | transition (48) | 15 to 17 s a corner | 47 to 73 s a corner | 102 to 116 s a corner | 18.6 to 21.7 s |
| liberty, nine corners | transition (54) | 2.0 to 2.7 s a corner | 4.0 to 5.0 s a corner | 7.0 to 9.7 s a corner | 1.2 to 1.6 s |
| unit tests | | 26 s | 56 s | 111 s | |
| own gates (`calibrate --check`, `pending`) | | under 1 s | under 1 s | | |
| `signoff run`, nine corners, two cells, four planted faults | | 51 s | 1 min 50 s | 208 s | |
| total | | 12 min 56 s | 40 min 51 s | | |

The extraction's CPU at tt_1p20V_27C splits by deck as 272 s for the 90 playback decks, 86 s for
the 54 I-V decks and 10 s for the 26 C-V decks, and the nine law fits take 15 to 29 CPU s each
(build/runs/cpu.log and the extraction report of a 2-core run of commit "Committed models and
calibration factors ..."). The six other corners replay every fourth gate row, and every row of a
kind that missed when its model was written. The unseen gate's π points with a large R C2 are the
dearest of its transients.

### Projection to six cells, 9 kinds and nine corners on 2 cores

The table scales the CPU per unit above to the sample of "Budgets" in the plan, with the plan's
figures beside it. Steps not built yet take the plan's figure.

| Step | Units | CPU from measured units | Plan | Minutes on 2 cores |
|---|---|---|---|---|
| packages and build, ccache empty | | 450 s | 300 s | 4.3 (measured) |
| extraction at the three kit corners | 27 kind-corners, measured | 1,610 s | 490 s | 13.4 |
| playback of the committed laws at six corners | 54 kind-corners, measured | 520 s | 250 s | 4.3 |
| calibration of every transition at the three kit corners | 108 transitions at 13 s | 1,400 s | 650 s | 11.7 |
| one transition a kind at the six other corners | 54 transitions at 13 s | 700 s | 320 s | 5.8 |
| unseen π gate at the kit corners, and the sample elsewhere | 108 transitions at 19 s and 54 at 21 s | 3,190 s | 400 s | 26.6 |
| Liberty tables, nine corners | 324 transitions at 1.5 s | 490 s | 1,000 s | 4.1 |
| π playback, SDF, OpenSTA, Yosys, three whole paths | not built | 600 s | 600 s | 5.0 |
| signoff run, nine corners, six cells, four faults, the unmet configuration | measured with two cells | 700 s | 700 s | 5.8 |
| unit tests | | 111 s | | 0.9 |
| total | | 9,770 s | 4,710 s | 81.9 |

At today's unit costs the projection passes 45 minutes by far. The unseen gate's transients and the
extraction's playback decks are the two largest shares, and both are decks of ours: the playback
decks simulate the kit's device beside the law's behavioural source although the I-V decks have
already simulated that device on the same grid at the training widths, and the unseen decks run
every π point to the end of its slowest far-node edge. CI runs this sample today:

- every device kind extracted afresh at the three corners that the kit ships (tt_1p20V_27C,
  ff_1p32V_m40C, ss_1p08V_125C), and the committed laws of the six others played back on every
  fourth gate row of the bias points left out of the fit, and on every row for a kind that missed;
- at the three kit corners, calibration of every transition and every unseen point;
- at the six other corners, libraries written from committed calibration factors, one transition
  recalibrated for every kind that opens in some transition, and the unseen points of one
  transition for every such kind of each cell and of every transition that a row of
  signoff/pending names;
- signoff on all nine libraries.

The 2-core run above took 40 min 51 s, under 45 minutes, so CI runs the whole sample. When a
measured 2-core run passes 45 minutes, the sample shrinks in this order, before any bound or point
count of a gate does: calibration and unseen points of every transition at tt_1p20V_27C only, with
the one-transition-a-kind sample at ff_1p32V_m40C and ss_1p08V_125C (about 1,730 s at full
coverage); then the extraction afresh at tt_1p20V_27C only, with committed and played-back laws at
the two other kit corners (about 1,000 s). Together they bring the projection to about 59 minutes,
so the playback and unseen decks must get cheaper before the last cells land.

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
(8 s for the nmos) by a factor of 2.3, although it now takes a quarter of the bias points.
