# BlockNetCap

BlockNetCap gives reference data on the wires that hang off the outputs of the IHP SG13G2 flip-flops and latches: per-unit-length capacitance by the method of moments in the kit's layered dielectric stack, checked against a finite-difference reference on the same cross-section. RC ladders, pi models, effective capacitance, SPEF and libngspice reference runs follow in later parts (see `signoff/pending` for what is not built yet).

```
make run     # installs missing Debian packages (as root), builds, prints the capacitance table of the CI cross-sections
make test    # builds, runs the unit tests, then signoff run signoff/blocknetcap.toml
```

## Requirements

| what | why |
|---|---|
| `$PDK_ROOT` holding `ihp-sg13g2` | the stack is read from `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` |
| gcc 12, CMake 3.20 or newer | C++17 build |
| Debian packages `libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev` | linear algebra, unit tests, input files, command line |
| `signoff` on `PATH` | the project's sign-off; its last line must read `SIGNOFF PASS` for the work to be signed off, and `SIGNOFF OPEN`, `FAIL` or `ERROR` is not |

`make deps` installs the missing packages with `apt-get` when run as root, and names them otherwise. The build never uses `-march=native`, because gcc 12.2 miscompiles under it on some hosts.

## Commands

| command | what it does |
|---|---|
| `blocknetcap stack` | each metal's bottom height, thickness, minimum width and spacing, sheet resistance, holding dielectric, reduced medium, and the ITF's area capacitance beside the kit's Magic rule |
| `blocknetcap table [--sections FILE]` | moment-method ground and coupling capacitance of each section (default `tests/cases/sections_ci.toml`) |
| `blocknetcap matrix [--sections FILE] [--per-side N] [--reference]` | every ground and coupling value of each section in aF/um and in units of the vacuum permittivity, at a fixed subdivision or converged, with the finite-difference reference if asked |
| `blocknetcap cap2d [--sections FILE]... [--report FILE] [--jobs N]` | both solvers on every section; prints `self_error_pct`, `coupling_error_pct` and `wide_plate_ratio` as `name = number` and writes a Markdown report (default `build/cap2d/report.md`) |
| `blocknetcap stack-bench [--sections FILE] [--report FILE] [--jobs N]` | the finite-difference reference on the reduced medium against every ITF layer, per metal (`metal1_self_error_pct` and so on) |
| `blocknetcap sections --seed N --count N --layers A,B [--medium M] [--slanted-every N] --output FILE` | the seeded cross-section generator that wrote `tests/cases/sections_ci.toml` |

Every command takes `--kit` (only `ihp-sg13g2` is served) and `--itf FILE` to read another ITF. Lengths are in um and capacitance per unit length in aF/um.

## Layout

| path | contents |
|---|---|
| `src/kit` | ITF reader and kit name checks |
| `src/geometry` | cross-sections, their TOML reader and the generator |
| `src/mom` | Chebyshev subdivision, the closed-form segment-pair integral, Galerkin assembly, Cholesky solve, even and odd excitations |
| `src/fdm` | finite-volume Laplace solver on a graded tensor mesh |
| `src/app` | the `blocknetcap` command and the `cap2d` bench |
| `signoff/` | `blocknetcap.toml`, the locked `blocknetcap.limits.toml` and `pending` |
| `tests/unit`, `tests/cases` | GoogleTest sources and the inputs the project writes |
| `doc/` | reference manual, with `doc/design_review.rst` |

CI runs `.ci/run`, which installs the packages, calls `make test`, prints `signoff/pending`, and fails when signoff fails or when a pending row names an accuracy gate.
