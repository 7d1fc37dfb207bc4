# etch-sigma

etch-sigma characterises the low-power isolation cells of the SkyWater sky130_fd_sc_hd library at transistor level. For each timing arc it tells you the delay and transition sigma that local mismatch causes and which transistor causes most of it, and it writes that sigma into Liberty (LVF `ocv_sigma_*` tables) beside mean NLDM tables measured in the same ngspice benches. It is meant for reliability and library engineers who need statistical timing of SLEEP-gated cells they can trace back to devices.

Every number comes from the project's own ngspice runs on the layout extracted with capacitance by `signoff extract`. No table is copied from the kit's Liberty. From it only the header (units, thresholds, operating conditions) and each cell's pg_pins and pin declarations are read, and from its LEF the cell area.

## Set-up and use

Two commands do all set-up on a fresh machine with the kit (`$PDK_ROOT/sky130A`), ngspice, Magic, Netgen, OpenSTA, Yosys and `signoff` installed:

| Command | What it does |
|---|---|
| `./run.sh` | installs missing Debian packages, builds, and characterises the default scope (`scopes/full.toml`); add `--scope FILE` or `-j N` |
| `./test.sh` | installs missing Debian packages, builds, and runs the unit tests |

You can also run one stage at a time from the project's root:

    build/cmake/etch-sigma STAGE [--scope scopes/ci.toml] [-j N] [--command "srun -n1 -c1 ngspice -b {deck}"]

The stages run in this order, and `run` runs all of them. Each stage reads what the previous one wrote, and every simulation goes through a cache in build/cache, so a second run costs only look-ups: each deck's key hashes its text and every file it includes, and each included file is read and hashed once a run. Each entry also holds a SHA-256 of its job, key and values, and an entry that is truncated or garbled is never read as values. The stage names such an entry on stderr, removes it and runs its deck again, or stops with an error naming the entry when it can't be removed. An entry without a digest, such as one written before the digest was added, is run again. Progress is printed as jobs finish, with each job's time. On 2 cores (`taskset -c 2,3`, `etch-sigma run -j 2` on commit 85dcc9b), a first run of the default scope from an empty cache took 1,165 s and the re-run with every deck cached 16 s, 1.4% of the first.

You can stop a run with Ctrl-C, SIGTERM, SIGHUP or SIGQUIT, and every one of them ends it the same way. Each command that etch-sigma starts (every ngspice job, `signoff extract`, Magic and the KLayout reader) runs in a process group of its own. On a stop signal etch-sigma ends the running groups (SIGTERM, then SIGKILL after 5 s), keeps every finished result in the cache, writes nothing for the jobs that did not finish, prints "interrupted by SIGNAME" and exits with 128 plus the signal number (130 for Ctrl-C, 143 for SIGTERM, 129 for SIGHUP, 131 for SIGQUIT). A signal that comes while a stage calculates without a command running takes effect when the stage next starts a command or a simulation, or when the stage ends. A second run takes the finished results from the cache.

Every command runs under a small guard process, which shows up in `ps` as a second etch-sigma. The guard has a parent-death signal, so when etch-sigma itself is killed (SIGKILL, or the out-of-memory killer) the guard kills its whole group. A process that leaves the group (through setsid, for example) is not covered. Files are written under a temporary name (NAME.tmp.HOST.PID) and then renamed. A run removes the temporary files under build/ (outside build/cmake and build/ccache) whose process on this host has ended, and it keeps those of live processes, such as another run on the same build.

