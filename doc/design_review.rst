Design review findings
======================

The architecture was worked through with concrete failing cases in a design review (DR1 to DR15) and in a second review of the plan (SR1 to SR4). The project's own runs found two more cases (P1 and P2). The table gives each case, its severity, the fix as built and what covers it. Where a part is not built yet, the last column names its row in signoff/pending, and where the fix needs a rule, the reason on that row states it. ``.ci/run`` prints those rows at the end of every run.

The figures in the failing cases of DR1 to DR15 and SR1 to SR4 are those the reviews gave. Every other figure comes from ``etch-sigma run --scope scopes/ci.toml`` followed by ``signoff run signoff/etch_sigma.toml``, on the commit that carries this table, unless a note names another run.

.. list-table::
   :header-rows: 1
   :widths: 6 30 8 30 26

   * - ID
     - Failing case
     - Severity
     - Fix as built
     - Covered by
   * - DR1
     - A point whose netlist fails to parse (a width stepped below the model's smallest bin) lets the next measure read the previous plot, and ngspice still exits 0, so a stale value could be cached as a good result. The cache key also took the first line of ``ngspice -v``, which holds only asterisks.
     - high
     - Every point of every generated deck starts with ``destroy all`` (``arc_job`` in src/tables.cpp, the truth table in src/arcs.cpp). Any error line in the log fails the whole job, and nothing of that job is cached (``log_errors`` and ``Pool::run`` in src/pool.cpp). The key takes the ``ngspice -v`` line that names ngspice (``ngspice_version_line``). Width perturbations are not built yet.
     - ``PoolTest.WidthBelowTheBinFailsUncached``, ``PoolTest.VersionLineAndSpiceinitChangeTheKey``, ``PoolLog.ErrorLinesAreFound``, ``PoolLog.CleanLogHasNoErrors`` (tests/unit/test_pool.cpp). Width steps stay inside the bin that ngspice binds (src/bins.cpp, ``ModelBin.*``, ``WidthRoom.*`` and ``ModelBinKit.WidthsAtAndInsideTheirBins`` in tests/unit/test_bins.cpp).
   * - DR2
     - The spatial bench adds a correlated draw as large as the mismatch on top of the kit's own draw, while the model scales the slopes by the mismatch alone, so a correct build would disagree with its bench by about a factor of sqrt 2.
     - high
     - The covariance of the delvto draws is diag(m^2) + diag(c) E diag(c), R is that matrix normalised by the total sigmas sqrt(m_i^2 + c_i^2), and s is scaled by the total sigma (``delvto_covariance``, ``correlation_matrix`` and ``write_sigma`` in src/variation.cpp). The spatial bench injects the correlated part alone on top of the kit's own draw (tests/reference/spatial_bench.py).
     - ``SpatialCovariance.*`` and ``SigmaStage.StudyProfileByHand`` (tests/unit/test_spatial.cpp), the spatial spec rows of ``signoff run``, ``spatial_bench.py --check-covariance`` in the own checks
   * - DR3
     - special_nfet_01v8 carries its mismatch in vth0, voff and toxe of its own model card, so its delvto never varies. A sigma(Vth) taken from the delvto spread would be zero and would drop the latch's devices from its sigma.
     - high
     - sigma(Vth) is the spread of each instance's constant-current Vth (Id = 100 nA W/L at \|VDS\| = VDD) over 2,000 instances in 8 decks of 250 with seeds 1 to 8 (src/devices.cpp). A zero spread is an error (``spread``).
     - ``Spread.SampleSigma`` (tests/unit/test_netlist_kit.cpp), the devices step of ``.ci/run`` on the latch's sizes
   * - DR4
     - The faults planted in the spatial model (R replaced by its inverse, the distance unit off by 1000, one slope's sign flipped) would move one arc's sigma by 1% to 10%, which a Monte Carlo row with a 20% bound cannot see.
     - high
     - tests/reference/recompute_sigma.py calculates every sigma of the study's Liberty files again from sensitivity.json and the KLayout gate centres with NumPy and fails past 0.1%. The three faults are patches in tests/faults, each a ``[[fault]]`` command entry on its own arc of lpflow_isobufsrc_1. No arc of the built cells has a single sign flip that swaps its greatest and least sigma corners.
     - ``signoff run`` faults ``spatial_r_inverse``, ``spatial_distance_unit`` and ``spatial_sign_flip``, the self-test of recompute_sigma.py, recompute_sigma.py in the own checks
   * - DR5
     - The planned CI scope needs about 55 minutes on 2 cores before installs, compiles and the other checks, so CI overruns its 60 minutes, and no step has a budget to show where.
     - high
     - ``.ci/run`` prints each step's time beside the budget table. One bench per cell and corner carries every sigma row of that cell (src/benches.cpp), and one spatial bench per cell and corner every spatial row (tests/reference/spatial_bench.py). The three faults of the spatial model are judged by the second calculation, and their builds compile only the patched file through build/ccache. Race rows are not built yet.
     - The CI run's step table. Race and spatial rows: ``plan:stage:race``, ``plan:stage:spatial``.
   * - DR6
     - A nominal run repeats to the last printed digit, so a noise floor taken from repeated runs is zero, and every parameter is judged, including those whose change is lost in the integration error.
     - high
     - The regression stage compares symmetric slopes, takes the floor from the measure's printed resolution and from the change between two time-step limits of runs at plus and minus 0.01 sigma (since DR11 once for each parameter, cell and corner, scaled to each point's nominal, and with the point's own nominal under both limits), judges a parameter only when its change at 2 sigma is at least 60 floors, and lists the others by name with their change (src/regression.cpp, src/contributions.cpp). Sensitivity decks integrate more tightly than the table decks (reltol 1e-5 against 1e-4), and the regression decks more tightly still (trtol 0.03).
     - ``FitRegression.*``, ``SlopeGate.*``, ``NoiseFloor.*`` (tests/unit/test_regression.cpp), and the regression stage in every CI run, which fails on a miss.
   * - DR7
     - A race row near P = 5% with 1,000 trials sits 2.2 binomial sigmas inside its 30% bound, so a correct model would fail about one such row in twenty, and with a fixed seed the same rows would fail on every run.
     - medium
     - Race rows not built yet.
     - ``plan:stage:race``, ``plan:stage:release-scope``
   * - DR8
     - Magic's .ext gives the lower-left corner of each gate and KLayout gives its centre, so the 10 nm placement cross-check would fail for every device.
     - medium
     - The gate centre is the Magic corner plus L/2 and W/2 along the gate, whose direction comes from the transistor paint at the corner (tcl/placement.tcl, ``gate_centre`` in src/placement.cpp). The placement stage extracts in a scratch folder, build/placement/CELL, and fails naming the device when a count differs or a device has no KLayout gate within 10 nm.
     - ``PlacementKlayout.TenNanometresPassJustPastFails``, ``PlacementCentre.CornerPlusHalfOfLAndW`` and the other tests of tests/unit/test_placement.cpp, the self-test of tests/reference/gds_gates.py, the placement step of ``.ci/run``
   * - DR9
     - The kit's own ss and ff tables are about 11% from ngspice at the median on the extracted netlist, above the 10% reference gate, so those corners would fail the reference check whatever the written tables hold.
     - medium
     - The median is measured for the library and for each cell at tt (reports/kit-median.md). A cell stays in the library while the library's median meets the limit, and a cell whose own median is above 10% is named in the report. The liberty stage writes a cell to build/withheld instead of build/lib while its ``present`` row stands in signoff/pending. ss and ff are not characterised.
     - Reference check of ``signoff run``, ``Withheld.PendingRows`` (tests/unit/test_netlist_kit.cpp), the self-test of scripts/kit_median_report.py. ``etch_sigma:liberty:ss/present``, ``etch_sigma:liberty:ff/present``.
   * - DR10
     - One deck of 2,000 instances takes about 2 GB, so two such decks at once exceed the memory budget of a worker.
     - medium
     - Decks of 250 instances, 8 for each device size and corner (src/devices.cpp).
     - The devices step of the CI run.
   * - DR11
     - A regression deck held 2 runs plus 12 for each parameter stepped both ways and 6 for each stepped one way, one deck for each arc, edge and point, at five points. On commit 06b644c, run stage by stage on 2 cores from an empty cache, the regression took 504 s and the sensitivity stage 378 s of 901 s of characterisation, and the latch's 428 runs a deck would pass the 200-run cap, so the stage would throw.
     - high
     - The slope gate runs at the scope's ``regression_points``: the greatest-slew, greatest-load corner and the middle point in CI and by default, all five in scopes/release.toml (``regression_point`` in src/scope.cpp). The noise floor is measured once for each parameter, cell and corner in one noise deck (``stage_regression`` in src/contributions.cpp), as a share of that deck's nominal, scaled to each point's nominal, and no longer holds the parameter's own slope (``noise_floor`` in src/regression.cpp). Decks are packed by whole parameters under the cap (``pack_parameters``), and every arc deck is checked against the cap (``check_deck_points`` in src/tables.cpp). The sensitivity stage steps a device that an arc holds off at one point only and fails when its slope there passes 1% of the others' (``held_off_devices`` and ``check_held_off`` in src/sensitivity.cpp), and the regression leaves out that device's Vth. Each included file is hashed once a run (``cache_key`` in src/pool.cpp).
     - ``PackParameters.*``, ``NoiseFloor.*`` (tests/unit/test_regression.cpp), ``DeckCap.ExactlyTheCapAndOneOver`` (tests/unit/test_tables.cpp), ``Scope.*``, ``RegressionPoint.*`` (tests/unit/test_scope.cpp), ``HeldOff.*``, ``HeldOffCheck.*`` (tests/unit/test_sensitivity.cpp); the regression and sensitivity stages of the CI run. ``plan:budget:characterisation`` while the step is over 450 s.
   * - DR12
     - The sleep-length fault characterised the whole CI scope again on the one core that ``signoff`` gives a fault build, 504 to 580 s against 360 s.
     - high
     - Each fault build runs on a scope file committed beside it (tests/faults/sleep_length_sigma.toml, tests/faults/sleep_length_arcs.toml): the faulted cell at the faulted corner, and for the sigma fault only the arc and output edge of the row it must fail (``related_pins``, ``output_edges``) and no sweep tables (``device_corners = []``), through the stages that row reads. The mean-table fault runs the tables and liberty stages.
     - The faults check of the CI run, which must still catch ``sleep_length_arcs`` on the arcs check and ``sleep_length_sigma`` on its sigma row. ``plan:budget:faults`` while the step is over 240 s.
   * - DR13
     - The Liberty writer makes every supply of kind "power" a primary_power pg_pin and takes related_power_pin from the last one in port order. lpflow_clkinvkapwr_4 (ports A KAPWR VGND VNB VPB VPWR Y) would name VPWR for A and Y, a rail that none of its devices touches, and write KAPWR as primary power. The decks hold both rails at one voltage, so no simulation would show it.
     - high
     - Each pg_pin's pg_type comes from the kit's Liberty cell group, and each pin's related power and ground pins from the rails that its channel-connected stages reach in the netlist. The two are compared with the kit's group and the stage stops on a difference (src/pins.cpp). KAPWR is written as backup_power and is the related power pin of A and Y. Every supply port has its own source in the decks and benches.
     - ``CellPins.KeepAliveRailInEitherOrder``, ``CellPins.PullUpOnVpwrFailsTheKeepAliveHeader``, ``CellPins.HeaderNamingVpwrFailsTheKeepAliveNetlist``, ``CellPins.PgPinsAgainstTheSupplyRoles`` (tests/unit/test_pins.cpp), lpflow_clkinvkapwr_4 in the CI scope and ``signoff run``
   * - DR14
     - The contribution report named devices X0 to X7 with no definition, gave shares at the middle point only, mixed the thesis's ratio with the variance share (0.618 and 1.0 for one device of lpflow_isobufsrc_1 SLEEP to X fall), counted an Idsat step of a delvto-only model as a second random variable, treated the global field-oxide spread of the loads as local, took the ratio from the tangent of the cubic fit, and would show an eighth of an eight-finger device's share per finger.
     - medium
     - The sigma stage sums each finger's share into its drawn device at every grid point and writes the device's model, W, L, finger count, gate net and role (``drawn_shares``, ``rank_shares`` in src/variation.cpp, ``device_roles`` in src/roles.cpp). reports/contributions.md ranks drawn devices by their share of the written sigma's variance at the middle point and the greatest corner. The thesis's ratio comes from a straight line over the fit levels and covers the Vth parameters alone (``ParameterResult::linear`` and ``ParameterRuns::local`` in src/regression.cpp); the cubic column serves the slope gate only. Width and load steps are reported apart as sensitivities with their source. ``etch-sigma explain`` gives mean, sigma and ranked shares at any point of an arc's grid (src/explain.cpp).
     - ``DrawnShares.*``, ``RankShares.*``, ``SigmaStage.*`` (tests/unit/test_variation.cpp), ``FitRegression.LinearRatioMatchesAHandFit`` (tests/unit/test_regression.cpp), ``Roles.*`` (tests/unit/test_roles.cpp), ``Explain.*`` (tests/unit/test_explain.cpp), tests/reference/explain_check.py and tests/reference/share_check.py in the own checks of the CI run
   * - DR15
     - special_nfet_01v8 varies vth0, voff and toxe per instance. A delvto step equal to its constant-current Vth spread (32.8 mV, mostly voff) moves Idsat by 4.40% where the kit's own draw moves it by 3.15%, so the latch's sigma would come out about 9% high on SLEEP_B to Q rise, inside the Monte Carlo bound, and its devices would rank too high.
     - high
     - Each random variable that the kit draws for a model is stepped alone by its own sigma and is its own entry of s: delvto for nfet_01v8 and pfet_01v8_hvt, and vth0, voff and toxe of special_nfet_01v8, read from the model card that the corner includes (``card_draws``, ``listed_card_draws`` in src/mismatch.cpp) and applied with ``altermod`` on each instance's own model copy. The devices stage accepts a device class only when the steps' root sum of squares reproduces sigma(Vth) and sigma(Idsat) of the 2,000-instance run within 5%, and fails naming the model otherwise (``check_variables``).
     - ``VariablesCheck.*``, ``CardVariables.*``, ``CardMismatchKit.*`` and ``RandomVariables.*`` (tests/unit/test_mismatch.cpp), the devices step of ``.ci/run`` on the latch's sizes, the latch's sigma rows in ``signoff run``
   * - SR1
     - Nothing read the sigma tables back from the written Liberty files, so a writer that exchanged rise and fall sigma, the slew and load axes, or the units would still pass.
     - high
     - ``etch-sigma benches`` takes each row's sigma, slew and load from the written .lib through a separate reader (src/libread.cpp), for rise and fall, at the middle grid point and at one point off the diagonal (slew index n/4, load index 3m/4).
     - ``LibertyRead.ExchangedAxesReadAlike``, ``LibertyRead.UnitsGiveSameSiValues``, ``LibertyRead.RiseAndFallKeptApart``, ``LibertyRead.ReadsPointOffDiagonal`` (tests/unit/test_libread.cpp)
   * - SR2
     - Latch setup and hold found at the first correct capture would be optimistic, and nothing would check them against a second measurement.
     - high
     - Setup, hold and pulse width are searched on correct capture with a limit on the output (src/constraints.cpp, ``judge_run``): setup and pulse width pass only when Q stores the new level and its delay is at most 10% over the relaxed run's, hold only when Q keeps its old level with an excursion of at most 10% of the swing, because a passing hold run has no output transition to push out. The search keeps a bracket to 0.01 ps (``BoundarySearch``). tests/reference/constraint_sweep.py sweeps the skew or width in 0.1 ps steps at one setup, one hold and one pulse-width point with its own deck and rule and must agree within 0.5 ps.
     - ``ConstraintRule.*``, ``BoundarySearch.*`` and ``ConstraintLiberty.*`` (tests/unit/test_constraints.cpp), ``constraint_sweep.py`` in the own checks of ``.ci/run``, setup, hold and pulse width in the arcs check of ``signoff run``
   * - SR3
     - The race probability does not say which order counts as a swap, and the absolute value in ``P = Phi(-|mu_d + tau - mu_s| / sigma_diff)`` caps P at 50%, so a pair that swaps more often than not would be reported wrongly.
     - medium
     - Not built yet.
     - ``plan:stage:race``
   * - SR4
     - The check that DR2's fix proposed compares the bench's injected covariance with the model's whole covariance, which includes the kit's mismatch. A bench that injects that whole matrix on top of the kit's own draw would count the mismatch twice and still pass.
     - high
     - The bench injects the Cholesky factor of diag(c) E diag(c) alone as delvto offsets on top of each instance's own mismatch draw (tests/reference/spatial_bench.py). Its self-test checks that matrix against a hand case, and ``--check-covariance`` checks apart that the matrix plus diag(m^2) equals the covariance that the sigma stage wrote.
     - The self-test of spatial_bench.py in ``./test.sh``, ``spatial_bench.py --check-covariance`` in the own checks
   * - P1
     - The constant-current \|Vth\| of pfet_01v8_hvt moves only 0.91 V per volt of delvto (nfet_01v8 1.01 to 1.02), so a delvto step equal to sigma(Vth) would understate every PMOS slope by about 9%.
     - medium
     - The devices stage measures the gain on a nominal device, and the sensitivity stage steps delvto by sigma(Vth) divided by the gain (``delvto_gain`` in src/devices.cpp, ``delvto_per_sigma_v`` in build/devices/\*.json).
     - ``DelvtoGain.Limits`` (tests/unit/test_netlist_kit.cpp), the sigma spec rows of ``signoff run``
   * - P2
     - The stack model's drive coefficient at a held-out width of lpflow_isobufsrc_1 X2+X0 was 6.66% off the direct run at 1.625 um at tt (12.4% at ff, and the series coefficient 8.35% at 2.375 um at ff), and the stage compared the model with its second calculation but never with the 5% limit for points that a fit never saw.
     - high
     - The held-out widths are an accuracy gate: the delay ratio, the delay, and the series, drive and load coefficients must each lie within 5% of the direct run (a delay may instead lie within 2 ps), a stack and corner that miss are printed as a miss and fail the stage (``held_out_misses``, ``stack_gate_failures`` in src/stack.cpp). The model fits f_s, f_d, a combining exponent q and a fixed part T0 to the delays and both coefficients together, with K of equation 3.19 (``fit_stack``).
     - ``HeldOutGate.*`` and ``StackFit.*`` (tests/unit/test_stack.cpp), the stack stage and tests/reference/stack_check.py in the own checks of ``.ci/run``

Notes
-----

DR1
   ``PoolTest.WidthBelowTheBinFailsUncached`` runs a deck whose second point steps an nfet_01v8 from 0.42 um to 0.40 um with ``alterparam`` and ``reset``, below the model's smallest bin at L = 0.15 um. The same deck at 0.42 um passes and is cached. The stepped deck must fail on an error line, its kept log must hold "could not find a valid modelname", and it must add no cache entry. The test needs PDK_ROOT, which the set-up script requires. The regression stage reads each device's bins from the model cards. ngspice 45 binds a size within 1 nm of either end of a card to that card and, where two cards hold it, to the one defined last, so pfet_01v8_hvt at 1 um sits at the top of its bin and is stepped downward only, while nfet_01v8 and pfet_01v8_hvt at 0.42 um are stepped upward only.

DR3
   The devices stage measures special_nfet_01v8 (W = 0.36 um) like every other device: at tt its constant-current sigma(Vth) is 32.77 mV and its sigma(Idsat) 3.15% over 2,000 instances. Since DR15 it is stepped through its own card parameters, not as a delvto step.

DR5
   The budgets that ``.ci/run`` prints are those for 2 cores: 6 minutes for installs and build, 1 for unit tests, 4 for sigma(Vth), 7.5 for characterisation, 4 for the liberty, logic, arcs and reference checks, 12 for spec rows, 4 for faults and 4 for the own checks, 42.5 in all (characterisation and faults were 15 and 6 until DR11 and DR12). The step times are printed for the machine that runs CI, and an overrun does not fail the run. Because every sigma row of a cell reads one bench, ``signoff`` simulates each sample once for all of them.

DR6
   In the regression decks the step sequence is set by the truncation error, not by the longest step. Runs at plus and minus 0.01 sigma with 20 and with 40 steps over the window printed the same seven digits, so a floor taken from them was the printed resolution alone, and parameters whose change was lost in the integration error were judged (95 misses on the CI scope). The second time-step limit of the noise runs therefore halves the truncation tolerance (trtol 0.015 against 0.03). The floor was first the spread of the four runs; since DR11 it is the change between the two limits at each level, measured once for each parameter, cell and corner, because the spread also held 0.02 sigma of the parameter's own slope. With only a linear column the fit then still missed on 14 parameter and point pairs whose response is cubic over 2 sigma (worst 9.8%, vth:X7 of lpflow_inputiso1n_1, A to X fall at 1.5 ns slew), so each parameter stepped both ways has a k^3 column beside its linear one.

   The architecture asks for a 1 ps longest step in sensitivity decks. One 81-point table deck run at a fixed 1 ps step took 30 s, and the table settings (gear, reltol 1e-4, longest step a twentieth of the window) agreed with it within 0.2% on every delay and transition of that deck. The sensitivity decks use the tighter settings given in the DR6 row instead of the 1 ps step.

DR9
   With the first two cells in the library, the reference check gave a median of 8.2% for lpflow_isobufsrc_1 and 12.1% for lpflow_inputiso1n_1 against the kit's tt tables, 10.24% over all 1,296 entries, above the 10% gate, so lpflow_inputiso1n_1 was withheld. The rise transitions of lpflow_inputiso1n_1 are 15% to 20% slower than the kit's tables at every load. With the five combinational cells the library's median is 9.17% over 2,808 entries (8.04% for the three cells of the CI scope), so lpflow_inputiso1n_1 is written to the library again; lpflow_isobufsrc_8 (15.2%) and lpflow_inputiso1n_1 (12.1%) are the cells above 10% (reports/kit-median.md names its run). The median over every ss and ff corner that the kit ships has not been measured, and the reasons on the ``ss`` and ``ff`` rows say so.

DR10
   One 250-instance deck of nfet_01v8 at W = 0.42 um, run alone with ``ngspice -b``, took about 220 MB and 5 s to 8 s. No test checks the memory of a worker.

DR11
   The latch lpflow_inputisolatch_1 is in the CI scope without its regression and without the sigma of its setup and hold, which take about 950 and 3,200 core-s on their own (``plan:budget:latch-in-ci``); its sensitivity alone, 22 entries over a 7 by 7 grid at about 0.2 core-s a run, is the largest part of what it adds. ``.ci/run`` on a clean clone of commit 5e58acb, pinned to 2 cores with an empty HOME, characterised the CI scope (then two cells) in 395 s against 450 s: tables 16 s, sensitivity 255 s (7,152 runs in 44 decks), regression 122 s (16 decks at the two points and one noise deck for each cell) and the rest under 1 s. The same sources took 479 s on commit d883be0 (sensitivity 307 s, regression 155 s) and 456 s on b93c2ed (sensitivity 287 s, regression 149 s), so the budget is not met reliably and ``plan:budget:characterisation`` stays. The same run on commit 06b644c had taken 860 s, and ``.ci/run`` on 85dcc9b, before the regression left out the Vth of held-off devices, 456 s. A run costs about 0.07 core-s in the sensitivity decks and about 0.12 core-s in the regression decks (trtol 0.03), from the stage times and run counts of that run, so the sensitivity stage is now the larger part, and it grows with the grid and the classes of each cell. The devices step took 135 s and 197 s in those two runs (166 s on 06b644c); against that spread the saving from hashing each included file once a run shows only on a cached re-run, which took 16 s of the first run's 1,165 s on the default scope (README); the issue gives 46 s of 1,081 s before the change. The five-point regression of scopes/release.toml passed on commit 5e58acb (doc/method.md, Regression and contribution ratios). No deck of the CI scope is split today; ``PackParameters.*`` shows the split at the cap.

DR12
   In ``.ci/run`` on a clean clone of commit 85dcc9b on 2 cores, the faults check took 220 s. The sigma fault's build took 99 s on its one core (devices 45 s for the nine decks of the doubled-length nfet at tt, tables 14 s, sensitivity 40 s for the SLEEP to X fall decks), and its row ran 200 samples in 119 s. The mean-table fault's build took 12 s. ``sleep_length_arcs`` was caught on ``arcs:sky130_fd_sc_hd__lpflow_isobufsrc_1/tt/delay/SLEEP-X/fall`` and ``sleep_length_sigma`` on ``spec:lpflow_isobufsrc_1_tt_SLEEP_X_fall_delay_mid``, as before. The library that the sigma fault writes holds the SLEEP to X fall arc alone and says so in its first lines. On commit 5e58acb the same check took 244 s, because the nine mismatch decks took 72 s instead of 45 s (6 s to 10 s a deck against about 5 s), and on d883be0 and b93c2ed 228 s and 220 s, so the 240 s budget is not met reliably and ``plan:budget:faults`` stays.

DR13
   lpflow_clkinvkapwr_4 connects no device to VPWR. The isolation attributes (is_isolation_cell, isolation_cell_enable_pin, isolation_cell_data_pin, power_down_function) are derived from the netlist and the truth table and compared with the kit's cell group in the same way; the latch is not built, and the rule would not mark it, because no level of SLEEP_B holds Q constant.

DR14
   The fix was run on the CI scope (``etch-sigma run --scope scopes/ci.toml``); reports/contributions.md names the commit of the run that made it. The Idsat steps are still simulated, because the slope gate judges their linearity, but they take no ratio. A device held off by an arc has a zero share and is listed as held off in the ratio columns. Shares between grid points are not stored; ``explain`` interpolates each device's variance and normalises the sum.

DR15
   At tt the three card steps of special_nfet_01v8 (W = 0.36 um) reproduce 0.987 of sigma(Vth) and 0.995 of sigma(Idsat), and every delvto class of the latch lies within 0.1% of both (doc/method.md, Random variables of each model, names the run). The sensitivity and sigma stages were run twice on a scope of the latch alone at tt, once with a delvto step for special_nfet_01v8 as before this fix and once with the card steps (the sources of commit b9c98c1). The card steps changed the delay sigma at the middle point by 2.2% on SLEEP_B to Q rise (15.98 ps with the delvto step, 15.63 ps with the card steps) and by less than 0.5% on the other arcs, much less than the 9% that the review estimated. With the card steps, the latch's 16 sigma rows of that scope gave model over Monte Carlo sigma from 0.90 to 1.004 (`signoff run --only spec`).

SR1
   The reader maps each table's axes by the variable names of its template and converts the library's time and capacitance units to SI, so a table written with exchanged axes or in other units reads the same values. Rise and fall tables are kept under their own names.

SR2
   doc/method.md (Setup, hold and pulse width) states the rule and the search. A synthetic run that stores the new level with its delay 12% over the relaxed delay is rejected and one 8% over is accepted, for setup and for pulse width, and a hold glitch just inside and just outside 10% of the swing is judged the same way (``ConstraintRule.*``).

SR3
   The reason on ``plan:stage:race`` holds the rule. A swap must be defined against the order of the input events, P must be computed from the signed difference and may exceed 50%, and the bench must count swaps the same way.

SR4
   The model's covariance is written to the study's sigma.json (``covariance_v2``, over the file's ``devices``), from Magic's gate centres. The bench builds its matrix from the KLayout centres, so the check between them also compares the two coordinate paths.

P1
   The gain is measured with delvto at its nominal value and 20 mV either side. The sign of the gain is negative for pfet_01v8_hvt, whose \|Vth\| falls as delvto rises, and the step takes that sign. A gain whose magnitude lies outside 0.5 to 1.5 stops the run. The sigma spec rows compare the sigma that results with Monte Carlo under the kit's own mismatch.

P2
   The errors before the fix are those of reports/stack.md on commit 95f49dd (full scope). After it, the worst held-out error of any quantity is 2.26% (the series coefficient of lpflow_isobufsrc_1 X2+X0 at 1.625 um at ff), in reports/stack.md, made by ``etch-sigma stack --scope scopes/full.toml`` on commit 941c824 at tt, ss (ss_100C_1v60, the slow corner that config/kit.toml names until the slow and fast corners are built) and ff.
