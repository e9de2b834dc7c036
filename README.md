# tonelesslatch

tonelesslatch sizes a preamp-plus-StrongARM comparator on the SKY130 1.8 V devices for metastability studies of pipelined ADC stages. The sized cell is one typed description, `designs/comparator.toml`, from which the tool writes the schematic netlist, the layout (GDS) and the abstract (LEF). Every device of the layout is drawn by the tool's own generator from the kit's layers. The crate `metastability` carries the metastability model of *Analysis of Metastability in Pipelined ADCs* (`doc/metastability.rst`), and `tonelesslatch model STAGE.toml` prints it for a stage description.

On a fresh machine, from a clone of the repository:

| Purpose | Command |
|---|---|
| main job (views from source, sign-off, the prediction check, then the behavioural model, its bench and the datasheet) | `make` |
| tests | `make test` |

## Required tools

| Tool | Used for |
|---|---|
| Rust 1.95 (cargo, from `RUSTUP_HOME=/root/.rustup`) | the tool and its tests; crates come from crates.io |
| GNU make | the flow |
| `signoff` | DRC, LVS, extraction, LEF, rebuilt views and the specification |
| ngspice 45 and the sky130A kit under `$PDK_ROOT` | benches and the quick deck |
| Python 3 with venv | bench post-processing with numpy, scipy and spicelib, and the layout check and picture with klayout, installed from PyPI into `build/venv` at the versions of `benches/requirements.txt` |
| Magic 8.3, Netgen, KLayout | run by `signoff` |
| OpenVAF | compiles `views/comparator.va` for ngspice (`make model`) |
| xschem | opens the symbol in the symbol's test |

`signoff` is the project's sign-off. Its last line gives the verdict, and only `SIGNOFF PASS` means signed off. `SIGNOFF OPEN` means that every failing item stands in `signoff/pending` with its reason, so the design is not signed off yet.

## Flow

