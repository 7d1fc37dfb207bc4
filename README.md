# etch-sigma

etch-sigma characterises the low-power isolation cells of the SkyWater sky130_fd_sc_hd library at transistor level. For each timing arc it tells you the delay and transition sigma that local mismatch causes and which transistor causes most of it, and it writes that sigma into Liberty (LVF `ocv_sigma_*` tables) beside mean NLDM tables measured in the same ngspice benches. It is meant for reliability and library engineers who need statistical timing of SLEEP-gated cells they can trace back to devices.

Every number comes from the project's own ngspice runs on the layout extracted with capacitance by `signoff extract`. No table is copied from the kit's Liberty; only the kit's header (units, thresholds, operating conditions) and the cell area from its LEF are read.

## Set-up and use

Two commands do all set-up on a fresh machine with the kit (`$PDK_ROOT/sky130A`), ngspice, Magic, Netgen, OpenSTA, Yosys and `signoff` installed:

| Command | What it does |
|---|---|
| `./run.sh` | installs missing Debian packages, builds, and characterises the default scope (`scopes/full.toml`); add `--scope FILE` or `-j N` |
| `./test.sh` | installs missing Debian packages, builds, and runs the unit tests |

You can also run one stage at a time from the project's root:

    build/cmake/etch-sigma STAGE [--scope scopes/ci.toml] [-j N] [--command "srun -n1 -c1 ngspice -b {deck}"]

The stages run in this order, and `run` runs all of them. Each stage reads what the previous one wrote, and every simulation goes through a cache in build/cache, so a second run costs only look-ups: each deck's key hashes its text and every file it includes, and each included file is read and hashed once a run. Progress is printed as jobs finish, with each job's time. On 2 cores (`taskset -c 2,3`, `etch-sigma run -j 2` on commit 85dcc9b), a first run of the default scope from an empty cache took 1,165 s and the re-run with every deck cached 16 s, 1.4% of the first.

