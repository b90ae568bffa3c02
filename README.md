# extractcalc

extractcalc computes gate delay, slew and short-circuit charge of IHP SG13G2 standard cells that drive long resistive nets. Each cell arc is reduced to one switching pair of transistors driving a CRC π load, and the driving-point waveform follows from closed-form expressions in the manner of Hirata, Onodera and Tamaru, "Analytical Formulas of Output Waveform and Short-Circuit Power Dissipation for Static CMOS Gates Driving a CRC π Load" (IEICE Trans. Fundamentals E81-A(3), 1998). Device parameters are fitted to our own ngspice sweeps of the kit's PSP models, and a few bounded factors per arc are calibrated against ngspice transients of the cell.

The program writes a device model file, Liberty libraries and short reports, and the machine's `signoff` command judges the Liberty against fresh ngspice runs and the kit's own tables. doc/method.rst gives the derivation and doc/design_review.rst the review findings with the test or run that covers each.

## Commands

| Command | What it does |
|---|---|
| `make` | installs missing Debian packages, builds, and writes the device model, calibration factors and Liberty of the default corner tt_1p20V_27C under build/ |
| `make test` | the same at all nine corners, the unit tests, our own gates, the unmet list and `signoff run signoff/extractcalc.toml` |
| `make models` | extracts the six corners that the kit ships no tables for and commits their model files under models/ |
| `make calibrate` | calibrates every transition at those six corners on the committed models and commits the factors under calibration/ |
| `make release` | extracts the six corners again and fails on a law that differs from its committed copy, calibrates every transition at every corner, and runs signoff's release bars |
| `make bench` | times the closed form and an ngspice transient (CPU time, model load left out) of every built transition at seven fixed points, prints their ratio per point and per cell, and times the nmos law fit on the cached sweeps. It takes 8 to 10 minutes and is not part of CI |

`make CORNER=<name>` works on another corner, and `make reports` copies the short reports of the last run into reports/. At the three corners that the kit ships tables for (tt_1p20V_27C, ff_1p32V_m40C, ss_1p08V_125C) every device kind is extracted afresh and every transition calibrated. At the six others the committed model is played back and one transition for every kind is recalibrated against the committed factors, as doc/method.rst ("Committed models") describes. The program itself is build/bin/extractcalc:

| Subcommand | Purpose |
|---|---|
| `netlists` | copies each cell's subcircuit from the kit into build/netlists/ |
| `extract --corner C` | I-V and C-V sweeps, law fit and held-out playback of every kind the cells switch through, build/models/C.model and build/reports/extract_C.txt |
| `playback --corner C [--models F] [--stride N]` | checks a committed model (kit stamp, fitting code, kinds), plays its laws back on every N-th gate row (default 4), and on every row for a kind that its header names as missed, and copies it to build/models/ |
| `calibrate --corner C [--check] [--sample]` | per-arc factors against ngspice on training points; `--check` fails with "calibration bound" when a fit ended on a bound; `--sample` recalibrates one transition a kind and compares it with calibration/C.cal within 2% |
| `unseen` | draws the unseen points of the built cells (fixed seed) and writes them under tests/cases/unseen/, each load once as KOHM SPEF and once as literal ohm elements |
| `verify --corner C [--sample] [--transitions T,...] [--strict]` | the unseen gate: the calculator with every load read from its SPEF against ngspice on the kit's own netlist with the literal elements, 5% or 2 ps on delay and slew at the driving point and the far node; build/reports/verify_C.txt; `--sample` takes one transition a kind and every transition that a row of signoff/pending names; `--strict` fails on a miss |
| `liberty --corner C` | build/liberty/extractcalc_C.lib, with cells whose tables miss the interpolation share or that miss the unseen gate written to build/liberty/unmet/ instead, and build/reports/liberty_C.txt |
| `delay --cell X --arc A:Y --edge fall --slew S --c1 C --r R --c2 C` | delay and slew at the driving point and the far node |
| `pending` | compares signoff/pending with what extract and liberty measured, and fails on a missing or stale row |

## Tools the project needs

| Tool | Use |
|---|---|
| ngspice 45 with the kit's OSDI models | every simulation |
| the IHP SG13G2 kit in $PDK_ROOT | models, cell netlists, LEF and the Liberty headers whose thresholds we copy |
| `signoff` | the project's sign-off. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means every failing item stands on signoff/pending |
| OpenSTA (`sta`) and Yosys | read the written Liberty in the tests |

Debian packages (cmake, g++, make, libeigen3-dev, libgtest-dev, libssl-dev, ccache) are installed by `make` and by .ci/run when missing, and `make bench` adds libbenchmark-dev (Google Benchmark).

## What is not met

signoff/pending is the one list of what is not built or not met, and `make test` prints it. No release is cut while it holds a row.

## CI time