| Step | Command | Reads | Writes |
|---|---|---|---|
| views | `make views` | `designs/comparator.toml` | `build/views/comparator.spice`, `build/views/comparator.sym` (xschem symbol), `build/gds/comparator.gds`, `build/views/comparator.lef` |
| committed views | `make update-views` | the built views | `views/comparator.spice`, `views/comparator.lef`, `views/comparator.sym` |
| device tables | `make tables JOBS=N` | the kit's models at every corner of `signoff/comparator.limits.toml` | `tables/*.csv`, committed |
| sizing loop | `make size` | `signoff/comparator.limits.toml`, `tables/`, `designs/comparator.toml` for the parts it keeps | `designs/comparator.toml`, only when every binding row keeps the 15 % margin at its worst corner; otherwise an error naming the row and the best figure (`tonelesslatch size --best` writes the best cell anyway, its header naming the shortfall) |
| predicted figures | `make predict` | `designs/comparator.toml`, `tables/`, the drawn layout's wiring | every figure at every corner and common mode, printed |
| sign-off | `make signoff` | views, benches, `signoff/comparator.toml` | `build/signoff/comparator/report.json` |
| prediction check | `make predict-check` | the predictions, `build/signoff/comparator/report.json`, `signoff/pending` | predicted against signed off, printed; fails on a tau_reg or delay miss over 30 % that `signoff/pending` does not list, and on a missing, garbled or stale report |
| behavioural model | `make model` | `build/signoff/comparator` (report, value table and the regen runs), refused when missing, older than `designs/comparator.toml` or signed off on other views | `views/comparator.va` (Verilog-A, the worst corner's figures as defaults) and `views/comparator_corners.spice` (a model card a corner), both committed; `build/model/comparator.osdi`, compiled by OpenVAF for ngspice |
| model bench | `make model-bench` | the model, the slope bench through `signoff sim` at tt and at the corner of the largest signed-off delay | the delay of the model and of the extracted cell from 10 uV to 10 mV of each sign, their disagreement at every point, printed, and `build/model_bench/delays.csv`; fails on a point beyond 10 % at a corner that `signoff/pending` does not list as `views:model_delay:CORNER` |
| wiring estimate | `target/release/tonelesslatch wiring [--extracted NETLIST]` | `designs/comparator.toml` | wiring capacitance of every net, printed beside an extracted netlist's |
| tests | `make test` | crates, `tests/` | Rust and Python test results |
| tests and sign-off | `make check` | as above | as above |
| load temperature | `make load-temperature` | the load bench, then the regen, memory and power benches and the noise bench at ss_hot_low, ss_cold_low, ff_cold_high and ff_hot_high, each at its common modes, and the offset bench of `offset_sigma_least_gain` (40 samples) | the figures with the loads drawn to the kit's temperature formula beside those on the drawn loads and the rows' limits, and the least preamp gain against the floor of 4, printed |
| offset draw | `make offset-mc SAMPLES=N` | the offset bench at tt and 0.9 V, N mismatch samples through `signoff sim` | offset sigma with its 95 % interval, printed |
| offset, schematic against extracted | `make offset-schematic` | the offset bench on both netlists, 40 samples | both sigmas, printed |
| offset by hand | `make offset-hand CORNER=tt VCM=0.9` | the kit's mismatch terms, operating points of `views/comparator.spice` | the Pelgrom offset and its shares, printed |
| noise second methods | `make noise-check NOISE_CORNER=ff_hot_high NOISE_VCM=0.775 JOBS=4` | the noise bench, pooled over runs of fixed seeds | step, preroll and preamp-only comparisons, each run in rounds until the standard error of its ratio is at most 3 % or eight rounds have run, and judged inside or outside its 10 % band or undecided, printed |
| layout check | `make layout-check` | `build/gds/comparator.gds`, read back by KLayout's layout-to-netlist extraction with the kit's layers | the P+ and N+ rings, the dummies at each end of the M1 and M2, M3 and M4, and M5 and M6 rows, the gate-area centroids of M1 and M2 and of M5 and M6, and the drain areas of every pair, each as `name = number`, then `layout check: PASS` or a `FAIL` line naming the rule and the place; exit 1 on a finding, 2 when the GDS cannot be read |
| layout picture | `make picture` | `build/gds/comparator.gds` | `doc/comparator_layout.png`, committed, under 300 kB |
| quick deck | `make quick` | `views/comparator.spice` | decision and delay at tt, printed |
| metastability model | `target/release/tonelesslatch model STAGE.toml` | a stage description (`tests/cases/stage_*.toml`) | eps1, residue error and P(E > E1) tables, printed |

The committed netlist and LEF must equal the ones built from the design file, and sign-off fails when they differ. After a change to the design file or the generator, run `make update-views` and commit the views with it. GDS, waveforms and extraction output are never committed.

CI (`.ci/run`) installs its packages, runs the tests, builds every view from source, runs `signoff run signoff/comparator.toml` whole, runs `make predict-check` on that run and prints `signoff/pending`. The device tables are committed and are not made again by CI, but one row of each is checked against ngspice by the tests.

Each ngspice run takes one thread. The noise bench runs each input level in an ngspice process and a folder of its own, as many side by side as the cores it may use, at most eight; `NOISE_PROCESSES=N` sets another count, and the figure does not depend on it.

## Layout

| Path | Contents |
|---|---|
| `crates/tonelesslatch` | device description, device tables, predictor and prediction check, netlist writer, layout generator and wiring estimate, LEF writer, stage descriptions, command line |
| `crates/metastability` | the metastability model |
| `designs/` | the comparator as sized by hand, with M5 and M6 at eight fingers for their interleaved row; `make size` does not yet reach the margin (`doc/sizing.rst`) |
| `tables/` | device tables, generated by `make tables` (`doc/sizing.rst`) |
| `views/` | committed netlist and LEF, generated |
| `signoff/` | sign-off configuration, the locked limits, the pending list |
| `benches/` | ngspice benches and their post-processing |
| `tests/cases/` | test inputs and the quick deck |
| `tests/benches/` | tests of the bench post-processing |
| `tests/fixtures/` | inputs taken from elsewhere (Table I of the paper) |
| `tests/faults/` | planted faults, as patches that sign-off applies to a copy |
| `doc/` | design notes and the design review |