| Stage | Writes |
|---|---|
| netlists | build/netlists/CELL.spice (from `signoff extract`, parasitics "c"), build/inventory.json (every device type, W and L) |
| placement | build/cells/CELL/placement.json: each device's gate centre in um from Magic's .ext (extracted in build/placement/CELL), named as in the netlist; build/cells/CELL/gds_gates.json: every gate of the kit's GDS through KLayout (`$PYTHON_EXE tests/reference/gds_gates.py`). The stage fails naming the device when the counts differ or a device has no KLayout gate within 10 nm |
| devices | build/devices/TYPE_wW_lL.json, one file per device type and size: Id and Cgg over VGS and VDS (0 to VDD in 50 mV steps) at -40, 25 and 100 C, the constant-current Vth over VDS and temperature, Idsat, and at the sigma corners sigma(Vth) and sigma(Idsat) from 2,000 instances under the kit's mismatch models, each random variable that the kit draws for the model (delvto, or the card parameters that `card_mismatch` in config/kit.toml lists) with its one-sigma step, and the check that the steps reproduce both sigmas within 5% (the stage fails naming the model otherwise); build/reports/devices.md |
| arcs | build/cells/CELL/arcs.json: truth table function, arcs, senses and the side states that sensitise them; for a cell whose file has a `[latch]` table, the latch group, the data arc while transparent, the enable arc on its opening edge with the stored level of each side state, and the nets that hold each stored level (the stage fails unless the output follows the data while transparent and holds either level while closed) |
| tables | build/cells/CELL/CORNER/nldm.json: delay and transition over the cell's slew and load grid (slowest side state), pin capacitance (a latch enable's closing edge, which moves no output, in a run of its own). Where config/cells/CELL.toml sets `max_load_corner`, the stage fails at that corner unless the slowest output transition at the greatest slew and load lies within 2% of the library's max_transition, and it prints the load that would put it there (linear between the last two loads); that load is the output's max_capacitance |
| leakage | build/cells/CELL/CORNER/leakage.json: leakage power of every input state (one DC operating point each, every supply port on its own source; a closed latch once with each level stored), each source's current, and cell_leakage_power as the mean over the states, each taken as equally likely; the stage fails naming the state when the supply currents don't balance within 1% or 1 pA |
| sensitivity | build/cells/CELL/CORNER/sensitivity.json: delay and transition change per sigma of each random variable of each transistor at every grid point (delvto, or each card parameter of special_nfet_01v8 as its own entry); a transistor that the arc holds off is stepped only at one point; where its slope there is more than 1% of the others' root sum of squares, it is stepped at every point of that arc, edge and side state in a second round, and sensitivity.json marks it `stepped_everywhere` |
| sigma | build/cells/CELL/CORNER/sigma.json: arc sigma at every grid point, and each drawn device's share of the variance there (its fingers summed) with its model, W, L, finger count, gate net and role; for each study profile the same under build/study/PROFILE/cells |
| constraints | build/cells/CELL/CORNER/constraints.json for each scope cell whose cell file has a `[latch]` table: setup and hold of the data pin against the closing edge of the enable, for both data edges at every pair of the latch's `constraint_slew_ns`, with their sigma and each variation entry's slope, and the minimum pulse width of the enable by its slew (doc/method.md, Setup, hold and pulse width) |
| liberty | build/lib/CORNER/CELL.lib, one file per cell and corner (cells withheld in signoff/pending go to build/withheld); for each study profile build/study/PROFILE/CORNER/CELL.lib, never read for timing. The stage fails naming the cell and pin when a pg_pin, a related rail or an isolation attribute derived from the netlist and truth table differs from the kit's Liberty (doc/method.md, Supply and isolation pins) |
| benches | build/benches/*.sp and build/signoff/spec.toml: Monte Carlo benches and sigma rows for `signoff`; build/signoff/library.toml: the scope's cells, which signoff/etch_sigma.toml includes as its `[library]` |
| regression | build/cells/CELL/CORNER/regression.json and build/reports/contributions.md: each transistor's Vth and Idsat and each net's load stepped alone at the scope's regression points, the thesis's contribution ratios of the Vth parameters, and the width and load sensitivities; the stage fails when a slope at 0.5 or 1.5 sigma misses the fit by more than 5%; a scope's `regression_cells` names the cells it runs for (all cells by default) |
| stack | build/cells/CELL/CORNER/stack.json and build/reports/stack.md, at every device corner: the SLEEP-gated series stacks of each cell (a latch's stacks are listed in the report but not fitted, while signoff/pending holds plan:stack:CELL), the thesis's stack model from the device tables (alpha, the log and saturation-current delay forms, the relative coefficients a = (1/T) dT/dI) against simulation, the fitted model (current factors, a combining exponent and a fixed part, fitted to the delays and coefficients of a sweep of the series device's width) and its error at two held-out widths; the stage fails when any quantity there is more than 5% off the direct run (2 ps for a delay) |

A scope file (scopes/*.toml) names the cells, corners and variation profile, the study profiles whose sigma is written apart (`study_profiles`, see Spatial correlation study), and may name the cells whose devices get tables (`device_cells`), the corners of the device sweeps (`device_corners`, an empty list for none) and the corners of the mismatch decks (`sigma_corners`). `regression_points` names where the regression's slope gate runs: `slew_max_load_max` and `middle` by default, and all five of `slew_min_load_min`, `slew_min_load_max`, `slew_max_load_min`, `slew_max_load_max` and `middle` in the release scope, scopes/release.toml, which is the one to run before a release. `regression_cells` names the cells whose regression runs (every cell by default), and `constraint_sigma = false` makes the constraints stage find a latch's setup, hold and pulse width without stepping any random variable, so the library carries no constraint sigma and the benches stage writes no setup or hold row. `related_pins` limits the stages after tables to the arcs from those inputs and `output_edges` to those output edges (rise, fall); the library then written holds only those arcs and edges and says so in its first lines. The planted faults use both. An unknown key is an error. The default scope and the release scope hold the six cells at tt; the CI scope, scopes/ci.toml, holds a fixed sample of four (lpflow_isobufsrc_1, lpflow_inputiso1n_1, lpflow_clkinvkapwr_4 for its keep-alive supply and inverting arc, and the latch lpflow_inputisolatch_1 for its sequential arcs, constraints and card mismatch). Its `regression_cells` and `constraint_sigma = false` leave the latch's regression and the sigma of its setup and hold to the default scope, because CI's budget does not hold them. The benches stage writes the scope's cells to build/signoff/library.toml, which signoff/etch_sigma.toml includes, so signoff judges the cells that the scope characterised. The netlists stage always extracts the whole family of six cells, so build/inventory.json lists every device type and size that occurs in them.

A garbled TOML file is reported with its file, line and column (`scopes/bad.toml:3:11: ...`). An unknown cell is named with the six cells of the family, and an unknown corner with the kit's corners. A scope corner that has no `[[corner]]` with a `lib` in signoff/etch_sigma.toml is named at the start of the run as not signed off. `run` and the liberty stage end with a summary of the libraries written, each cell withheld with the signoff/pending row that withholds it, and the reports written. When a stage fails or is interrupted, they print the summary of what was written up to then, followed by a line that names the stage and the first line of its error (`== stopped in stage netlists: signoff extract failed:`), and exit with the failure's status.

You can read any device table at a point of your choice. Lookup is multilinear over the table's axes, and a point outside a table is an error that names the axis:

    build/cmake/etch-sigma device-lookup nfet_01v8_w0.42_l0.15 tt id_a temp_c=30 vds_v=1.2 vgs_v=0.93

The quantities are `id_a` and `cgg_f` (axes temp_c, vds_v, vgs_v), `vth_v` (temp_c, vds_v) and `idsat_a` (temp_c), in SI units, with PMOS values as magnitudes. Each cell's slew and load axes are in config/cells/CELL.toml, and the kit's paths, corners and supply pins are in config/kit.toml.

## Which transistor causes the sigma

Start with reports/contributions.md. Its first table gives, for every arc and output edge, the delay sigma at the middle grid point and at the greatest-slew, greatest-load corner, and the drawn device with the largest share of that sigma's variance at each, with its role. Each arc then has a table that ranks its drawn devices (every finger of a device summed) by their share, with model, W, L, finger count, gate net and role, and the thesis's contribution ratio beside the share. Width and load steps follow as sensitivities outside the written sigma, with the source of their sigma. doc/method.md gives the measures and why they differ.

For a point of your own, on or between grid points, `explain` prints the arc's mean, sigma and ranked shares in the units of the kit's Liberty header for the corner (`--corner`, tt by default). EDGE is the output's edge, and a point outside the grid is an error that names the axis:

    build/cmake/etch-sigma explain lpflow_isobufsrc_1 A X rise --slew 0.2 --load 0.015

From the CI scope as `.ci/run` built it on a clean clone of commit dfebee0, this printed (transition shares left out):

    sky130_fd_sc_hd__lpflow_isobufsrc_1 tt, A to X rise, at input slew 0.2 ns and load 0.015 pF (interpolated between grid points), profile kit_mismatch

    Quantity                    Mean            Sigma
    cell_rise                   0.35367         0.0126231
    rise_transition             0.355816        0.00578217
    Times in ns; sigma as in ocv_sigma_cell_rise and ocv_sigma_rise_transition.

    Share of the delay variance by drawn device
    Rank  Device  Share     Model                         W um    L um    Fingers  Gate        Role
    1     X4      0.8366    sky130_fd_pr__nfet_01v8       0.42    0.15    1        A           A pull-down of the input inverter (A to a_74_47)
    2     X0      0.1253    sky130_fd_pr__pfet_01v8_hvt   1       0.15    1        a_74_47     inverted A pull-up, in series, of the output NOR (X)
    3     X2      0.0381    sky130_fd_pr__pfet_01v8_hvt   1       0.15    1        SLEEP       SLEEP pull-up, in series, of the output NOR (X)

The plots in reports/plots show the same shares: one PNG for each cell, corner, arc and output edge (for example lpflow_isobufsrc_1_tt_A_X_rise.png) with the ranked shares of the delay and transition variance at the middle point and the greatest corner, and sigma-ratio.png, the histogram of model sigma over Monte Carlo sigma of every spec row. `/usr/bin/python3 scripts/plot_shares.py --scope scopes/ci.toml --run TEXT` draws them from build/cells and signoff's report of one run, which TEXT names in each figure. The script needs Debian's python3-matplotlib, which the set-up installs.

## Spatial correlation study

The kit's mismatch models draw every transistor independently, so the libraries in build/lib use R = I. To see how a spatially correlated part of the threshold spread would change an arc's sigma, name the study profile in the scope, as scopes/ci.toml does:

    study_profiles = ["spatial_study"]

config/variation/spatial_study.toml adds to each device a correlated part as large as its mismatch (c/m = 1), correlated as exp(-d / 1 um) over the distance between gate centres. That is a study point, not a property of sky130. The placement stage gives the gate centres, the sigma stage writes the study's sigma beside the kit's, and the liberty stage writes build/study/spatial_study/CORNER/CELL.lib with the same mean tables. These files are for reading and comparison only. Because they never sit in build/lib, no timing flow picks them up.

| Command | What it does |
|---|---|
| `python3 tests/reference/spatial_bench.py --scope scopes/ci.toml` | writes the study's Monte Carlo benches (build/benches/spatial_*.sp, with a deck of its own for each stored level of a latch, whose nodesets are deck-wide) and rows (build/signoff/spatial_spec.toml), which inject the correlated part on top of the kit's own mismatch |
| `python3 tests/reference/recompute_sigma.py --scope scopes/ci.toml` | calculates every study sigma again from sensitivity.json and the KLayout gate centres and fails past 0.1%; with `--profile kit_mismatch` it does the same for the libraries in build/lib |

doc/method.md (Spatial correlation study) gives the model, the middle-point sigma of each arc under both profiles and the planted faults that the second calculation catches.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/etch_sigma.toml` simulates the written libraries again with ngspice, compares them with the kit's own tables, and runs the Monte Carlo sigma rows of build/signoff/spec.toml and the spatial study's rows of build/signoff/spatial_spec.toml. A result is signed off only when the last line of that run reads SIGNOFF PASS. Items not met yet stand in signoff/pending, one row each with its reason, and CI prints that list.

## Statistical timing in OpenSTA

tcl/statistical_path.tcl shows you how to time a design in OpenSTA with the sigma that etch-sigma writes. In the design (tcl/iso_path.v), input port A drives pin A of sky130_fd_sc_hd__lpflow_isobufsrc_1 directly and X is the output. Only the isolation buffer's A to X arc is timed, and no kit cell. The recipe sets the normal POCV mode with a quantile of 3, reads the kit's Liberty and then every written library, and reports the latest and earliest path. Run it from the project's root after the liberty stage:

    sta -no_init -exit tcl/statistical_path.tcl

| Variable | Default |
|---|---|
| ETCH_KIT_LIBERTY | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib |
| ETCH_WRITTEN_LIBERTY | build/lib/tt/*.lib (a glob pattern) |
| ETCH_LIBERTY_ORDER | written_last, or kit_last |
| ETCH_INPUT_SLEW | 0.1 (ns at A) |
| ETCH_OUTPUT_LOAD | 0.01 (pF at X) |

The order of the libraries matters, because a cell read twice is timed with the library read last. If you read the kit's library last, its tables time the isolation buffer and every sigma reads 0 without a warning. SLEEP is tied to 0 in the netlist, because with `set_case_analysis` on a SLEEP port the SLEEP to X arc still sets the slew at X.

On commit 931f30d, with the written library that build/lib/tt held from an earlier run, `sta -no_init -exit tcl/statistical_path.tcl` printed these rows of the max path:

            Cap        Slew       Delay   Variation        Time   Description
    --------------------------------------------------------------------------------------------------
                   0.100000    0.000000                0.000000 ^ iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)
                                           0.007134               sigma
       0.010000    0.263970    0.279111                0.279111 ^ iso/X (sky130_fd_sc_hd__lpflow_isobufsrc_1)

The sigma line is the written `ocv_sigma_cell_rise` at 0.1 ns and 0.01 pF. The Delay and the Slew of iso/X are the written mean plus 3 sigma on the max path and minus 3 sigma on the min path. The Time column adds the mean plus 3 sigma of each arc and does not combine sigmas as a root sum of squares. In a scratch run of two isolation buffers in series, the arrival time was 0.405009 ns, the sum of both stage delays, where a root sum of squares gives 0.394243 ns.

The recipe sets `sta_pocv_mode` before the first timing update. Switching it after a timing update, with a cell defined in two libraries, has been reported to crash OpenSTA 3.1 on this machine. One try on commit 4a9904e did not crash, but one run does not rule the crash out.

tests/reference/statistical_path_check.py runs the recipe with each order. Every path must time the isolation buffer and no other cell. With the written library last, sta must exit with 0 and no Error or Warning line, and the sigma (above 0), delay and output slew must lie within 0.5% or 1e-6 ns of the written tables, which the check interpolates itself. With the kit's library last, the sigma must be 0 or missing. On commit 931f30d the check passed 13 of 13 items, and `--self-test` passed 63 of 63.

## Tests and CI

`./test.sh` runs the GoogleTest suite (pool, cache and interrupts, parsers and their messages, scopes and profiles, arcs, tables and the deck cap, held-off devices, the variation model, the spatial covariance and the ranking of drawn devices, the .ext reader, gate centres and the 10 nm placement bound, device roles, `explain`, the regression and its packing, the Liberty reader, the pins read from the kit's Liberty and checked against the netlist, the stack finder, model and fit, the leakage unit, groups, reader and current balance, the latch's arcs, stored states and nodesets, the card random variables and their check, the constraint rules, search and Liberty text) and the self-tests of the reference checks (the GDS reader with `$PYTHON_EXE`, which must be set) and of the plot script. The interrupt tests send SIGINT and SIGTERM to a running pool and check that no ngspice is left, that the finished entries stay in the cache and that no partial entry is written. tests/unit/test_ends.cpp sends SIGHUP and SIGQUIT to a pool and to etch-sigma during a stand-in extraction, kills a running pool and etch-sigma with SIGKILL and checks that none of their commands is left after 2 s, truncates and garbles cache entries, leaves temporary files of dead and live processes, and makes the netlists and liberty stages fail to check the summary. `.ci/run` installs and builds, runs `./test.sh`, characterises scopes/ci.toml from an empty cache, runs the own checks (among them the stack stage with its held-out widths, tests/reference/stack_check.py, which calculates each kind of stack figure a second time, tests/reference/explain_check.py --scope scopes/ci.toml, which compares `explain` with sigma.json and the written Liberty for every cell of the scope, tests/reference/share_check.py, which calculates each drawn device's share and each contribution ratio a second time from sensitivity.json and the fit runs in regression.json, tests/reference/statistical_path_check.py, tests/reference/recompute_sigma.py for the study and again with `--profile kit_mismatch` for the written libraries, `spatial_bench.py --check-covariance`, which compares the covariance that the bench injects plus the kit's own with the one the sigma stage wrote, and tests/reference/constraint_sweep.py, which sweeps one setup, one hold and one pulse-width point of each latch in 0.1 ps steps with its own deck and rule and must agree with constraints.json within 0.5 ps), runs `signoff run` whole, draws the plots of that run into build/plots, prints signoff/pending, and prints the time of each step beside its budget. Each planted fault of signoff/etch_sigma.toml builds from a scope file beside it in tests/faults, which names only the faulted cell and corner (and for the sleep-length faults the arc and edge), so a fault build characterises only what the item it must fail reads. The three faults of the spatial model are patches to src/variation.cpp. Their build (tests/faults/spatial_rebuild.sh) compiles the copy through the compiler cache in build/ccache, which the set-up script fills, so only the patched file compiles.

`python3 tests/reference/leakage_check.py --scope scopes/ci.toml` simulates each cell's state of greatest leakage again, with a zero-volt ammeter in series with every supply and input port, and fails when the power differs from leakage.json by more than 2%. `./test.sh` runs its self-test.

## Dependencies

| Package | Used for |
|---|---|
| Eigen (libeigen3-dev) | the quadratic form of the variation model |
| GoogleTest (libgtest-dev) | unit tests |
| toml++ (libtomlplusplus-dev) | configuration and scope files |
| nlohmann-json (nlohmann-json3-dev) | stage files and the cache |
| OpenSSL (libssl-dev) | SHA-256 cache keys |
| ccache | the compiler cache that lets a planted fault's build compile one file |
| NumPy (python3) | the spatial bench, the second calculation of the spatial sigma and the stack check |
| KLayout (the klayout module of `$PYTHON_EXE`) | the second reader of gate centres |
| matplotlib (python3-matplotlib, for /usr/bin/python3) | the plots in reports/plots |
| ngspice 45, Magic, Netgen, OpenSTA, Yosys, signoff | simulation, extraction (Magic also for gate placement) and sign-off, as installed on the machine |

reports/stack.md is the stack report of the full scope. While a stack stands in signoff/pending as a miss (today the stack of lpflow_isobufsrc_8 at tt, ss and ff), the stack stage, the last of `run`, ends with an error on the default scope after every other stage has written its files. reports/kit-median.md gives each cell's own median error against the kit's tables beside the library's (`python3 scripts/kit_median_report.py --csv tt=build/signoff/etch_sigma/models/reference.tt.csv --run TEXT`), and reports/sigma-ratio.md the model's sigma over Monte Carlo for every spec row of the full scope (scripts/sigma_ratio_report.py). doc/method.md describes the method, and doc/design_review.rst lists the design review's findings with the test or run that covers each.
