# ogwire

ogwire characterises line-to-ground wire capacitance for the IHP SG13G2 metal stack. It reads the stack from the kit, computes reference capacitances with its own two-dimensional field solver, sets the five closed-form formulas of Line-to-Ground Capacitance Calculation for VLSI: A Comparison (E. Barke) against that solver, and will fit and write per-layer wire models for OpenROAD and OpenSTA.

## 1. Set-up and use

Two commands do all the set-up on a fresh machine.

| Command | What it does |
|---|---|
| `make models` | creates `.venv` on first use (pinned by `constraints.txt`), then runs every built stage into `build/` |
| `make check` | `make models`, then pytest, then `signoff run signoff/ogwire.toml` whole |

The kit is read from `$PDK_ROOT/ihp-sg13g2` (`PDK_ROOT` defaults to `/opt/pdk`): its ITF, the SG13G2 Process Specification and the SG13G2 Layout Rules. The command line is `ogwire STAGE`. Two quick-look tools take lengths in µm.

| Command | Output |
|---|---|
| `ogwire stack [--report FILE]` | `build/stack.json`, one record per layer with a citation on every value, and the table of readings on which the kit's files disagree |
| `ogwire study [--seed N] [--count N] [--workers N] [--report FILE]` | the five formulas against the solver over a log-uniform sample of w/h and t/h and a grid along every stated range edge, in one homogeneous dielectric; tables, histograms and bulk results under `build/study/` |
| `ogwire all` | every built stage |
| `ogwire solve W T H (--er E \| --layer NAME)` | the solver's C in aF/µm and its Richardson error estimate; one of `--er` and `--layer` is required, and with `--layer` T and H may be `nom` |
| `ogwire formulas W T H --er E` | each formula in aF/µm and whether the geometry lies inside its stated range, or where the formula is not defined there |

Solver results are cached under `build/cache/`, keyed by the geometry, the dielectric and a hash of the solver's source, so a change to the solver solves again. The study runs one solver process per CPU that it may use. The stages `fit`, `write` and `time` are not built yet; `signoff/pending` lists them.

## 2. Sign-off

The project needs `signoff`, the sign-off command installed on the machine (`/usr/local/bin/signoff`). `make check` runs it whole on `signoff/ogwire.toml`, whose specification part is `signoff/ogwire.limits.toml`. Only a run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which also lists every part of the specification not built yet. CI is `.ci/run`; it prints `signoff/pending` and fails if an accuracy row stands there.

## 3. Layout

| Folder | Contents |
|---|---|
| `ogwire/` | the package, one module per stage, and `bench/` for the signoff bench commands |
| `signoff/` | `ogwire.toml`, `ogwire.limits.toml`, `pending` |
| `tests/` | pytest tests, `cases/` (inputs the project writes), `faults/` (planted test bugs) |
| `doc/` | `study.rst` (the formula study), `design_review.rst` |
| `runs/` | short committed reports, each naming the command and commit that made it |

`build/` is never committed.
