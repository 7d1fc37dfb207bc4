# Method

etch-sigma gives every timing arc a mean delay and transition table and an LVF sigma table on the same slew and load grid. The sigma comes from a linear model of local mismatch. The threshold voltage of each device is moved alone by plus and minus one sigma of its mismatch, the arc's response gives one slope per device, and the slopes are combined with the correlation matrix of the devices' threshold deviations. The mean tables and the slopes are both measured with the arc deck template (decks/arc.sp) and see the same netlist, thresholds and stimulus.

Only threshold mismatch enters the sigma tables at present.

## Device tables

The devices stage sweeps every device type and size of the six extracted netlists alone, with its own DC sources, at each device corner and at -40, 25 and 100 C (the corners' own temperatures are among them). NMOS is swept with positive gate and drain voltages and PMOS with negative ones, with source and body at 0 V, and every PMOS value is stored as a magnitude.

| Quantity | Axes | How it is measured |
|---|---|---|
| id_a | temp_c, vds_v, vgs_v | one two-source DC sweep, 0 to VDD in 50 mV steps on both terminals |
| cgg_f | temp_c, vds_v, vgs_v | the operating point's @m[cgg], saved during the same sweep |
| vth_v | temp_c, vds_v | the constant-current threshold (Id = 100 nA W/L) at each VDS above 0, from a 2 mV gate sweep |
| idsat_a | temp_c | Id at VGS = VDS = VDD |

A sweep whose point count is not the grid's, or whose Idsat is not positive, stops the run, because either means that a source or terminal is wrong. Lookup (`etch-sigma device-lookup`) interpolates multilinearly over the table's axes. Every axis must be strictly increasing, a point outside any axis is an error that names the axis and value, and the top end of each axis lies inside the table.

## Threshold mismatch of a device

sigma(Vth) is measured for every device type and size in the inventory (build/inventory.json) at every corner of the scope, from the kit's own statistical models. The devices stage runs 8 decks of 250 instances each (2,000 instances in all, seeds 1 to 8) under the mismatch section of the kit's model library (`tt_mm` at tt, which sets MC_MM_SWITCH = 1).

The threshold of each instance is its constant-current Vth, the gate voltage at which the drain current reaches 100 nA × W/L with |VDS| = VDD. It is read from a DC sweep of the gate in 2 mV steps at the corner's temperature. PMOS thresholds are stored as magnitudes. sigma(Vth) is the sample standard deviation of the 2,000 values. The same sweeps give each instance's Idsat at |VGS| = |VDS| = VDD, and sigma(Idsat) is their standard deviation. A spread of zero stops the run with an error, because it means that the mismatch models did not vary the device.

The threshold is measured rather than taken from each instance's delvto draw because not every model carries its mismatch in delvto. special_nfet_01v8, which the latch uses, varies vth0, voff and toxe of its model card, and its delvto stays at the nominal value in every instance.

The flow applies mismatch as a delvto step, and a change of delvto does not move the constant-current threshold by the same amount. The devices stage therefore measures the gain d|Vth|/d(delvto) on one nominal device, with delvto at its nominal value and 20 mV either side of it. The sensitivity stage then steps delvto by sigma(Vth) divided by the gain, which moves |Vth| by one sigma for every model. The gains at tt in the CI scope (`etch-sigma run --scope scopes/ci.toml`) are listed below.

| Model | Threshold magnitude change per volt of delvto |
|---|---|
| nfet_01v8 (W = 0.42 um and 0.65 um) | 1.01 to 1.02 |
| pfet_01v8_hvt (W = 0.42 um and 1 um) | -0.91 |

A positive delvto lowers |Vth| of pfet_01v8_hvt, hence the negative sign. A gain whose magnitude lies outside 0.5 to 1.5 is an error, because it means that the step did not reach the device. Each device file (build/devices/TYPE_wW_lL.json) holds `sigma_vth_v`, `vth_per_delvto` and `delvto_per_sigma_v` for each corner.

### Random variables of each model

The sensitivity stage steps the random variables that the kit's mismatch model itself draws for a device, each alone by its own sigma, and each enters the slope vector s as its own entry (design review DR15). nfet_01v8 and pfet_01v8_hvt draw one delvto term per instance, so their one variable is the delvto step above. special_nfet_01v8 draws vth0, voff and toxe on its model card. `card_mismatch` in config/kit.toml lists these parameters for each model that draws on its card. The devices stage reads each one's sigma from the card that the corner's model file includes for the device's W and L, as slope / sqrt(l w mult) times the card's factor with mult = 1, and it stops when the card draws a parameter that the list lacks or the list names one that the card does not draw. Each instance of a subcircuit gets its own copy of such a model (named like `xdut.x3:sky130_fd_pr__special_nfet_01v8__model.1`), and `altermod` on that copy moves that device alone.

A device class is accepted only when its steps reproduce the 2,000-instance run. On one nominal device, each variable is stepped by plus and minus one sigma, and the root sum of squares of the symmetric changes of the constant-current Vth and of Idsat must each lie within 5% of sigma(Vth) and sigma(Idsat) of the mismatch decks. The devices stage fails otherwise and names the model, size, corner and both ratios. For the delvto models the Vth ratio is close to one by construction, because the step is sigma(Vth) over a gain measured on the same device, so there the Idsat ratio is the independent part of the check. Each device file holds `random_variables` (name, whether it is on the card, the one-sigma step and the two changes) and `variables_check` for each sigma corner.

| Device at tt | Variables | Steps over sigma(Vth) | Steps over sigma(Idsat) |
|---|---|---|---|
| nfet_01v8, W = 0.42 um | delvto | 0.9998 | 1.0007 |
| nfet_01v8, W = 0.65 um | delvto | 1.0000 | 1.0004 |
| pfet_01v8_hvt, W = 0.42 um to 1 um | delvto | 0.9999 to 1.0002 | 1.0001 to 1.0006 |
| special_nfet_01v8, W = 0.36 um | vth0 (14.44 mV), voff (30.12 mV), toxe (0.0615 nm) | 0.9870 | 0.9945 |

The values come from the devices step of `.ci/run` on a clean clone of commit c7e51b5 (the CI scope's device sizes, which include the latch's). The 2,000-instance run gave special_nfet_01v8 a sigma(Vth) of 32.77 mV and a sigma(Idsat) of 3.15%. Its three variables move the constant-current Vth by 14.75 mV, 25.14 mV and 14.03 mV and Idsat by 1.93%, 0.00% and 2.47%, so voff, a weak-inversion parameter, carries most of the threshold spread and none of the drive. A single delvto step equal to sigma(Vth) would move Idsat by 4.40%, which is why the latch is not stepped that way.

## Arc slopes

The devices of a cell are grouped into classes of electrically identical devices, which have the same model, W and L, the same gate and body nets and the same pair of source and drain nets. One representative of each class is perturbed, and its slope is reused for every finger of the class. In lpflow_isobufsrc_1, lpflow_inputiso1n_1 and lpflow_inputiso0p_1 each class holds one device. The 36 devices of lpflow_isobufsrc_8 fall into six classes (four of eight fingers and two of two), and the 10 devices of lpflow_clkinvkapwr_4 into two (six pull-up fingers on KAPWR and four pull-down fingers). tests/reference/second_simulation.py steps each of the four pull-down fingers of lpflow_clkinvkapwr_4 alone at the middle point of the edge where the class moves the delay most, and checks that every finger's slope is the class's and that their root sum of squares is the class slope times the square root of four, each within 2%.

For each arc, output edge and grid point, the sensitivity deck runs the side state that the mean table chose at that point. It runs the point twice for each class, with the representative's delvto at its nominal value plus and minus the step above; the central difference needs no nominal run, so none is made. The nominal delvto of every perturbed device is read at the start of the deck, because it is not zero for every device, and it is restored after each point. The slope of class c is the central difference

```
s_c = (d(+1 sigma) - d(-1 sigma)) / 2
```

in ns per sigma of |Vth|, and the transition slope is formed the same way. A positive slope means that the arc slows down as the device's |Vth| rises.

A device that an arc holds off is not stepped at every point. A device is held off when the switching input can reach neither its gate net nor any net that feeds that gate (a net is reached through the gate of a device whose drain or source it is, and through any channel that touches a reached net, whatever that channel's gate), and when the switch-level value of its gate under the side state turns it off (an nfet's gate low, a pfet's gate high). Such a device carries only leakage through the arc, so its Vth moves the delay through its subthreshold current alone. Its slope is written as zero. The rule is checked where it is used: at the middle grid point of each arc, edge and side state (or at the first point of that state when the middle point takes another state) the held-off classes are stepped as well (`held_off` in sensitivity.json). A held-off class whose delay or transition slope there exceeds 1% of the root sum of squares of the stepped classes' slopes, that is 0.01% of the arc's variance, is not left out: a second round of decks steps it at every other point of that arc, edge and side state, sensitivity.json marks it `stepped_everywhere`, and the regression stage keeps its Vth. The stage fails only when such a class was not stepped. In lpflow_isobufsrc_8 the eight output pull-down fingers X0 (gate a_123_297, drain at X) are held off in SLEEP to X fall with A at 1, but their slope is 4.68% of the others' in the transition at the middle point (`etch-sigma run --scope scopes/full.toml` on commit c46f5d9), so they are stepped everywhere there; an off device whose drain is the output moves the transition through its capacitance at X. In lpflow_isobufsrc_1 and lpflow_inputiso1n_1 the rule holds off X3 of lpflow_isobufsrc_1 in its A arcs, X1 and X5 in its SLEEP arcs, X0 and X6 of lpflow_inputiso1n_1 in its A arcs and X7 in its SLEEP_B arcs, and every check passes. Leaving out the nominal run and the held-off classes took the sensitivity runs of the CI scope, when it held lpflow_isobufsrc_1 and lpflow_inputiso1n_1 alone, from 9,720 to 7,152 (counted from the two cells' classes and 81-point grids). The regression stage leaves out the Vth of the same devices at its points, and steps their width and the loads of their nets; in the CI run on commit 85dcc9b, which still stepped them, no such Vth was judged at either point (its change at 2 sigma stayed under 60 floors). tests/reference/second_simulation.py simulates each held-off class of one arc at the middle point with its own deck.

The sensitivity decks integrate more tightly than the table decks, because a slope is a small difference of two delays.

| Deck | Options | Longest time step |
|---|---|---|
| Mean tables | klu, gear, reltol 1e-4, chgtol 1e-16, trtol 0.15 | a twentieth of the point's window |
| Sensitivity | klu, gear, reltol 1e-5, chgtol 1e-16, trtol 0.15 | a twentieth of the point's window |

## Arc sigma

Let x_i be the threshold deviation of device i divided by its sigma(Vth), so that every x_i has unit variance, and let R be the correlation matrix of the x_i. To first order the arc delay is d = d0 + sum_i s_i x_i with the slopes above, and its sigma is

```
sigma^2 = s^T R s
```

The kit_mismatch profile (config/variation/kit_mismatch.toml, `correlated_ratio = 0`) gives R = I, because the kit's mismatch models draw every instance independently. sigma^2 is then the sum of the squared slopes, one term for each device. A profile with a correlated part is a study, written apart from the libraries (Spatial correlation study, below).

### Derivation

Let v be the vector of threshold deviations in volts and g_i = dd/dVth_i the slope per volt, so that d = d0 + g^T v to first order. For a constant vector a and a random vector x,

```
Var(a^T x) = E[(a^T (x - E x))^2]
           = a^T E[(x - E x)(x - E x)^T] a
           = a^T Cov(x) a
```

The deviations have Cov(v)_ij = R_ij sigma_i sigma_j, which is Cov(v) = D R D with D = diag(sigma_1, ..., sigma_n). Hence

```
Var(d) = g^T D R D g = (D g)^T R (D g) = s^T R s,   s = D g
```

s_i = sigma_i g_i is the change of delay for a one-sigma step of device i, which is what the central difference measures.

### Share of each device

The share of device i in the arc's variance is

```
share_i = s_i (R s)_i / sigma^2
```

The shares sum to s^T R s / sigma^2 = 1. For R = I, (R s)_i = s_i and the share is s_i^2 / sigma^2, which cannot be negative. Under correlation a share can be negative when a device's slope opposes the correlated sum of the others.

A drawn device with several fingers is extracted as one instance a finger, and each finger draws its own mismatch, so each finger is its own entry of s with the slope of its class. The share of the drawn device is the sum of its fingers' shares, wherever they stand in the netlist, and the report ranks drawn devices, never single fingers. With four fingers of slope s each, the device's variance is 4 s^2, not s^2 and not 16 s^2. The sigma stage writes each drawn device's delay and transition share at every grid point to sigma.json (`delay_shares`, `transition_shares`), with the device's instances, model, W, L, finger count, gate net and role (`drawn_devices`). The device with the largest delay share at the middle point is named in a comment on each arc of the Liberty file.

The role is derived from the netlist graph (src/roles.cpp). Devices are grouped into channel-connected stages with the supply rails cut, a stage is named by what it drives (the output stage, an input inverter, a NAND or NOR from the series and parallel structure of its networks), and a device is named by its gate signal, its network (pull-up or pull-down), whether it sits in a series stack, and its stage, for example "SLEEP pull-down of the output NOR (X)".

### Sigma and shares between grid points

`etch-sigma explain CELL PIN OUTPUT EDGE --slew S --load C` prints an arc's mean, sigma and ranked shares at any point inside the grid, in the units of the kit's Liberty header for the corner (`--corner`, tt by default). Mean and sigma are bilinear in the grid cell around the point, as a timer reads the written tables. The share of a device is its variance, share times sigma^2 at each of the four surrounding grid points and bilinear between them, over the sum of all devices' variances there. The shares therefore sum to 1 and equal the stored shares at a grid point, while their sum of variances differs slightly from the square of the bilinear sigma between grid points. A point outside the grid is an error that names the axis. tests/reference/explain_check.py compares every printed figure with the written Liberty and sigma.json at the middle point of each arc and edge of lpflow_isobufsrc_1 at tt, and with a hand interpolation of both files at a point off the grid in the last interval of both axes.

### The form with the inverse of R

"Relationship between manufacturing variation and error rate in a time-domain minimum-distance search associative memory", section 4.2, writes the variance as sigma_t^2 = sigma_1 R_1^-1 sigma_1 (equation 4.6). This agrees with s^T R s only when R = I. Take two devices with s = (3, 2) ps and a correlation of 0.5:

```
R    = [ 1    0.5 ]          R^-1 = (1 / 0.75) [  1    -0.5 ]
       [ 0.5  1   ]                            [ -0.5   1   ]

s^T R s    = 9 + 4 + 2 (0.5)(3)(2) = 19   ps^2    sigma = 4.36 ps
s^T R^-1 s = (9 + 4 - 6) / 0.75    = 9.33 ps^2    sigma = 3.06 ps
```

Writing x2 = 0.5 x1 + sqrt(0.75) z, with z independent of x1, gives d - d0 = 4 x1 + 1.73 z, whose variance is 16 + 3 = 19 ps^2. The inverse form gives less than the uncorrelated value of 13 ps^2, although two deviations that are positively correlated and push the delay the same way must raise it. As the correlation approaches 1, the true sigma approaches 5 ps while R has no inverse. The shares in this example are 12/19 = 0.63 and 7/19 = 0.37, since R s = (4, 3.5).

### Difference of two arcs

For two arcs with slope vectors s1 and s2 over the same devices, d1 - d2 = (s1 - s2)^T x plus a constant, so

```
Var(d1 - d2) = (s1 - s2)^T R (s1 - s2) = V1 + V2 - 2 s1^T R s2
```

A device that both arcs pass through with the same slope drops out. For two paths that share no device, order x as (x_a, x_b) with s1 = (a, 0) and s2 = (0, b):

```
Var(d1 - d2) = a^T R_aa a + b^T R_bb b - 2 a^T R_ab b
             = V1 + V2 - 2 rho sqrt(V1 V2)
rho = a^T R_ab b / sqrt(V1 V2)
```

rho is the correlation of the two path delays. With R = I and no shared device, rho = 0 and the variances add. The difference variance printed in the same section (equation 4.12) does not reduce to V1 + V2 at zero correlation and is not used. The race report, which will use this variance, is not built yet.

## Spatial correlation study

The spatial_study profile (config/variation/spatial_study.toml) adds to each device's threshold a correlated component as large as the kit's own mismatch, correlated over the distance between gate centres. It is a study point chosen so that R, the distance unit and the sign of each slope change the answer, not a property of sky130, whose mismatch models draw every instance independently. Its sigma tables are written to Liberty files of their own, build/study/spatial_study/CORNER/CELL.lib, beside the same mean tables, and never to build/lib. You add it to a scope with `study_profiles = ["spatial_study"]`. A scope's own `profile` must not be a study profile.

| Key | Value | Meaning |
|---|---|---|
| `correlated_ratio` | 1 | c_i / m_i |
| `lambda_um` | 1 | correlation length |
| `study` | true | written under build/study only |

### Gate placement

`etch-sigma placement` extracts each cell's layout from the kit's GDS with Magic (tcl/placement.tcl) in a scratch folder, build/placement/CELL, because `extract all` writes the .ext beside the layout. A device record of the .ext gives the gate's lower-left corner, W and L in the file's units (5 nm for sky130A, from the `scale` line and the extract style's lambda). The gate centre is that corner plus L/2 and W/2 along the gate, whose direction comes from the transistor paint that Magic selects at the corner. W and L times the unit must equal the netlist's within 1 nm. Devices are matched to netlist instances by model, W, L, gate net and the source and drain nets, and identical fingers in order of x, then y. The stage writes build/cells/CELL/placement.json in um with the netlist's instance names.

A second reader, tests/reference/gds_gates.py, takes every poly (66/20) and diffusion (65/20) overlap of the same cell in the kit's GDS through KLayout and writes its centre to build/cells/CELL/gds_gates.json. The counts must agree and every Magic device must have a KLayout gate within 10 nm, or the stage fails naming the device. On lpflow_isobufsrc_1 and lpflow_inputiso1n_1 the largest distance is 0 nm, and in one run of the stage on all six cells of the family (a scratch scope with stand-in grid files for the four cells that have none yet) it was under 1e-12 nm. The sigma stage uses the Magic centres. The spatial benches and the second calculation use the KLayout centres, naming each KLayout gate after the Magic device within 10 nm of it, so that the model and its references share no coordinate arithmetic.

### Model

Let v_i be the delvto deviation of instance i in volts, with the same sign convention for nfet and pfet. The kit's mismatch gives it an independent part of sigma m_i = |delvto step| of its class, the delvto change that moves |Vth| by one sigma(Vth) (Threshold mismatch of a device). The study adds a correlated part of sigma c_i = ratio m_i whose correlation between instances at distance d_ij is E_ij = exp(-d_ij / lambda). The two parts are independent, so

```
Sigma = Cov(v) = diag(m^2) + diag(c) E diag(c)
R_ij  = Sigma_ij / (sigma_i sigma_j),   sigma_i = sqrt(m_i^2 + c_i^2)
s_i   = g_i sigma_i,                    g_i = slope_i / step_i
```

g_i is the arc's slope per volt of delvto, the measured slope per step divided by the signed step. By the derivation under Arc sigma, Var(d) = g^T Sigma g = s^T R s, so the total sigma scales s while R carries only the correlation. Scaling s by m_i alone while R_ij = E_ij / 2 would give A + B/2 where the bench gives 2A + B, with A the independent and B the correlated sum, short by about sqrt 2 (design review DR2). With c = m every R_ii is 1 and R_ij = E_ij / 2, and a lone device's sigma grows by sqrt 2. The kit profile is the case c = 0, where R = I and s_i = ±slope_i, so one code path serves both (`delvto_covariance`, `correlation_matrix` and `write_sigma` in src/variation.cpp). As lambda goes to 0, E goes to I and R to the identity.

Each finger of a drawn device is its own entry of s at its own gate centre, with its class's slope. The study's sigma.json (build/study/spatial_study/cells/CELL/CORNER/sigma.json) also holds the gate centres, the covariance `covariance_v2` over its `devices` and the total sigmas.

### Difference of two arcs under spatial R

With the study's covariance the difference variance of Difference of two arcs becomes

```
Var(d1 - d2) = (g1 - g2)^T Sigma (g1 - g2)
             = sum_i m_i^2 (g1_i - g2_i)^2 + sum_i sum_j c_i c_j E_ij (g1_i - g2_i)(g1_j - g2_j)
```

The first sum is the kit's and drops every device that both arcs pass through with the same slope. The second couples devices that are near each other, so two arcs with no device in common are no longer independent. On lpflow_isobufsrc_1 at tt at the middle point (0.16 ns, 0.011 pF), A to X fall runs through X1 and X5 and SLEEP to X fall through X3, 0.42 um from X5. Under the kit profile their covariance is 0.015 ps^2 and sigma_diff is 7.64 ps, the root sum of squares of 5.47 and 5.34 ps. Under the study the sigmas are 7.26 and 7.56 ps, the covariance 7.09 ps^2 (rho = 0.13) and sigma_diff 9.78 ps, where independent arcs would give 10.48 ps.

### Sigma under both profiles

Delay and transition sigma at the middle grid point (0.16 ns, 0.011 pF) at tt, from .ci/run on a clean clone of commit f22bfea (2 cores, empty HOME):

| Cell | Arc | Edge | Delay, kit (ps) | Delay, study (ps) | Ratio | Transition, kit (ps) | Transition, study (ps) | Ratio |
|---|---|---|---|---|---|---|---|---|
| lpflow_isobufsrc_1 | A to X | rise | 10.10 | 13.99 | 1.38 | 4.39 | 7.13 | 1.62 |
| lpflow_isobufsrc_1 | A to X | fall | 5.47 | 7.26 | 1.33 | 2.20 | 3.04 | 1.38 |
| lpflow_isobufsrc_1 | SLEEP to X | rise | 4.45 | 7.27 | 1.63 | 4.39 | 7.14 | 1.62 |
| lpflow_isobufsrc_1 | SLEEP to X | fall | 5.34 | 7.56 | 1.42 | 0.53 | 0.76 | 1.44 |
| lpflow_inputiso1n_1 | A to X | rise | 9.79 | 13.50 | 1.38 | 2.82 | 3.99 | 1.41 |
| lpflow_inputiso1n_1 | A to X | fall | 8.33 | 11.68 | 1.40 | 2.19 | 2.98 | 1.36 |
| lpflow_inputiso1n_1 | SLEEP_B to X | rise | 6.42 | 8.57 | 1.34 | 2.83 | 3.99 | 1.41 |
| lpflow_inputiso1n_1 | SLEEP_B to X | fall | 11.99 | 16.64 | 1.39 | 2.20 | 2.98 | 1.36 |

A ratio of sqrt 2 = 1.41 is that of one dominant device or of devices far apart. Above it, nearby devices push the delay the same way per volt of delvto (SLEEP to X rise of lpflow_isobufsrc_1 runs through the series pull-ups X2 and X0, 0.36 um apart, whose slopes share a sign). Below it, they push it opposite ways.

### Second calculation and planted faults

tests/reference/recompute_sigma.py calculates every sigma of the study's Liberty files again at every grid point, from sensitivity.json and the KLayout gate centres, as sqrt(g^T Sigma g) with NumPy, without R or the total sigmas. It fails, naming the arc and point, where the written value differs by more than 0.1%, and `.ci/run` runs it among the own checks. Three planted faults of the model are patches in tests/faults that `signoff` applies to a copy of the project. tests/faults/spatial_rebuild.sh compiles the copy and writes lpflow_isobufsrc_1's sigma and study Liberty again (tests/faults/spatial_faults.toml), and each fault's command runs the second calculation on one arc.

| Fault | Patch | Arc it is judged on | Largest change there |
|---|---|---|---|
| R replaced by its inverse in the quadratic form | spatial_r_inverse.patch | A to X fall | delay 16.6% (0.55 ns, 0.068 pF: 23.51 ps written, 20.17 ps correct), transition 26.6% |
| Gate distance 1000 times too long in the correlation builder | spatial_distance_unit.patch | SLEEP to X rise | delay 13.8% (0.55 ns, 0.05 pF: 23.46 ps written, 27.22 ps correct), transition 13.4% |
| The first instance's slope (X0) negated in the assembly of s | spatial_sign_flip.patch | A to X rise | delay 25.8% (0.01 ns, 0.068 pF: 23.70 ps written, 31.94 ps correct), transition 30.6% |

The changes are those that each fault's command printed in `signoff run` of that run, as the written (faulted) sigma against the second calculation. Each arc is the one where that fault moves the study's sigma most, except that the distance fault, whose largest change (14.0% on the transition, by the same calculation on that build with every distance multiplied by 1000) is also on A to X rise, is judged on its next arc so that each fault has an arc of its own. All 48 spatial rows met their bounds in that run, with model over Monte Carlo sigma from 0.80 to 1.08 and a median of 0.98 (reports/sigma-ratio-spatial.md). Under the kit profile R = I and none of the three changes anything. The sign flip was meant to be judged on a table whose greatest and least sigma corners swap under it. `python3 tests/reference/recompute_sigma.py --sign-flips --scope scopes/ci.toml` flips each instance of each built cell in turn and reports, for each of the 16 delay and transition tables, whether its greatest and least corners swap and the largest change. On the build of .ci/run on a clean clone of commit f22bfea (2 cores, empty HOME) no flip swaps them, because one device dominates each table's corners, so the fault is judged on the arc of its largest change (changes in the table above).

## Regression and contribution ratios

`etch-sigma regression` asks which transistor, and which property of it, moves each arc. At the scope's regression points, for every arc and output edge, it steps each parameter alone and measures delay and transition. The CI and default scopes name two fixed points of each arc: the greatest-slew, greatest-load corner of the grid, where the cubic responses were found, and the middle point. The release scope (scopes/release.toml) names all four corners and the middle point; its regression stage, run on commit 5e58acb after the default scope on 2 cores (42 decks, 18 of them cached), judged 685 parameter, point and measure triples and passed, the worst unseen-level slope 4.52% from the fit (idsat:X0 of lpflow_inputiso1n_1, SLEEP_B to X rise delay at the least-slew, greatest-load corner).

| Parameter | Step of one sigma | Sigma from |
|---|---|---|
| vth:Xn | delvto moving \|Vth\| by sigma(Vth), as in the sensitivity decks | the device file at the corner |
| vth:Xn:PARAMETER | a card parameter of special_nfet_01v8 (vth0, voff, toxe) by its own sigma, through `altermod` | the model card, as in the sensitivity decks |
| idsat:Xn | a width change of W sigma(Idsat)/Idsat, through `alterparam` and `reset` on a parameterised copy of the netlist | sigma(Idsat) of the device file; Idsat is taken as proportional to W, which the device tables bear out within 3% |
| load:NET | an added capacitor of load_sigma_rel times the net's extracted capacitance, through `alter` | the variation profile, which names its source |

The fit uses plus and minus 1 and 2 sigma, and plus and minus 0.5 and 1.5 sigma are run but never fitted. A width must stay inside the model card that ngspice binds the drawn device to. On the shared edge of two cards ngspice binds a size written as a number (the extracted netlist's w=1) to the card whose range begins there, and a size written as an expression (the parameterised netlist's w={w_x0}) to the card defined last, which for the kit's cards is the one ending there. pfet_01v8_hvt at W = 1 um is thus phighvt_model.32 (1 to 3 um) as drawn and phighvt_model.40 (0.55 to 1 um) as a parameter, as the ngspice test of tests/unit/test_bins.cpp shows on made-up cards. The parameterised netlist therefore sets the width parameter of such a device 2 nm inside its drawn card (1.002 um), and the steps stay in that card. A device at an end of its card is stepped one way only (nfet_01v8 and pfet_01v8_hvt at 0.42 um and pfet_01v8_hvt at 1 um, all upward).

Every parameter is normalised by its sigma. For the slope gate, one least-squares problem (Eigen) is solved over all runs, through the nominal run, with a linear column for each parameter and one more column for the curvature that 2 sigma steps meet: k^3 for a parameter stepped both ways and k^2 for one stepped one way. The linear solution of that fit is the tangent at the nominal. With the linear column alone, the cubic response of the input stage at 1.5 ns input slew made 14 parameter and point pairs miss the slope gate below, the worst by 9.8% (vth:X7 of lpflow_inputiso1n_1, A to X fall).

The contribution ratio follows section 3.1.2 of the thesis, which fits a straight line to each normalised variable and takes the ratio of the standardised partial regression coefficients. Each parameter's coefficient is the least-squares line through the nominal over its fit levels, sum(k (d(k) - d0)) / sum(k^2), so for a response d0 + b k + c k^3 at plus and minus 1 and 2 sigma it is b + 3.4 c rather than the tangent b. In the regression.json of `.ci/run` on a clean clone of commit dfebee0, vth:X7 of lpflow_inputiso1n_1, A to X fall at the greatest corner, has a tangent of -6.66 ps and a line of -7.42 ps per sigma. The ratio of a Vth parameter is the absolute value of its line's slope over the sum for the judged Vth parameters of the arc and point.

Only the Vth parameters enter the ratio, because only they are local random variables under the kit profile. The kit draws the mismatch of nfet_01v8 and pfet_01v8_hvt as one delvto term an instance, and a delvto step reproduces the spread of Idsat of the 2,000-instance run (7.8% against 7.74% for nfet_01v8 at 0.42 um, from the review of the method as built, DR14), so a width step sized by sigma(Idsat) is the same random variable again and would count each device twice. The load sigma is the kit's global spread of field-oxide capacitance, one draw for the whole die, not a local variation. The report therefore lists width and load steps apart, as the delay's change per sigma of their source (the device's sigma(Idsat) and the profile's load_sigma_source), outside the written sigma. The ratio weighs slopes and the share weighs their squares, so the two rank the devices alike but differ in size (in the same run, X1 of lpflow_isobufsrc_1, A to X fall, has 0.55 of the variance at the middle point and a ratio of 0.505).

The noise floor of a parameter is measured once for each parameter, cell and corner, in one noise deck: the parameter at plus and minus 0.01 sigma (a parameter stepped one way: plus 0.01 sigma and the nominal), each under two time-step limits. The step sequence of these decks is set by the truncation error rather than by the longest step, and two runs with 20 and 40 steps over the window printed the same numbers, so the second limit halves the truncation tolerance (trtol 0.03 and 0.015). The noise deck runs at the greatest-slew, greatest-load point of the arc and edge whose window there is longest, where the integration error of a whole value is greatest. There the parameter's integration error is the greater change between the two step limits, at plus 0.01 sigma and at minus 0.01 sigma, taken as a share of the noise deck's nominal measure. At each regression point the floor is the largest of the measure's printed resolution (ngspice prints a measure with seven significant digits), that share times the point's nominal measure, and the change of the point's own nominal run between the two limits, which each regression deck runs. The change between the two levels, 0.02 sigma times the slope, is left out: it belongs to the parameter and the arc, not to the integration, and it would let one arc's slope silence a parameter on another. An absolute floor from the longest window, not scaled, judged 171 parameter, point and measure triples of the CI scope where the per-deck floors had judged 240 at the same two points; the scaled floor judges 246 (13 of the 240 fall below it and 19 others rise above it), from the regression decks of the CI scope as built on commit 85dcc9b, whose cached runs were fitted with each floor, against the per-deck floors of commit 06b644c.
A parameter is judged when its change at 2 sigma is at least 60 times its floor. The others are listed by name with their measured change as having no influence.

A deck holds at most 200 runs. Each regression deck holds the point's nominal run under both step limits and the fit and unseen runs of as many whole parameters as fit, in the order of the parameter list, so a cell with many devices (the latch) takes several decks for one point, and each deck's runs are taken against its own nominal.

The gate is an accuracy gate. For every judged parameter the symmetric slope (d(+k) - d(-k)) / 2k at k = 0.5 and 1.5, or the one-sided slope for a parameter stepped one way, must lie within 5% of the fit's prediction, and the stage fails otherwise. The latch's regression runs in the default scope only (CI's `regression_cells` leave it out for time). On a scope of lpflow_inputisolatch_1 alone at tt (`etch-sigma regression`, commit 4b519b6, 17 decks) it misses the gate on three width steps at the greatest-slew, greatest-load point of SLEEP_B to Q rise: idsat:X11 by 12.3%, idsat:X2 by 6.67% and idsat:X14 by 5.86%, each at 0.5 sigma, so the stage fails there. These slopes are 0.4 to 0.7 ps per sigma on a delay of 1.437 ns, and the misses come to 0.02 to 0.05 ps of delay, about three times the noise floor that the noise deck measured (0.007 ps), so the floor taken once at the noise point appears to understate the integration error at this point of the latch. That has not been measured apart. No width step enters the written sigma, and every Vth and card parameter of the latch passes the gate at both points. reports/contributions.md opens with the top-ranked device of every arc and edge at the middle point and the greatest-slew, greatest-load corner. For each arc it then ranks the drawn devices by their share of the written delay sigma's variance at the middle point, with the share at both points, the ratio at each regression point, and the width and load sensitivities, followed by the slope gate's worst error and the parameters not judged. scripts/plot_shares.py draws the same shares as bar charts (reports/plots).

## Stack model

An isolation cell gates its data path with a device whose gate is SLEEP, SLEEP_B or a net derived from them, placed in series with a device that the data drives. `etch-sigma stack` finds these stacks, applies the stack model of sections 3.2 and 3.3 of the thesis to them at every device corner, and fits its correction factors on sky130. It writes build/cells/CELL/CORNER/stack.json and build/reports/stack.md, and reports/stack.md is a copy from a full-scope run.

### Finding the stacks

The finder reads only the netlist graph. The isolation enables are the pins listed as `enables` in config/kit.toml (SLEEP and SLEEP_B). A net is derived from the enables when every device whose channel reaches it, through channels that stop at the supplies, is gated by an enable or by a net already derived. A data net is any other net that the data inputs reach through gates and channels. Devices with the same model, size, gate and channel nets are parallel fingers and form one group. A stack is a net that is not a port and drives no gate, joining exactly two groups of one polarity, one gated by a derived net (the series group) and one by a data net (the drive group), which run from the rail of their polarity to the node they pull. A longer chain is refused with an error, because the model covers two devices.

An arc edge is pulled by a stack when the stack conducts after the arc's input edge and not before it, with the arc's side state held. Conduction is decided on switch-level levels: a net takes a rail's level when conducting channels reach that rail and not the other. Each stack is modelled on the data arc that it pulls, during which the series device is held on as the thesis's series transistor is. The finder runs on every cell of the family, so reports/stack.md lists the stacks of cells that are not characterised yet, without their arc edges.

### Model

The thesis's names are kept. The top device is the one at the pulled node and the bottom device the one at the rail. Each device is reduced to its pinch-off voltage Vp = VDD - |Vth| and its Idsat, read from the device tables at the corner's temperature and |VDS| = VDD and multiplied by the group's finger count.

| Quantity | Formula |
|---|---|
| Pinch-off resistance ratio, equation 3.12 | alpha = R_top / (R_top + R_bottom), R = Vp / Idsat |
| Log form | T = C / (alpha beta Vp) ln(9 (Vp - 0.1 k VDD) / (Vp - 0.9 k VDD)), k = 1 - alpha/2, beta = 2 Idsat / Vp^2 of the top device |
| Saturation-current form, equation 3.19 | T = A0 C Vp^2 / (2 VDD) (I_s + I_d) / (I_s I_d), Vp of the top device |
| A0 | (VDD / Vp) ln(9 (Vp - 0.05 VDD) / (Vp - 0.45 VDD)), the log form's delay over C / (beta VDD) at alpha = 1 |
| Relative coefficients, equations 3.23 and 3.24 | a_s = -I_d / (I_s (I_s + I_d)), a_d = -I_s / (I_d (I_s + I_d)) |

The log form is derived again from the current of equation 3.13, I = alpha beta (Vp - k V) V, where V is the pulled node's distance from its final rail. Integrating C dV/dt = -I from 0.9 VDD to 0.1 VDD with the partial fractions 1 / (V (Vp - k V)) = (1/Vp) (1/V + k / (Vp - k V)) gives

```
T = C / (alpha beta Vp) [ ln 9 + ln((Vp - 0.1 k VDD) / (Vp - 0.9 k VDD)) ]
```

For alpha = 1 and Vth = 0.1 VDD this is C / (0.9 beta VDD) ln 17 = 3.148 C / (beta VDD), the thesis's inverter result of about 3 C / (beta VDD). The form needs Vp > 0.9 k VDD, because the current turns negative inside the swing otherwise, and the stage reports the form as not applicable with both voltages where that fails. The copy of equation 3.14 has the denominator 0.1 Vp - 0.9 (1 - alpha/2) VDD, which is negative at sky130 values (Vp = 1.4 V, VDD = 1.8 V, alpha = 0.5 give -1.08 V), so it is not used. Note that the pfet_01v8_hvt stacks of the built cells miss the condition at every corner in reports/stack.md: their constant-current Vth leaves Vp near 1.0 V at 1.8 V, against 0.9 k VDD = 1.2 V at alpha = 0.5.

The capacitance C is the pulled node's counted capacitance: its extracted wiring, the arc's load when the node is the output, and the Cgg of every gate it drives at VGS = VDS = VDD/2. Junction capacitance is not counted, so the absolute delays of both forms are expected to fall short, as the thesis found for its own (section 3.3).

### Simulated delay and coefficients

The simulated T is the pulled node's swing from 10% to 90% of VDD, measured on the extracted netlist with widths as parameters, with the data arc's input ramp at the grid's smallest slew (10 ps) and the middle grid load. The series group's width is swept at eight widths spread evenly over its model card's width range, with the one nearest the drawn width replaced by it, and every finger of the group takes the same width. At each sweep width the deck also steps the series width and the drive width by 2% and the node's added capacitor by 2% of C. Central differences are used where both steps stay inside the card and three-point one-sided ones at its edges, and every stepped width is checked against the card. A width deck of each group measures Idsat and Vth at every width and step, so the simulated coefficient is a = (dT/dW) / (dI/dW) / T for each group and a_load = (dT/dC) / T. The width deck must reproduce the device table at the drawn width (Idsat within 0.5%, Vth within 1 mV), or the stage stops.

### Fit and held-out widths

The thesis corrects the currents as I_s' = f_s I_s and I_d' = f_d I_d (equations 3.26 and 3.27), the load as C' = f_C C (equation 3.33), and maps the corrected equation's delay ratio onto the simulated one with a line (equation 3.36). On sky130 the sum of the two resistances cannot follow the simulated coefficients, whatever its factors. Equation 3.28 gives (a_d I_d) / (a_s I_s) = (f_s I_s) / (f_d I_d), a line through the origin in I_s / I_d, but the sweeps give a line with a negative intercept: for lpflow_isobufsrc_1 X2+X0 at tt, the ratio runs from 0.747 at I_s / I_d = 1 to 2.705 at 2.93 (slope about 1.04, intercept about -0.35 between 1.39 and 2.93). The sum of the elasticities a_s I_s + a_d I_d is also -0.96 at every width rather than -1, so 4% of the delay moves with neither current. With the drive factor held at 1 and the factors fitted to the coefficient ratio alone, the drive coefficient missed by 6.66% at 1.625 um at tt and by 12.4% at ff.

The stack stage therefore fits

    T(W) = T0 + K ((1 / (f_s I_s))^q + (1 / (f_d I_d))^q)^(1/q)

where K = A0 C Vp^2 / (2 VDD) is the factor of the saturation-current form (equation 3.19) at the drawn widths, so the model gives an absolute delay and identifies f_s and f_d apart. The exponent q combines the two resistances (the thesis's sum is q = 1; a q above 1 lets the larger resistance dominate, which gives the negative intercept above), and T0 is the part of the delay that neither current sets. The relative coefficients follow from T: with r_s = 1 / (f_s I_s), r_d = 1 / (f_d I_d) and H = (r_s^q + r_d^q)^(1/q),

    a_s = -(K H / T) r_s^q / (r_s^q + r_d^q) / I_s,    a_d = -(K H / T) r_d^q / (r_s^q + r_d^q) / I_d

f_s, f_d, q and T0 are fitted together by least squares (Levenberg-Marquardt, at most 200 iterations, a fit that does not converge stops the stage) to the relative errors of the delay and both coefficients at the six widths that are not held out. The start is the thesis's sum, with K / f_s = -a_s T I_s^2 and K / f_d = -a_d T I_d^2 averaged over those widths. The load factor is fitted alone, as a_load = 1 / (f_C C). The mean-ratio line is the one that the model gives at the drawn width, slope K H / T and intercept T0 / T there, so its slope and intercept sum to 1. The thesis's factors (1.5 and 1.0 for NMOS, 1.3 and 1.1 for PMOS) and lines (2.50 and -1.40, 1.45 and -0.45) are printed for comparison only and judge nothing.

Two widths, a third and two thirds of the way along the sweep and never the drawn one, are held out of the fit. There the delay ratio T(W) / T(W_drawn), the delay, both current coefficients and the load coefficient of the fitted model are compared with the direct runs. These are points that the fit never saw, so the specification's limit applies: each quantity must lie within 5% of the direct run, and a delay may instead lie within 2 ps. This is an accuracy gate. A stack and corner that miss are printed in the report as a miss with the error of each quantity, are not claimed as modelled, stand in signoff/pending by name (plan:stack:CELL/STACK/CORNER) with those errors, and fail the stage, so CI fails while a miss stands. A row for a stack that is within the limit is stale and fails the stage too. tests/reference/stack_check.py fits the same model a second time (Gauss-Newton with complex-step derivatives) and judges each held-out width against the limit again. reports/stack.md gives the fitted factors and the held-out errors of every stack and corner, and names the run that made it.

## Mean tables

The mean tables are measured as follows.

- The input is a straight ramp from rail to rail whose time between the kit's lower and upper slew thresholds (20% and 80%) equals the table's slew. It starts 20 ps into the run.
- The delay and slew thresholds come from the kit's Liberty header for the corner. A header whose `slew_derate_from_library` is not 1 is refused.
- Every side state that sensitises an arc is simulated. At each grid point the table takes the slowest state and that state's transition, because `signoff` judges a delay against the slowest state that its `when` allows.
- Pin capacitance is the charge drawn from the input source over the run at the middle grid point, divided by VDD. Each arc, side state and output edge that starts at a pin gives a value for its rising or its falling input, and the greatest value of each direction is written. The pin's `capacitance` is the mean of the two.
- The grid of each cell is given in config/cells/CELL.toml (9 slews from 10 ps to 1.5 ns and 9 loads). The last load is written as the output's max_capacitance.
- For the cells whose file sets `max_load_corner` (every cell but lpflow_inputiso1n_1, at tt), the last load is the one at which the project's own runs put the output transition at the library's max_transition (1.5 ns at tt). The tables stage takes the slowest transition over every arc, output edge and side state at the greatest slew and the last load, and fails unless it lies within 2% of max_transition. It prints the load that would put it there, linear between the last two loads, which is how the last loads were chosen. The other loads of these cells keep the shape of the 1x cells' axis, scaled to the last load. lpflow_isobufsrc_1 keeps its earlier axis, whose last load puts the slowest transition at 1.472 ns, within the 2%. lpflow_inputiso1n_1 keeps its earlier axis too, whose last load puts it at 1.381 ns, so its max_capacitance is below where the plan puts it and `plan:grid:lpflow_inputiso1n_1` stands in signoff/pending.

## The latch

lpflow_inputisolatch_1 is described by its cell file as a latch (the `[latch]` table of config/cells/lpflow_inputisolatch_1.toml): Q follows D while SLEEP_B is 1 and holds its level while SLEEP_B is 0. The arcs stage checks that behaviour at DC instead of deriving a function. It takes the two operating points with the latch transparent, where Q must follow D, and notes the nets that sit at opposite rails in them (Q, a_476_47 and a_629_21). Those nets hold the stored level. With SLEEP_B at 0, each data level is then run once with each level stored, the stored level set by a `.nodeset` of those nets at their rails, and Q must keep the stored level in all four. Without the nodesets the closed latch's operating point settles between the rails (Q at 0.76 V). A nodeset on Q alone is not enough, and a nodeset of every net at its transparent level pulls the closed solution away from the stored one, because the enable's own nets sit at the other level there.

| Liberty | Written |
|---|---|
| latch group | `latch ("IQ", "IQ_N")` with `enable : "SLEEP_B"` and `data_in : "D"`; Q has `function : "IQ"` |
| D to Q | `combinational`, `positive_unate`, measured with SLEEP_B at 1 |
| SLEEP_B to Q | `rising_edge`, `non_unate`, no `when`; Q rises with D at 1 onto a stored 0 and falls with D at 0 onto a stored 1 |
| SLEEP_B | `clock : true`; its fall capacitance is measured on the closing edge, which moves no output |

Neither arc carries a `when`. OpenSTA takes a latch's combinational D to Q arc as the transparent path, and with `when : "SLEEP_B"` on it OpenSTA 3.1 warned (Warning 1111, "timing group Latch D to Q not found") when it read the kit's library and the written one, in either order, so the condition that selects each arc is kept in arcs.json (the side states) rather than in the library.

Every deck of an arc with a stored level carries the stored state's nodesets, so its operating point at time zero holds that level (the tables, sensitivity and regression decks). Each side state of the enable arc serves one output edge, so only those two runs are made. The Monte Carlo bench stores the level through its own edges instead: it opens the latch with D at the stored level, closes it, moves D and opens it again with the arc's ramp, so that every sample stores through its own mismatch. The leakage stage runs each closed input vector once with each level stored (six states), with the same nodesets.

The grid has 7 slews and 7 loads. A grid of 5 by 5 taken from the same runs missed the 7-point tables by up to 6.1% between its points (the fall transition of D to Q at 1.5 ns and 2 fF), which is more than the 5% that `signoff` allows there. The last load, 0.1414 pF, puts the slowest transition at the greatest slew (D to Q rise) at 1.5 ns.

## Setup, hold and pulse width

The constraints stage finds the setup and hold of a latch's data pin against the closing edge of its enable, and the least width of the enable's transparent pulse, for every scope cell whose cell file has a `[latch]` table. In lpflow_inputisolatch_1 Q follows D while SLEEP_B is 1 and holds while SLEEP_B is 0, so the closing edge is SLEEP_B falling. A rising D reaches the storage node a_476_47 through X12 and X3, and the gate of X3 is two inverters from SLEEP_B, so that path closes late and its setup is negative and its hold positive. A falling D goes through X0 and X2, whose gate is one inverter from SLEEP_B, and its setup is positive and its hold negative. The stage writes build/cells/CELL/CORNER/constraints.json.

Every value is found by a search over runs of decks/constraint.sp. Each run drives D and SLEEP_B with straight ramps whose time between the kit's lower and upper slew thresholds equals the slew, loads Q with the cell file's `constraint_load_pf` (5 fF), sets both sources and starts with `destroy all`. The operating point at time zero has the latch transparent and D at its old level. The time of an input is that of its crossing of the header's input threshold (50%). Q's delay is measured to its last crossing of the output threshold towards the new level, and a run in which Q never makes that crossing is measured to the end of its window, so it fails. The window ends 1.5 ns after the last input movement of any run of the point, and its last 0.5 ns is the tail.

| Kind | Run | Skew or width | A run passes when |
|---|---|---|---|
| Setup | D moves to the new level, and SLEEP_B falls | SLEEP_B's crossing minus D's | Q ends within 10% of the swing from the new rail and stays there over the tail, and the D to Q delay is at most 10% over the relaxed run's |
| Hold | SLEEP_B falls, and D moves to the new level | D's crossing minus SLEEP_B's | Q ends within 10% of the swing from its old rail, and its excursion from that rail over the whole run stays within 10% of the swing |
| Pulse width | SLEEP_B falls to store the old level, D moves 1 ns later, and SLEEP_B rises 1 ns after that for a pulse | SLEEP_B's rising crossing to its falling crossing | Q ends within 10% of the swing from the new rail and stays there over the tail, and the SLEEP_B to Q delay is at most 10% over the relaxed run's |

A run is never accepted because Q captured the value alone. The relaxed run of a setup search lets D settle 1 ns before SLEEP_B starts to fall, and that of a pulse-width search holds SLEEP_B at its rail for 1 ns. Q makes no transition in a passing hold run, so there is no delay to push out. The glitch stands in for it, and its limit of 10% of the swing takes the place of the 10% push-out.

| Table | Points |
|---|---|
| Setup and hold | every pair of a SLEEP_B slew (index_1, related_pin_transition) and a D slew (index_2, constrained_pin_transition) from `constraint_slew_ns`, for D rise and D fall |
| Pulse width | every SLEEP_B slew, with D at the smallest slew, for D rise and D fall; the greater of the two values is written |

### Search

A search starts from a bracket whose lower end must fail and whose upper end must pass. For a nominal value the upper end is the relaxed run and the lower end mirrors it. For setup, D starts to move 1 ns after SLEEP_B has reached its low rail, for hold, D settles 1 ns before SLEEP_B starts to fall, and for pulse width the pulse is 1 ps wide. Both ends are run first, and the stage stops and names the point when the lower end passes or the upper end fails.

The search then bisects on pass and fail. Once the bracket is 10 ps wide or less and both of its ends hold Q at the level that the rule asks for, it takes false-position steps on the margin of the runs, halving the margin of an end that stays twice in a row (the Illinois rule). The margin is 1.1 less the ratio of the delay to the relaxed delay for setup and pulse width, and 0.1 less the glitch as a share of the swing for hold. It is continuous wherever Q is held and is not negative exactly where a run passes. When two successive estimates agree within 2.5 fs, two runs 4.5 fs either side of the estimate close the bracket. A search ends when its bracket is 0.01 ps wide or less, and fails after 60 rounds, so its length is limited by a count.

The value written is the zero of the margin, interpolated linearly between the two ends of the final bracket. Where the failing end did not hold Q, the boundary is a capture cliff with no margin to interpolate, and the passing end is written. Either way the value lies inside a bracket of 0.01 ps at most.

The runs of one round of every open search go into decks of at most 16 runs, so that a round keeps every worker busy and each deck pays ngspice's start-up and model load (about 0.35 s) once. The decks use the integration options of the sensitivity decks (klu, gear, reltol 1e-5, chgtol 1e-16, trtol 0.15) with a longest step of a twentieth of the run, because a sigma is a difference of two searched values. In trial sweeps of D rise at the middle slews with these options, the D to Q delay near the setup boundary and the glitch near the hold boundary changed monotonically with the skew in steps of 0.01 ps.

### Sigma

For every variation entry of the cell (one for each random variable of each device class, as the sensitivity stage steps them), at every setup and hold point, the search runs again with the entry stepped by plus and then minus one sigma. It starts from a bracket 2 ps either side of the nominal value, which is checked like the nominal one. Where it does not hold, the bracket moves the way the boundary lies with its span doubled, at most 8 times and never past the ends of the nominal search. The relaxed delay is measured again under the same step. The slope of entry e is (c(+1) - c(-1)) / 2 per sigma, and with R = I, as for the arcs,

```
sigma^2 = sum over e of fingers_e slope_e^2
```

where fingers_e counts the devices of the entry's class. constraints.json holds each entry's slope at every point (`slopes_ns`) beside the value, sigma and relaxed delay tables. Pulse width has no sigma.

### Liberty text and Monte Carlo bench

`constraint_liberty` (src/constraints.cpp) takes a constraints.json and the library's time unit and returns three pieces of text: the templates (`etch_constraint_NxN` over related_pin_transition and constrained_pin_transition, and `etch_pulse_N` over related_pin_transition), the setup_falling and hold_falling groups of pin D with related_pin SLEEP_B, rise_constraint and fall_constraint for the D edge and ocv_sigma_rise_constraint and ocv_sigma_fall_constraint with sigma_type early_and_late on the same index, and the min_pulse_width group of SLEEP_B with its rise_constraint. tests/unit/test_constraints.cpp reads the pieces back through the Liberty reader of src/libread.cpp, every table at one point off the diagonal. OpenSTA 3.1 read a library made of the three pieces around a latch cell without a warning, and `report_lib_cell` listed its setup, hold and width arcs.

`constraint_bench` returns a Monte Carlo bench for `signoff` that searches the setup and hold of the middle slews named to it inside its own `.control` block, by the same rule, and prints each in ps as KIND_D_EDGE_mid (for example setup_d_rise_mid). It measures the relaxed delay in the sample, checks a bracket of 5 sigma (at least 1 ps) either side of the nominal value, doubles its span up to 3 times where it does not hold, and bisects it in 10 steps. A bracket that still does not hold prints an error line and no figure. The bisection resolves 10 sigma over 1024, 0.28 ps for setup of D rise. Run directly with ngspice, with the kit's models and no mismatch, the bench ended both of its searches (setup and hold of D rise) at the stage's values, which it runs as the middle of its first bracket. Under the kit's mismatch models, six samples (seeds 1 to 6) gave setup values from -98.5 to -77.4 ps and hold values from 103.0 to 127.6 ps. Through `signoff run --only spec` on a scope of the latch alone at tt (200 samples, the sources of commit b9c98c1) the bench's sigma was 29.88 ps for setup and 30.82 ps for hold of D rise, against 29.11 ps and 30.26 ps written (model over Monte Carlo 0.974 and 0.982). CI's scope does not step the constraint sigma (`constraint_sigma = false`, see signoff/pending), so CI writes no constraint sigma and runs no such row.

### Second measurement

`python3 tests/reference/constraint_sweep.py --scope FILE` measures three points of every latch cell and corner of the scope again: setup of D rise and hold of D fall at the middle slews, and the pulse width at the middle SLEEP_B slew for the data edge whose value is written. It writes its own deck, which sweeps the skew or width in steps of 0.1 ps over 2 ps either side of the stage's value, reads each run's waveforms from `wrdata` and applies the rule in NumPy. The boundary is the middle of the last failing and the first passing step, and it must lie within 0.5 ps of constraints.json. A missing file, a failed simulation or a window that does not hold the boundary ends the check with a non-zero status. `--self-test` checks the rule, the boundary and the readers on synthetic waveforms without ngspice.

### Values at the middle point

A run of the stage on a scope of lpflow_inputisolatch_1 alone at tt, with the sources of commit b9c98c1 from an empty cache (`etch-sigma constraints -j 6` on a machine shared with other runs), took 641 s and 3,230 core-s. Its nominal searches made 647 runs in 17 rounds and its searches under steps 10,582 runs in 13 rounds. The entries were the delvto of each class of nfet_01v8 and pfet_01v8_hvt and vth0, voff and toxe of each special_nfet_01v8 (22 entries). Two earlier runs on 3 workers took 922 s with the delvto entries alone and 986 s with all 22 entries and part of the cache. Values at SLEEP_B and D slews of 0.5 ns:

| Constraint | D edge | Value (ps) | Sigma (ps) | Largest slopes (ps per sigma) | Relaxed |
|---|---|---|---|---|---|
| Setup | rise | -96.231 | 29.106 | X12 27.21, X13 -7.15, X7 -7.09 | D to Q 280.6 ps |
| Setup | fall | 276.793 | 15.588 | X5 9.85, X0 6.90, X13 -6.49, X2 5.87 | D to Q 497.3 ps |
| Hold | rise | 124.352 | 30.258 | X12 -28.38, X7 7.30, X13 7.16 | glitch 0.13% |
| Hold | fall | -216.654 | 14.273 | X5 -8.45, X0 -7.11, X13 6.57, X2 -5.01 | glitch 0.13% |
| Pulse width | rise | 209.82 | | | SLEEP_B to Q 377.3 ps |
| Pulse width | fall | 268.70 (written) | | | SLEEP_B to Q 434.0 ps |

X12 is the nfet that D drives in the input stage. With a D slew of 0.5 ns, its delvto step of one sigma (56 mV) moves the time at which a rising D reaches its threshold by about 26 ps, which is most of the setup and hold sigma of D rise. `constraint_sweep.py` on the same nominal values found each of its three boundaries within 0.05 ps of the stage (setup -96.30 to -96.20 ps, hold -216.70 to -216.60 ps, pulse width 268.70 to 268.80 ps).

## Leakage

The leakage stage runs one deck per cell and corner (decks/leakage.sp) on the extracted netlist, with the corner's models and temperature. Every supply port has a source of its own, at VDD for the power and n-well ports and at 0 V for the ground and p-well ports, and every input is held at a rail by its own source. The deck takes one operating point for each of the 2^n input vectors and prints the current of every source and the voltage of every output.

The leakage power of a state is the sum over the supply sources of their voltage times the current they drive into the cell, so the sources at 0 V add nothing. What the input sources deliver is written apart as `input_power_w` and is not leakage. It was 0 in every state run so far, because the kit's device models turn gate tunnelling off (igcmod = 0, igbmod = 0). `cell_leakage_power` is the mean over the states, each input state taken as equally likely. build/cells/CELL/CORNER/leakage.json holds each state's levels, its Liberty `when` string, its power and every source's voltage, current and power.

A latch has one state for each input vector with the enable at its transparent level and two for each vector with it closed, one with each level stored (six for lpflow_inputisolatch_1). The closed states run in decks of their own, one for each stored level, with that level's nodesets (see The latch), and the output must settle at the stored level. Their `when` strings name the stored output, as in "D&!SLEEP_B&Q", and cell_leakage_power counts each stored level of a closed vector as one state.

Two checks stop the stage and name the cell, corner and state:

- The current drawn from the sources at VDD must equal what returns to the ground and p-well sources plus what flows into the input sources, within 1% of the drawn current or 1 pA, whichever is greater.
- Every output must settle within 10% of a rail, as in the truth table.

A failed operating point or a missing value fails the job, and the stage names the first state whose currents the log lacks. An error line in a job whose states all printed their currents is reported for the cell and corner alone. Nothing is defaulted.

The deck sets `gmin=1e-18 abstol=1e-16 reltol=1e-6` and uses the default sparse solver. At ngspice's default gmin of 1 pS, each reverse-biased junction carries an extra 1.8 pA at 1.8 V, which made the VPWR current of lpflow_isobufsrc_1 in state A&!SLEEP 3.83 pA instead of 0.229 pA. With KLU at the tolerances above, the same state returned 0.226 pA through VGND where the sparse solver gives 2.478 pA, so the currents no longer balanced.

Most of the leakage flows from VPB into the drains of off pfet_01v8_hvt devices whose drain sits at 0 V. On one such device (W = 1 um, gate at VDD) this current is 1.5 pA whatever the drain area (ad of 0, 0.135 and 0.54 um^2), and it falls to 0.29 pA with the gate at 1.2 V, which is how the model's gate-induced drain leakage behaves.

`leakage_groups` (src/leakage.hpp) writes the Liberty text of a cell's leakage: one `leakage_power` group with `value` and `when` for each state and a `cell_leakage_power` line, in the header's `leakage_power_unit`, which must be 1, 10 or 100 of mW, uW, nW or pW. It refuses a leakage.json whose `when` strings do not match their levels, which lacks an input vector or repeats one, or whose mean is not that of its states.

`python3 tests/reference/leakage_check.py --scope FILE` simulates the state of greatest leakage of each cell and corner again with a deck of its own. That deck has one source for each rail and a zero-volt ammeter in series with every supply and input port, and it takes the power from the high rail's current less what its ammeters send into the high inputs. It must agree with leakage.json within 2%.

The leakage stage gave the values below (tt, in nW) in `etch-sigma run --scope scopes/full.toml` on commit c46f5d9, and `leakage_check.py --scope scopes/full.toml` on the same build agreed with each cell's state of greatest leakage within 0.003%.

| Cell | State of greatest leakage | State of least leakage | cell_leakage_power |
|---|---|---|---|
| lpflow_isobufsrc_1 | A&!SLEEP, 0.004461 | !A&SLEEP, 0.002756 | 0.003539 |
| lpflow_inputiso1n_1 | !A&SLEEP_B, 0.00687 | A&!SLEEP_B, 0.004309 | 0.004974 |
| lpflow_inputiso0p_1 | A&!SLEEP, 0.008364 | !A&!SLEEP, 0.002805 | 0.006188 |
| lpflow_isobufsrc_8 | A&SLEEP, 0.02707 | !A&!SLEEP, 0.001408 | 0.01479 |
| lpflow_clkinvkapwr_4 | A, 0.01624 | !A, 0.0002186 | 0.00823 |

## Supply and isolation pins

The liberty stage derives each cell's supply pins, related rails and isolation attributes from the netlist and the truth table, and checks them against the cell's group in the kit's Liberty for the corner. From that group it reads only the pg_pin groups (name and pg_type), is_isolation_cell, and for each signal pin its direction, function, related_power_pin, related_ground_pin, isolation_cell_enable_pin, isolation_cell_data_pin and power_down_function. Every other group and attribute, leakage_power groups and capacitance values among them, is passed over by matching braces and never read as a value.

| Written attribute | Source |
|---|---|
| pg_pin and pg_type | the kit's header, for every supply port of the netlist |
| related_power_pin, related_ground_pin | the power and the ground rail at the ends of the pin's channel-connected stages, which for an input are the stages whose devices it gates and for an output the stages its channels belong to |
| is_isolation_cell, isolation_cell_enable_pin | an input listed in `enables` of config/kit.toml that holds every output of the truth table constant at one of its levels |
| isolation_cell_data_pin | every other input of such a cell |
| power_down_function | (!POWER+GROUND) over the output's related rails, for example (!VPWR+VGND) |

The stage stops and names the cell and pin when a pin's stages reach two power rails or none, or two ground rails or none. It also stops when the header differs from what was derived, and lists each difference with the pin, the header's value and the netlist's. The header must declare every supply port of the netlist as a pg_pin and no other, and each pg_type must suit the port's role in config/kit.toml:

| Role | pg_type |
|---|---|
| power | primary_power or backup_power |
| ground | primary_ground |
| nwell | nwell |
| pwell | pwell |

Functions and power-down functions are compared as truth tables, so the kit's "(A) | (!SLEEP_B)" matches the truth table's "(!SLEEP_B|A)". A boolean may be written as true or "true". A cell group that is missing, declared twice or garbled (an unclosed group, an attribute without its semicolon, a brace too many) is an error that names the file and cell, and the line where it can. The library header must give a voltage_map for every pg_pin written.

lpflow_clkinvkapwr_4 is why the rails come from the netlist and not from the port roles. Every PMOS of the cell sits on KAPWR and its VPWR port reaches no device, so A and Y are written with KAPWR as related power pin, KAPWR is written as backup_power and Y gets the power_down_function (!KAPWR+VGND). The cell has no enable, so it is no isolation cell, as the kit also says. The decks hold KAPWR and VPWR at the same voltage, so a wrong related pin would not show in any simulation (design review DR13).

The pins derived from the extracted netlists and truth tables of lpflow_isobufsrc_1, lpflow_inputiso1n_1, lpflow_inputiso0p_1, lpflow_isobufsrc_8 and lpflow_clkinvkapwr_4 agree with the kit's tt_025C_1v80, ss_100C_1v60 and ff_n40C_1v95 files. For the latch lpflow_inputisolatch_1 the output is held at its stored level while the enable is at its closed level, whatever the data does, so a latch enable listed in `enables` is the isolation enable and its closed level the clamping level. The latch's Q is compared with the header's function as the latch variable (IQ), and the enable pin is written with `clock : true`.

## Monte Carlo rows

`etch-sigma benches` writes one bench deck per cell and corner (build/benches/CELL_CORNER.sp) and the spec rows in build/signoff/spec.toml. Each arc and output edge has delay and transition rows at the middle grid point and at one point off the diagonal (slew index n/4 and load index 3m/4, counted from zero, which is 2 and 6 on a 9-point grid). The sigma, slew and load of each row are read back from the written Liberty file by a separate reader (src/libread.cpp), so each row judges what the file holds rather than what the flow meant to write. The benches use the sensitivity decks' integration options. `signoff` runs 200 samples of each bench under the kit's mismatch and compares the sample sigma with the row's bounds, which are the union of sigma/1.2 to sigma/0.8 and sigma plus or minus 0.5 ps:

```
low  = max(0, min(sigma / 1.2, sigma - 0.5 ps))
high = max(sigma / 0.8, sigma + 0.5 ps)
```

The 0.5 ps band sets the upper bound below a model sigma of 2 ps and the lower bound below 3 ps. A row needs a positive model sigma.

A latch whose written library carries setup and hold sigma gets two more rows, the setup and the hold of a rising D at the middle slews, on a bench of their own (build/benches/CELL_CORNER_constraints.sp from `constraint_bench`, see Setup, hold and pulse width). Each sample searches both constraints again under its own mismatch, and the rows take the same bounds on the written ocv_sigma_rise_constraint, read back through the same reader. The enable arc of a latch opens onto a stored level, and its bench stores that level through its own edges: it opens the latch with D at the level to be stored, closes it, moves D and opens it again with the arc's ramp.

The spatial study has rows of its own, written by a separate generator, tests/reference/spatial_bench.py, to build/benches/spatial_CELL_CORNER.sp and build/signoff/spatial_spec.toml. Each arc and output edge has delay and transition rows at the middle grid point and at the two of the table's four corners where the study's delay sigma is greatest and least, with the bounds above on the study Liberty's sigma. At the start of each sample the deck draws one standard normal per instance with ngspice's `sgauss`, under the seed that `signoff` gives the sample (`.option seed`), forms the correlated offsets z = diag(c) L n, where L L^T = E is the Cholesky factor of the correlation over the KLayout gate centres, and adds each z_i to the delvto that the instance already holds from the kit's own mismatch draw. The bench therefore injects diag(c) E diag(c) alone, and the kit's draw supplies diag(m^2) (design review SR4). `spatial_bench.py --self-test` checks the injected matrix against a hand case, and `--check-covariance`, in the own checks, checks apart that it plus diag(m^2) equals the covariance that the sigma stage wrote.

## Not built yet

The following parts of the architecture are not built yet. Each has a row in signoff/pending, which `.ci/run` prints at the end of every run.

| Part | Pending row |
|---|---|
| Race report and its benches | `plan:stage:race` |
