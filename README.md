# Haloop

Haloop drives a coupled two-layer bus, with the wire values of Qi et al. ("Simulation of Interconnect Inductive Impact in the Presence of Process Variations in 90 nm and Beyond", IEEE Electron Device Letters, 2006), from ASAP7 standard cells simulated at transistor level in ngspice, and measures how far the RC and the RLC model of the bus differ in far-end delay and glitch. It writes the bus as Verilog, SPEF and SDC for OpenSTA and holds OpenSTA's delays to ngspice. Its figures come only from its own ngspice runs and from OpenSTA reading its own views, and are judged by `signoff`.

## Set-up

On a fresh Debian machine with the ASAP7 kit in `$PDK_ROOT`, OpenROAD-flow-scripts in `$FLOW_HOME`, and ngspice, OpenSTA (`sta`), Yosys and `signoff` on the path, the default study is run with

    ./setup.sh && build/cmake/bin/haloop run studies/default.toml

and the tests with

    ./setup.sh && ctest --test-dir build/cmake --output-on-failure && build/cmake/bin/haloop characterise studies/ci-lib.toml && tests/mapping/check_mapping.sh build/lib/tt/haloop_asap7_tt.lib build/lib/lowv/haloop_asap7_lowv.lib && signoff run signoff/haloop.toml && signoff run signoff/haloop-corners.toml && signoff run signoff/haloop-lib.toml

`setup.sh` installs the Debian packages that are missing (CMake, Eigen, toml++, CLI11, fmt, nlohmann-json, Catch2, OpenSSL, zlib, ccache, gnuplot-nox, Python 3) and builds Haloop in `build/cmake`, with its compiler cache in `build/ccache`.

## Tools

| tool | use |
|---|---|
| ngspice 45 with KLU | every simulation, with BSIM-CMG loaded from the kit's OSDI library |
| OpenSTA 3.1 (`sta`) | timing of the bus views with the kit's Liberty or Haloop's own, by tcl/sta.tcl, and of the mapping check's netlist, by tcl/mapping.tcl |
| Yosys | reads the bus netlist in a unit test, and maps the design of the mapping check (tests/mapping/check_mapping.sh) on Haloop's Liberty |
| gnuplot | the SVG figures of each study's report, drawn from the CSV files beside them |
| signoff | the project's sign-off, run on signoff/haloop.toml (tt), signoff/haloop-corners.toml (ff and ss) and signoff/haloop-lib.toml (Haloop's own Liberty at tt and lowv, and the sta and derate benches on it) |
| Python 3.11 or later | .ci/pending_guard, which refuses a row of signoff/pending that names a signoff check or a locked [[spec]] row, tests/mapping/kit_liberty.py, which writes a Liberty of the kit's own TT tables of the mapping check's cells under build/, and their tests |

Only a run of `signoff` whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed stands on the list of open items, signoff/pending, which also holds every part of the design not built yet. CI prints that list.

## Commands

| command | does |
|---|---|
| `haloop run STUDY.toml` | runs the study at each of its corners and writes build/NAME/figures.csv and the report build/NAME/report.md with its gnuplot figures, for a study with [[sta]] or [[derate]] the views under build/NAME/CORNER, for studies/convergence.toml also reports/convergence.md, and for studies/noise.toml also reports/noise.md |
| `haloop plan STUDY.toml` | prints the number of runs, how many are cached, and an estimate of the time from the cost law fitted to reports/run-times.csv |
| `haloop bench STUDY.toml` | runs the study at one corner (signoff's, under signoff) and prints each figure as `name = value`; with `--only sta` or `--only derate` it runs only the study's [[sta]] or [[derate]] blocks |
| `haloop characterise STUDY.toml` | characterises the cells of the study's [liberty] at each of its corners in ngspice and writes Haloop's own Liberty, build/lib/CORNER/haloop_asap7_CORNER.lib; with `--refine` it also runs the midpoints and centres of the grid and prints the points that the midpoint rule adds, and writes no file |
| `haloop goals STUDY.toml BENCH` | prints the signoff rows that record every bus and sta figure of a bench (signoff/haloop-bus.toml, signoff/haloop-sta-paths.toml) |

The noise sweep (studies/noise.toml), the convergence study (studies/convergence.toml, about 90 run-minutes), the lower-supply study (studies/lowv.toml, 0.50 V), the pushout sweep at the lower supply (studies/lowv-sweep.toml), OpenSTA at the lower supply past the CI sample (studies/lowv-sta.toml and studies/lowv-short-sta.toml, on the CI sample of Haloop's Liberty) and the study of wires past the kit's tables on Haloop's full library (studies/sta.toml) are run outside CI. The three checks against an independent reference (loop inductance, RC delay and RC glitch) run in the unit tests, and `haloop bench studies/checks.toml` prints their figures.

Runs go to build/runs, where each worker (`-j`, default 2) holds a folder of its own under a lock, so two processes can share a checkout. Successful runs are cached in build/cache. The reference manual is doc/manual.rst, and the design review table is doc/design_review.rst.
