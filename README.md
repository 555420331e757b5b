# ogwire

ogwire characterises line-to-ground wire capacitance for the IHP SG13G2 metal stack. It reads the stack from the kit, computes reference capacitances with its own two-dimensional field solver, sets the five closed-form formulas of Line-to-Ground Capacitance Calculation for VLSI: A Comparison (E. Barke) against that solver, fits a capacitance model per metal layer to solver runs in the real stack, and writes it with the layer's resistance as set_layer_rc Tcl for OpenROAD. From the same model it writes nine sample nets, one or two on every written layer, as SPEF at each timing corner, with the matching RC ladder decks for ngspice, and times each net with two drivers in ngspice and in OpenSTA at every corner. The drivers are the kit's sg13g2_buf_4 and ogw_inv4, an inverter of our own drawn from the kit's PSP devices and held in ngspice to the kit's sg13g2_inv_4 netlist. OpenSTA times each path by its default delay calculator and by Arnoldi. A third driver, ogw_follower, an npn13G2 emitter follower of our own with no timing view, drives four of the nets in ngspice alone, held to the solver's ladder, to a hand calculation and to the device limits of the process specification.

## 1. Set-up and use

The commands below do the set-up on a fresh machine and keep the committed model file current.

| Command | What it does |
|---|---|
| `make models` | creates `.venv` on first use (pinned by `constraints.txt`), then runs every built stage into `build/` |
| `make check` | `make models`, then pytest, then `signoff run signoff/ogwire.toml` whole |
| `make renew` | `make models`, then copies `build/models/layers.json` to the committed `models/layers.json` |

The kit is read from `$PDK_ROOT/ihp-sg13g2`, with `PDK_ROOT` taken as `/opt/pdk`, the Makefile's default, when it is unset or empty. From there come its ITF, the SG13G2 Process Specification, the SG13G2 Layout Rules, the technology LEF, the typical Liberty and the Magic extraction rules. The OpenRCX rules are read from the flow platform under `$FLOW_HOME`, taken as `/opt/orfs/flow` when unset or empty, and `openroad`, `sta` and `ngspice` must be on PATH. A kit or flow file that is missing is reported with its full path and the variable to set. Only the ihp-sg13g2 kit is read, so every stage and `ogwire solve --layer` refuse a `PDK` that names another kit, and an unset `PDK` is taken as ihp-sg13g2. The command line is `ogwire STAGE`. Two quick-look tools take lengths in µm.

| Command | Output |
|---|---|
| `ogwire stack [--report FILE]` | `build/stack.json`, one record per layer with a citation on every value, and the table of readings on which the kit's files disagree |
| `ogwire study [--seed N] [--count N] [--workers N] [--report FILE]` | the five formulas against the solver over a log-uniform sample of w/h and t/h and a grid along every stated range edge, in one homogeneous dielectric; tables, histograms and bulk results under `build/study/` |
| `ogwire fit [--workers N] [--report FILE]` | `build/models/layers.json`, the per-layer model fitted to 64 training geometries and held to 32 held-out ones per layer; the report adds the single-value table, the kit tables against the solver and the run's timings |
| `ogwire write [--workers N] [--report FILE]` | `build/models/layer_rc.tcl`: one `set_layer_rc` per layer listed in `models/layers.toml`, one per via, and `set_wire_rc` over the routing layers; then for each net of `decks/nets.toml` the ladder's section count from ngspice runs at the typical corner with the net's first driver, `build/spef/DRIVER/NET_CORNER.spef` for each of the net's drivers at each corner of `decks/corners.toml` and the two-cell netlist `build/spef/DRIVER/NET.v`; the report adds the OpenSTA readback and the solver's C of each net |
| `ogwire time [--corner NAME] [--driver NAME] [--workers N] [--report FILE]` | each written net driven by each of its driver cells at both Liberty slews and both edges, in ngspice with the kit's corner library and in OpenSTA with the corner's Liberty and the net's SPEF from `ogwire write`, by the default calculator and by Arnoldi; path, net arc, wire-model and lumped-load figures per driver and corner, a driver of our own against the kit netlist of its Liberty cell, and each driver's Liberty delay at its own grid points against ngspice; the emitter follower of `decks/follower.toml` on its nets in ngspice with the corner's HBT section, its peaks, ringing, hand calculation and emitter count; every input checked before the first run, runs under `build/timing/` |
| `ogwire all` | every built stage but `time`, whose runs the `timed_buf`, `timed_inv` and `timed_follower` benches make under signoff |
| `ogwire solve W T H (--er E \| --layer NAME)` | the solver's C in aF/µm and its Richardson error estimate; one of `--er` and `--layer` is required, and with `--layer` T and H may be `nom` |
| `ogwire formulas W T H --er E` | each formula in aF/µm and whether the geometry lies inside its stated range, or where the formula is not defined there |

