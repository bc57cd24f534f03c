# BlockNetCap

BlockNetCap gives reference data on the wires that hang off the outputs of the IHP SG13G2 flip-flops and latches: per-unit-length capacitance by the method of moments in the kit's layered dielectric stack, checked against a finite-difference reference on the same cross-section, per-length resistance and capacitance tables of every metal, 3D cross-over capacitance, closed-form formulas measured and fitted against the solver, a libngspice session that plays the tables back, reference runs of the cells' transistor-level netlists, and the project's own driver Liberty of the CI cells characterised on them. RC ladders of the nets with their pi models and exact response, played back in libngspice. Effective capacitance against the driver tables, a Thevenin source fitted at it into the whole ladder, and the wire-end predictions of the own and the kit class held against libngspice runs of each driver cell driving the ladder. SPEF of each net, and OpenSTA's path delay on it with the kit's and the own Liberty held against ngspice on the same transistors and ladder (see `signoff/pending` for what is not built yet).

```
make run     # installs missing Debian packages (as root), builds, writes the per-length tables of every metal to tables/
make test    # builds, runs the unit tests, runs them again in the checking build, writes the own Liberty, then signoff run signoff/blocknetcap.toml
make liberty # the own driver Liberty of the CI cells at both CI corners, in build/liberty/
make check   # the checking build alone
make release # the release set of the reference runs from an empty cache
```

The checking build in `build-check/` compiles the unit tests a second time with assertions on (no NDEBUG) and with `-fsanitize=address,undefined -fno-sanitize-recover=all`, so an Eigen size check, an AddressSanitizer or UndefinedBehaviorSanitizer report or a leak fails its test. Leaks inside libngspice, which is built without sanitizers, are suppressed by `tests/sanitizer/lsan.supp`, whose comment gives the reason. Sign-off keeps using the Release build in `build/`.

## Requirements

| what | why |
|---|---|
| `$PDK_ROOT` holding `ihp-sg13g2` | the stack is read from `$PDK_ROOT/ihp-sg13g2/libs.tech/parasitics/itf/sg13g2_typ.itf` |
| gcc 12, CMake 3.20 or newer | C++17 build |
| gcc's `libasan8` and `libubsan1` (installed with `g++`) | the checking build |
| Debian packages `libeigen3-dev libgtest-dev libtomlplusplus-dev libcli11-dev` | linear algebra, unit tests, input files, command line |
| `ccache` (optional outside CI) | with its base folder at the tree's root, a copy of the tree that signoff builds for a planted fault compiles only the files its patch touches |
| `yosys` on `PATH` | the mapping test of the own Liberty (`synth/`) |
| `signoff` on `PATH` | the project's sign-off; its last line must read `SIGNOFF PASS` for the work to be signed off, and `SIGNOFF OPEN`, `FAIL` or `ERROR` is not |

`make deps` installs the missing packages with `apt-get` when run as root, and names them otherwise. The build never uses `-march=native`, because gcc 12.2 miscompiles under it on some hosts.

## Commands