| Stage | Writes |
|---|---|
| netlists | build/netlists/CELL.spice (from `signoff extract`, parasitics "c"), build/inventory.json (every device type, W and L) |
| devices | build/devices/TYPE_wW_lL.json, one file per device type and size: Id and Cgg over VGS and VDS (0 to VDD in 50 mV steps) at -40, 25 and 100 C, the constant-current Vth over VDS and temperature, Idsat, and at the sigma corners sigma(Vth) and sigma(Idsat) from 2,000 instances under the kit's mismatch models; build/reports/devices.md |
| arcs | build/cells/CELL/arcs.json: truth table function, arcs, senses and the side states that sensitise them |
| tables | build/cells/CELL/CORNER/nldm.json: delay and transition over the cell's slew and load grid (slowest side state), pin capacitance |
| sensitivity | build/cells/CELL/CORNER/sensitivity.json: delay and transition change per sigma of each transistor's Vth at every grid point; a transistor that the arc holds off is stepped only at one point, where its slope must stay under 1% of the others' |
| sigma | build/cells/CELL/CORNER/sigma.json: arc sigma and each transistor's share of the variance |
| liberty | build/lib/CORNER/CELL.lib, one file per cell and corner (cells withheld in signoff/pending go to build/withheld) |
| benches | build/benches/*.sp and build/signoff/spec.toml: Monte Carlo benches and sigma rows for `signoff` |
| regression | build/cells/CELL/CORNER/regression.json and build/reports/contributions.md: each transistor's Vth and Idsat and each net's load stepped alone at the scope's regression points, the standardised regression and its contribution ratios; the stage fails when a slope at 0.5 or 1.5 sigma misses the fit by more than 5% |
| stack | build/cells/CELL/CORNER/stack.json and build/reports/stack.md, at every device corner: the SLEEP-gated series stacks of each cell, the thesis's stack model from the device tables (alpha, the log and saturation-current delay forms, the relative coefficients a = (1/T) dT/dI) against simulation, correction factors fitted over a sweep of the series device's width, and the fitted model's error at two held-out widths |

A scope file (scopes/*.toml) names the cells, corners and variation profile, and may name the cells whose devices get tables (`device_cells`), the corners of the device sweeps (`device_corners`, an empty list for none) and the corners of the mismatch decks (`sigma_corners`). `regression_points` names where the regression's slope gate runs: `slew_max_load_max` and `middle` by default, and all five of `slew_min_load_min`, `slew_min_load_max`, `slew_max_load_min`, `slew_max_load_max` and `middle` in the release scope, scopes/release.toml, which is the one to run before a release. `related_pins` limits the stages after tables to the arcs from those inputs and `output_edges` to those output edges (rise, fall); the library then written holds only those arcs and edges and says so in its first lines. The planted faults use both. An unknown key is an error. The netlists stage always extracts the whole family of six cells, so build/inventory.json lists every device type and size that occurs in them.

You can read any device table at a point of your choice. Lookup is multilinear over the table's axes, and a point outside a table is an error that names the axis:

    build/cmake/etch-sigma device-lookup nfet_01v8_w0.42_l0.15 tt id_a temp_c=30 vds_v=1.2 vgs_v=0.93

The quantities are `id_a` and `cgg_f` (axes temp_c, vds_v, vgs_v), `vth_v` (temp_c, vds_v) and `idsat_a` (temp_c), in SI units, with PMOS values as magnitudes. Each cell's slew and load axes are in config/cells/CELL.toml, and the kit's paths, corners and supply pins are in config/kit.toml.

## Sign-off

The project needs the `signoff` command. `signoff run signoff/etch_sigma.toml` simulates the written libraries again with ngspice, compares them with the kit's own tables, and runs the Monte Carlo sigma rows of build/signoff/spec.toml. A result is signed off only when the last line of that run reads SIGNOFF PASS. Items not met yet stand in signoff/pending, one row each with its reason, and CI prints that list.

## Statistical timing in OpenSTA

tcl/statistical_path.tcl times a small design in OpenSTA with the sigma that etch-sigma writes. The design (tcl/iso_path.v) drives input A through the kit's sky130_fd_sc_hd__buf_1 into pin A of sky130_fd_sc_hd__lpflow_isobufsrc_1, whose X is the output, and ties SLEEP to 0 in the netlist, so only the A to X arc of the isolation buffer is timed. The recipe switches OpenSTA to its normal POCV mode with a quantile of 3, reads the kit's Liberty and then every written library, and reports the latest and the earliest path with `report_checks -fields {slew cap variation input_pin}`. Run it from the project's root after the liberty stage:

    sta -no_init -exit tcl/statistical_path.tcl

You can change its inputs with environment variables:

| Variable | Default |
|---|---|
| ETCH_KIT_LIBERTY | $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib |
| ETCH_WRITTEN_LIBERTY | build/lib/tt/*.lib (a glob pattern) |
| ETCH_LIBERTY_ORDER | written_last (kit_last reads the kit's library after the written ones) |
| ETCH_INPUT_SLEW | 0.1 (ns at A) |
| ETCH_OUTPUT_LOAD | 0.01 (pF at X) |

The order of the libraries matters. When a cell is read twice, OpenSTA times it with the library read last. With the kit's library last, the kit's tables time the isolation buffer, and because they hold no `ocv_sigma` tables every sigma reads 0 without a warning. Note that `get_lib_cells -of_objects [get_cells iso]` names the kit's library in either order, so it cannot tell you which tables were used. Set `sta_pocv_mode` before the first timing update.

SLEEP is tied in the netlist rather than held by `set_case_analysis` on an input port. In a scratch run with the case analysis, the SLEEP to X arc still set the slew at X. The min path showed 0.054030 ns there, which is that arc's fall transition at the SLEEP port's slew of 0, against 0.063881 ns from the A to X table.

In the report, the line marked sigma above a cell's output row holds the delay sigma of that arc. On the max path the Delay and Time columns hold the mean plus 3 sigma, and on the min path the mean minus 3 sigma. The Slew of the cell's output row is shifted by 3 transition sigmas in the same way, while the port row below it shows the mean. On commit 2663eb6, with the written library that build/lib/tt held from an earlier run (it was not rebuilt), the command above printed this max path:

            Cap        Slew       Delay   Variation        Time   Description
    --------------------------------------------------------------------------------------------------
       0.002191    0.100000    0.000000                0.000000 ^ A (in)
                   0.100000    0.000000                0.000000 ^ drive/A (sky130_fd_sc_hd__buf_1)
                                           0.000000               sigma
       0.001602    0.033050    0.085832                0.085832 ^ drive/X (sky130_fd_sc_hd__buf_1)
                   0.033050    0.000000                0.085832 ^ iso/A (sky130_fd_sc_hd__lpflow_isobufsrc_1)
                                           0.004789               sigma
       0.010000    0.263967    0.252266                0.338097 ^ iso/X (sky130_fd_sc_hd__lpflow_isobufsrc_1)
                   0.251836    0.000000                0.338097 ^ X (out)

The sigma of 0.004789 ns is the written `ocv_sigma_cell_rise` at the slew at iso/A (0.033050 ns) and the load at X (0.010 pF), and 0.252266 ns is the written `cell_rise` there (0.237899 ns) plus 3 times that sigma. The min path showed a fall sigma of 0.004884 ns. The buffer's rows come from the kit's own tables and are not figures of this project. With `ETCH_LIBERTY_ORDER=kit_last` the same command printed a sigma of 0.000000 on both paths. A scratch run with two isolation buffers in series showed that the Time column and the slack add the mean plus 3 sigma of each arc, and do not combine the sigmas as a root sum of squares.

Switching the mode after a timing update, with a cell defined in two libraries, has been reported to crash OpenSTA 3.1 on this machine. It was tried once with OpenSTA 3.1.0 on commit 4a9904e, in a scratch folder with a 120 s limit and a copy of the design whose SLEEP input was held at 0 by `set_case_analysis`. Both libraries were read in the recipe's order, the path was reported in the scalar mode, and then `sta_pocv_mode` was set to normal and the path reported again. OpenSTA did not crash. It exited with 0 in under 1 s, and the second report showed a sigma of 0.00479 ns and a delay of 0.25227 ns, as a run that sets the mode first does. One run does not rule the crash out, so the recipe still sets the mode first.

tests/reference/statistical_path_check.py runs the recipe twice with `sta -no_init -no_splash -threads 1 -exit`. With the written library read last, sta must exit with 0 and print no Error or Warning line. On both paths the sigma must be above 0 and within 0.5% (or 1e-6 ns, whichever is larger) of the written `ocv_sigma_cell` table interpolated by hand at the path's slew and load, and the delay and the output slew must lie within the same bound of the written mean plus or minus 3 sigma. With the kit's library read last, the sigma must be 0 or missing on both paths, which shows that the check can tell the two orders apart. A missing sta, an empty build/lib/tt, a missing table or a report line it cannot read fails the check, and `--self-test` checks its readers and bounds on canned text. On commit 2663eb6 the check passed 13 of 13 items in 2.1 s to 2.5 s over three runs, and its self-test passed 62 of 62.

## Tests and CI

`./test.sh` runs the GoogleTest suite (pool and cache, parsers, scopes, arcs, tables and the deck cap, held-off devices, the variation model, the regression and its packing, the Liberty reader, the stack finder, model and fit). `.ci/run` installs and builds, runs `./test.sh`, characterises scopes/ci.toml from an empty cache, runs the own checks (among them the stack stage with its held-out widths, and tests/reference/stack_check.py, which calculates each kind of stack figure a second time), runs `signoff run` whole, prints signoff/pending, and prints the time of each step beside its budget. Each planted fault of signoff/etch_sigma.toml builds from a scope file beside it in tests/faults, which names only the faulted cell, corner, arc and edge, so a fault build characterises only what the item it must fail reads.

## Dependencies

| Package | Used for |
|---|---|
| Eigen (libeigen3-dev) | the quadratic form of the variation model |
| GoogleTest (libgtest-dev) | unit tests |
| toml++ (libtomlplusplus-dev) | configuration and scope files |
| nlohmann-json (nlohmann-json3-dev) | stage files and the cache |
| OpenSSL (libssl-dev) | SHA-256 cache keys |
| ngspice 45, Magic, Netgen, OpenSTA, Yosys, signoff | simulation, extraction and sign-off, as installed on the machine |

reports/stack.md is the stack report of the full scope. doc/method.md describes the method, and doc/design_review.rst lists the design review's findings with the test or run that covers each.