.ci/run installs the packages and calls `make test`, which prints for every step the time it ends
and the wall and CPU seconds of its main command (CPU includes the ngspice runs it waits for). The
figures below come from two runs of .ci/run on clean clones of main (commit "Each make step prints
its wall and CPU seconds") with an empty HOME, on 2026-12-20: one on this machine's 8 cores, and one
under `taskset -c 0,1`, where nproc reports 2. The ngspice cache and ccache started empty in both.
CPU is user plus system time.

| Step | Unit | 8 cores, wall | 2 cores, wall | CPU | CPU per unit |
|---|---|---|---|---|---|
| Debian packages (already installed) | | 5 s | 6 s | | |
| build (CMake, ccache empty) | | 56 s | 2 min 46 s | 317 s | |
| netlists | | under 1 s | under 1 s | | |
| extract tt_1p20V_27C | kind (2) | 26 s | 70 s | 132 to 136 s | 67 s |
| calibrate inv_1 (48 transients) | transition (2) | 16 s | 16 s | 32 to 36 s | 17 s |
| liberty (leakage, table refinement) | transition (2) | 1.4 s | 2.1 s | 3.8 to 4.1 s | 2 s |
| unit tests | | 6 s | 16 s | 31 to 33 s | |
| own gates (`calibrate --check`, `pending`) | | under 1 s | under 1 s | | |
| `signoff run`, one corner, one cell, one planted fault | | 13 s | 15 s | 16 s | |
| total | | 2 min 4 s | 4 min 53 s | 548 s | |

The extract step's CPU splits by deck as 88 s for the 20 playback decks (4.4 s each), 16 s for the
12 I-V decks, 10 s for the 26 C-V decks and about 10 s for the two law fits (one run of
`extractcalc extract` at 8 workers with an empty cache, summed from build/runs/cpu.log). The
calibration's wall time is that of its longest deck, the 16 lumped points of one transition, so it
does not shrink with more cores.

### Projection to six cells, 9 kinds and nine corners on 2 cores

The table scales today's CPU per unit to the sample that CI runs (below), with the figures of the
plan's budget beside it. Steps not built yet take the plan's figure.

| Step | Units | CPU from today's units | Plan | Minutes on 2 cores |
|---|---|---|---|---|
| packages and build, ccache empty | | 320 s | 300 s | 2.7 |
| extraction at the three kit corners | 27 kind-corners at 67 s | 1,810 s | 490 s | 15.1 |
| playback of the committed laws at six corners, a quarter of the points left out of the fit | 54 kind-corners at 11 s | 590 s | 250 s | 4.9 |
| calibration of every transition at the three kit corners | 108 transitions at 17 s | 1,840 s | 650 s | 15.3 |
| one transition a kind at the six other corners | 54 transitions at 17 s | 920 s | 320 s | 7.7 |
| unseen π points, 16 a transition (two thirds of a calibration) | 162 transitions at 11 s | 1,780 s | 400 s | 14.8 |
| Liberty tables, nine corners | 324 transitions at 2 s | 650 s | 1,000 s | 5.4 |
| π playback, SDF, OpenSTA, Yosys, three whole paths | not built | 600 s | 600 s | 5.0 |
| signoff run, nine corners, six cells, four faults, the unmet configuration | not built | 700 s | 700 s | 5.8 |
| unit tests | | 35 s | | 0.3 |
| total | | 9,250 s | 4,710 s | 77 |

At today's unit costs the projection passes 45 minutes. The two largest shares are ngspice time:
the playback decks of the extraction, whose behavioural source spells the law out as one
expression that ngspice differentiates as a whole, and the calibration and unseen transients of
10 ps inputs into large loads, whose time step follows the input ramp over an output edge of
nanoseconds (one such transient takes 5.7 s of the 16 s of a transition). Both are decks of ours,
and the next issue reworks them before coverage grows. Until the projection is below 45 minutes
again, CI runs this sample, which is the plan's:

- every device kind extracted afresh at the three corners that the kit ships (tt_1p20V_27C,
  ff_1p32V_m40C, ss_1p08V_125C), and the committed laws of the six others played back at a fixed
  quarter of the bias points left out of the fit;
- at the three kit corners, calibration of every transition and every unseen point;
- at the six other corners, libraries written from committed calibration factors, and one
  transition recalibrated and checked at its unseen points for every device kind that the arcs use;
- signoff on all nine libraries.

If a measured 2-core run of that sample passes 45 minutes, the sample shrinks before any bound or
point count of a gate does.

### Speed of the closed form and the law fit

`make bench` on 2026-12-20 at tt_1p20V_27C, CPU time, model load left out of ngspice:

| Figure | Before (commit "Arc deck test reads the kit subcircuit ...") | After (this README's commit) |
|---|---|---|
| closed form, inv_1, per point | 490 to 850 us | 20 to 92 us |
| ngspice over closed form, smallest of the 14 points | 216 | 2,448 (100 ps into 5 fF, 1 kOhm, 50 fF, rising output) |
| ngspice over closed form, inv_1, sums over its 14 points | 3,384 and 4,119 (two runs) | 51,125 |
| law fit of one kind, CPU | nmos 40 to 43 s, pmos 52 to 55 s | nmos 4.2 to 4.6 s, pmos 5.8 s |

The ngspice transients of the fixed points take 90 ms to 8.6 s each, so the ratio is lowest where
ngspice is fastest, at moderate slews into moderate π loads. The closed form's speed comes from
pieces whose length follows an error estimate and that each cost one evaluation of the device pair
(doc/method.rst, "Pieces"), and the fit's from an analytic Jacobian of the law.