| command | what it does |
|---|---|
| `blocknetcap stack` | each metal's bottom height, thickness, minimum width and spacing, sheet resistance, holding dielectric, reduced medium, and the ITF's area capacitance beside the kit's Magic rule |
| `blocknetcap table [--layers A,B] [--factors 1,1.5,2,3,5,10] [--routing-widths [--tech-lef FILE]] [--output tables]` | per metal, a CSV of resistance and capacitance per um (ground and coupling to each of two neighbours) over widths and spacings at those multiples of the kit's minimum, on the reduced medium, with rows at the technology LEF's routing width where it differs from the ITF's minimum (TopMetal1 1.64 um); the committed `tables/*.csv` were written by it and their first line gives the command |
| `blocknetcap list [--sections FILE]` | moment-method ground and coupling capacitance of each section of a list (default `tests/cases/sections_ci.toml`) |
| `blocknetcap matrix [--sections FILE] [--per-side N] [--reference]` | every ground and coupling value of each section in aF/um and in units of the vacuum permittivity, at a fixed subdivision or converged, with the finite-difference reference if asked |
| `blocknetcap cap2d [--sections FILE]... [--report FILE] [--jobs N]` | both solvers on every section; prints `self_error_pct`, `coupling_error_pct` and `wide_plate_ratio` as `name = number` and writes a Markdown report (default `build/cap2d/report.md`) |
| `blocknetcap stack-bench [--sections FILE] [--report FILE] [--jobs N]` | the finite-difference reference on the reduced medium against every ITF layer, per metal (`metal1_self_error_pct` and so on) |
| `blocknetcap cap3d` | the 3D moment method against the free unit cube and the 2D solver on a long wire, and two cross-overs; prints `cube_ratio`, `long_wire_ratio` and the cross-over couplings |
| `blocknetcap crossover-study --output FILE` | cross-overs of every pair of adjacent kit metals and of the thesis's cases, outside CI (about 2 minutes); wrote `tests/cases/crossover_study.csv` |
| `blocknetcap self-formulas [--output FILE] [--jobs N]` | the self-capacitance formulas (parallel plate, thin plate, Chang's and the cylindrical approximation) against the moment method; wrote `doc/self_formulas_report.md` |
| `blocknetcap fit-points` and `blocknetcap crossover-points` | the validation points of the parallel-line and cross-over fits, written to `tests/cases` before any fit |
| `blocknetcap crossover-table [--jobs N] [--max-panels N]` | the 3D moment method on the cross-over fit's training grid and validation points, outside CI, keeping solved rows in a journal beside the output so that a stopped run goes on; `--max-panels 10000` wrote `tests/cases/crossover_fit_table.csv` |
| `blocknetcap fit [--report FILE] [--svg DIR] [--jobs N]` | the fits of Eq. 3.12 and Eq. 3.13 with their validation histograms; the committed report is `doc/fit/report.md` |
| `blocknetcap cells [--corner C] [--cell NAME]... [--tables]` | every flip-flop and latch of the kit's Liberty with its outputs and their timing arcs, and whether the kit's SPICE netlist holds the same subcircuit with the same ports; a named cell missing from either view, not sequential or with other ports fails |
| `blocknetcap timestep-study --output FILE` | halves the largest time step of the reference runs until delay and slew move by less than 0.1%, per CI cell and corner; wrote `tests/cases/timestep_study.csv` |
| `blocknetcap reference-points --points FILE --output FILE [--cache DIR]` | delay and slew of every point of a points file in one libngspice session, the worker of the benches |
| `blocknetcap reference-speed` | time per point with the deck loaded once, loaded afresh and in a fresh process |
| `blocknetcap kit-tables [--corner C]... [--jobs N] [--report FILE] [--release]` | the kit's clock-to-Q and gate-to-Q tables of the CI cells against reference runs at every grid point, one worker process per core, through the cache; prints `median_error_pct` and `worst_error_pct`; wrote `doc/kit_tables_report.md` |
| `blocknetcap characterise --cells A,B --corner C [--jobs N] --output FILE [--add-loads L,...] [--add-slews S,...]` | the own driver Liberty of the cells at one corner: every delay arc that the kit's Liberty gives their outputs, run by worker processes through the cache on the kit's grid with the added loads (default 0.005 and 0.012 pF), and the capacitance of every input; a line per arc, and a failed cell is left out and fails the command (see `doc/liberty.rst`) |
| `blocknetcap side-states --pct P --ps T [--corner C]... [--points FILE] [--liberty-folder DIR] [--jobs N] [--report FILE]` | the own Liberty between grid points of the reset arcs, read by bilinear interpolation, against the largest delay and the largest transition over every CLK and D state in libngspice through the cache; prints `worst_ratio` (see `doc/liberty.rst`); wrote `doc/side_state_report.md` |
| `blocknetcap nets --seed N --count N --output FILE` | the seeded generator of the CI net list, which wrote `tests/cases/nets_ci.toml` |
| `blocknetcap ladder --nets FILE [--liberty FILE] [--jobs N] [--report FILE]` | each net's ladder and pi model, their closed-form response under the driver's linear model, and their playback in libngspice; prints `playback_delay_error_pct`, `playback_slew_error_pct` and `pi_moment_error_pct` (see `doc/nets.rst`) |
| `blocknetcap withheld --seed N --count N --liberty FILE --tables DIR [--prefix P] [--fixed-slew-ns S] --output FILE` | the seeded generator of the net bench's points, which wrote `tests/cases/nets_withheld.toml` and `tests/cases/nets_withheld_second.toml` |
| `blocknetcap net --own-pct P --own-ps T --kit-pct P --kit-ps T [--corner C]... [--points FILE]... [--leave-out CLASS:CELL/RELATED/OUTPUT/CORNER]... [--jobs N] [--report FILE]` | each withheld point at both output edges: Ceff, the Thevenin source and the wire-end delay and slew from the own Liberty and from the kit's, against libngspice runs of the driver cell driving the ladder through the cache; prints `own_worst_ratio`, `kit_worst_ratio` and `kit_median_error_pct` (see `doc/timing.rst`); wrote `doc/net_report.md` |
| `blocknetcap spef --nets FILE \| --points FILE --output DIR [--corner C] [--liberty-folder DIR]` | one IEEE 1481 SPEF file per net of a net list or withheld point list, with the driver as instance `launch` and the receiver as `capture` (see `doc/sta.rst`) |
| `blocknetcap sta [--corner C]... [--points FILE]... [--jobs N] [--report FILE]` | each withheld point as a path design (Verilog, SPEF), OpenSTA's arrival at the receiving flop's D pin with the kit's and with the own Liberty (`sta/path.tcl`), and ngspice on the driver cell, the ladder and the receiving flop's transistors through the cache; prints `path_error_pct`, `path_error_own_pct` and the SDF check's `sdf_wire_ratio_rise` and `_fall`; wrote `doc/sta_report.md` |
| `blocknetcap sections --seed N --count N --layers A,B [--medium M] [--slanted-every N] --output FILE` | the seeded cross-section generator that wrote `tests/cases/sections_ci.toml` |

Reference results of `kit-tables`, `characterise`, `side-states` and `net` are cached by content in `$BLOCKNETCAP_CACHE`, else `${XDG_CACHE_HOME:-$HOME/.cache}/blocknetcap/reference`; the Makefile sets `/var/tmp/blocknetcap-reference-UID`, so the copies that signoff builds for planted faults find the same results, and `make release` starts from an empty cache of its own (see `doc/reference_runs.rst`).

`liberty/blocknetcap_typ_1p20V_25C.lib` and `liberty/blocknetcap_slow_1p08V_125C.lib` are committed samples of the own Liberty (the CI cells at both CI corners), each written by the command in its first comment; signoff's `rebuilt` check holds them to the files that `make liberty` builds. `synth/map.tcl` maps a small design of the project's own (`synth/shift_register.v`) with it in Yosys, flip-flops and latches with the own Liberty and the rest with the kit's, and the ctest `synth_map_own_liberty` runs it.

Every command takes `--kit` (only `ihp-sg13g2` is served), and every command but `cells` takes `--itf FILE` to read another ITF (`cells` takes `--liberty FILE` and `--netlist FILE` instead). Lengths are in um and capacitance per unit length in aF/um.

## Cells

`blocknetcap cells` confirms that each cell of the brief's list is a flip-flop or latch of the kit's Liberty and a subcircuit of the kit's SPICE netlist with the same ports, at every corner the kit ships: sg13g2_dfrbp_1, sg13g2_dfrbp_2, sg13g2_dfrbpq_1, sg13g2_sdfbbp_1, sg13g2_dlhq_1 and sg13g2_dllrq_1. The CI sample is sg13g2_dfrbp_1 and sg13g2_dlhq_1 at typ_1p20V_25C and slow_1p08V_125C.

## Layout

| path | contents |
|---|---|
| `src/kit` | ITF reader, cell netlist lookup in the kit's SPICE, cell area from the kit's LEF, kit and cell name checks |
| `src/liberty` | Liberty reader, NLDM table lookup and the writer of the own Liberty |
| `src/characterise` | the characteriser of the own driver Liberty |
| `src/geometry` | cross-sections, their TOML reader and the generator |
| `src/mom` | Chebyshev subdivision, the closed-form segment-pair and rectangle-pair integrals, layered Green's functions by image series, Galerkin assembly in 2D and 3D, Cholesky solve, even and odd excitations |
| `src/fdm` | finite-volume Laplace solver on a graded tensor mesh |
| `src/formula` | closed-form self-capacitance formulas, the coupling forms of parallel lines and of the cross-over, their Levenberg-Marquardt fits |
| `src/rc` | nets, per-length R and C from the ITF and the tables, RC ladders, admittance moments, pi models and their exact response |
| `src/timing` | effective capacitance after Dartu, Menezes and Pileggi, the Thevenin source fitted at it, and the wire-end prediction |
| `src/writers` | SPICE subcircuits of ladders and pi models, SPEF of ladder nets and its read-back |
| `src/spice` | the libngspice session, deck templates, the reference runs of cell arcs, bare or driving a wire, with their measurement, time-step study and cache, input capacitance by charge over swing, and the playback of a ladder built from a per-length table |
| `src/app` | the `blocknetcap` command, its benches (`cap2d`, `stack-bench`, `cap3d`, `fit`, `kit-tables`, `side-states`, `ladder`, `net`, `sta`), the path designs for OpenSTA and the cell listing (`cells`) |
| `decks/` | SPICE deck templates |
| `sta/` | OpenSTA Tcl of the path designs and of the SDF read-back |
| `liberty/` | the committed sample of the own Liberty |
| `synth/` | the Yosys mapping of a small design with the own Liberty |
| `tables/` | per-length tables of every metal, generated by `blocknetcap table`, and `metal_temperature.csv`, each metal's temperature coefficient as the kit's process specification gives it |
| `signoff/` | `blocknetcap.toml`, the locked `blocknetcap.limits.toml` and `pending` |
| `tests/unit`, `tests/cases` | GoogleTest sources and the inputs the project writes |
| `tests/sanitizer` | LeakSanitizer suppressions of the checking build |
| `doc/` | reference manual, with `doc/design_review.rst` |

CI runs `.ci/run`, which installs the packages, calls `make test`, prints `signoff/pending`, and fails when signoff fails or when a pending row names an accuracy gate.