ORFS reads the written Tcl in place of the flow platform's `setRC.tcl` when the design's `config.mk` holds the line below, with the path of this clone.

```make
export LAYER_PARASITICS_FILE = /path/to/ogwire/build/models/layer_rc.tcl
```

The flow's `load_design` (`scripts/load.tcl`) then sources the file after reading the design, in every step that loads one. The detailed-placement step is the exception. `scripts/detail_place.tcl` sources the platform's `setRC.tcl` after `load_design` whatever `LAYER_PARASITICS_FILE` says, so that step's placement estimate uses the platform's values and not ogwire's.

Solver results are cached under `build/cache/`, keyed by the geometry, the dielectric and a hash of the solver's source, so a change to the solver solves again. The study and the fit run one solver process per CPU that they may use. The committed `models/layers.json` must equal the one that `ogwire fit` builds, which signoff checks; after a change that moves a coefficient, run `make renew` and commit the file. Each ngspice run of `ogwire write` and `ogwire time` has its own folder under `build/spef/runs/` or `build/timing/` with a copy of the kit's `.spiceinit`, `PDK=ihp-sg13g2` and one thread. `ogwire time` reads the SPEF files that `ogwire write` left, so it runs after it.

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`/usr/local/bin/signoff`). `make check` runs it whole on `signoff/ogwire.toml`, whose specification part is `signoff/ogwire.limits.toml`, with the SPEF rows in `signoff/spef.limits.toml`, the rows of the nets timed with sg13g2_buf_4 in `signoff/timing.limits.toml`, those timed with ogw_inv4 in `signoff/inverter.limits.toml` and those driven by ogw_follower in `signoff/follower.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off, and that pass covers the rows of the parts built so far. A part not built yet has no rows to fail, so `signoff/pending` lists every such part, and a release needs that list empty as well as a pass. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`. CI is `.ci/run`; it prints `signoff/pending` and fails if an accuracy row of any limits file stands there.

## 3. Layout

| Folder | Contents |
|---|---|
| `ogwire/` | the formulas, the study, the sample-net and corner descriptions (`nets.py`), the command line, the pending guard and units |
| `ogwire/kit/` | kit paths, the ITF, process specification and layout-rule readers, reading resolution, stack assembly, the kit's own tables |
| `ogwire/field/` | the finite-difference solver, the finite-element and conformal checks, the solver cache and process pool |
| `ogwire/models/` | the fit, the model evaluation, the sample nets' wire values and section counts, the Tcl and SPEF writers |
| `ogwire/timing/` | the ladder and lumped decks, ngspice runs, cells of our own and their ports, Liberty slews and tables, the OpenSTA read and timing, Arnoldi's driver model per arc, the SPEF readback, the timed-net comparison, the emitter follower's runs and hand calculation |
| `ogwire/bench/` | the signoff bench commands, one per bench |
| `ogwire/reports/` | the short reports under `runs/`, one module per stage and one for the method |
| `decks/` | `nets.toml` (CMOS drivers and sample nets), `corners.toml` (timing corners with their MOS and HBT sections), `follower.toml` (the emitter follower's levels, slews and nets), the deck templates `ladder.spice`, `far_end.spice`, `lumped.spice`, `follower.spice` and `follower_stage.spice`, `cells/ogw_inv4.spice`, the inverter of our own, whose ports are those of the kit's sg13g2_inv_4 in the same order, and `cells/ogw_follower.spice`, the emitter follower |
| `models/` | `layers.json` (generated by `ogwire fit`, committed), `layers.toml` (layers to write, write widths, Liberty) |
| `sta/` | Tcl for OpenROAD and OpenSTA: the full-precision readback of `layer_rc.tcl`, the placement estimate on a placed design of our own, the SPEF read, the net and lumped-load timing, and Arnoldi's debug print of a net's drives |
| `signoff/` | `ogwire.toml`, `ogwire.limits.toml`, `spef.limits.toml`, `timing.limits.toml`, `inverter.limits.toml`, `follower.limits.toml`, `pending` |
| `tests/` | pytest tests, `drive.py` (the on-current runs of the inverter's hand calculation), `cases/` (inputs the project writes), `fixtures/` (files taken from elsewhere), `faults/` (planted test bugs) |
| `doc/` | `study.rst` (the formula study), `models.rst` (the layer models and the Tcl), `spef.rst` (the sample nets' SPEF and ladders), `timing.rst` (the timed nets), `design_review.rst` |
| `runs/` | short committed reports, each naming the command and commit that made it |

Imports run one way: the kit readers, the field solver, the models, the timing, then the benches and reports, then the command line. `tests/test_imports.py` holds that order.

`build/` is never committed.
