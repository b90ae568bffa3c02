# extractcalc

extractcalc computes gate delay, slew and short-circuit charge of IHP SG13G2 standard cells that drive long resistive nets. Each cell arc is reduced to one switching pair of transistors driving a CRC π load, and the driving-point waveform follows from closed-form expressions in the manner of Hirata, Onodera and Tamaru, "Analytical Formulas of Output Waveform and Short-Circuit Power Dissipation for Static CMOS Gates Driving a CRC π Load" (IEICE Trans. Fundamentals E81-A(3), 1998). Device parameters are fitted to our own ngspice sweeps of the kit's PSP models, and a few bounded factors per arc are calibrated against ngspice transients of the cell.

The program writes a device model file, Liberty libraries and short reports, and the machine's `signoff` command judges the Liberty against fresh ngspice runs and the kit's own tables. doc/method.rst gives the derivation and doc/design_review.rst the review findings with the test or run that covers each.

## Commands

| Command | What it does |
|---|---|
| `make` | installs missing Debian packages, builds, extracts the default corner tt_1p20V_27C and writes its Liberty to build/liberty/ |
| `make test` | all of the above, the unit tests, our own gates, the unmet list and `signoff run signoff/extractcalc.toml` |
| `make bench` | times the closed form and an ngspice transient (CPU time, model load left out) of every built transition at seven fixed points, prints their ratio per point and per cell, and times the nmos law fit on the cached sweeps. It takes 8 to 10 minutes and is not part of CI |

`make CORNER=<name>` works on another corner, and `make reports` copies the short reports of the last run into reports/. The program itself is build/bin/extractcalc:

| Subcommand | Purpose |
|---|---|
| `netlists` | copies each cell's subcircuit from the kit into build/netlists/ |
| `extract --corner C` | I-V and C-V sweeps, law fit, held-out playback, build/models/C.model and build/reports/extract_C.txt |
| `calibrate --corner C [--check]` | per-arc factors against ngspice on training points; `--check` fails with "calibration bound" when a fit ended on a bound |
| `liberty --corner C` | build/liberty/extractcalc_C.lib, with cells whose tables miss the interpolation share written to build/liberty/unmet/ instead, and build/reports/liberty_C.txt |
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

.ci/run installs the packages and calls `make test`, which prints the time each step ends. The
figures below come from one run of .ci/run on a clean clone of main with an empty HOME, on this
machine's 8 cores, on 2026-12-20. The ngspice cache started empty.

| Step | Time |
|---|---|
| Debian packages (already installed) | 5 s |
| build (CMake, ccache empty) | 44 s |
| netlists | under 1 s |
| extract tt_1p20V_27C (I-V and C-V sweeps, fit, playback) | 71 s |
| calibrate inv_1 (48 transients) | 16 s |
| liberty (leakage, table refinement) | 25 s |
| unit tests | 9 s |
| own gates (`calibrate --check`, `pending`) | under 1 s |
| `signoff run signoff/extractcalc.toml`, with the planted fault | 41 s |
| total | 3 min 31 s |

No run on 2 cores has been measured yet. The extraction's fit runs one thread a device kind, so it
should take about as long there, and the sweeps and the build up to four times as long.
