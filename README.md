# kospixelsizer

kospixelsizer sizes a charge-sensing pixel and its 64-row column readout on IHP SG13G2, with the
3.3 V devices sg13_hv_nmos, sg13_hv_pmos and cap_cmim. It writes the SPICE netlist and the layout of
every cell from one sizes file, and hands both to the `signoff` command, which judges them against
the locked specification in `signoff/column.limits.toml`.

## Running it

Two commands set up and run everything on a fresh machine, from the root of a clone:

    make          # main job: device tables, netlists and layouts of the committed sizes, sign-off
    make test     # device tables, unit tests, then the main job

`make` creates a virtual environment in `.venv` on its first run and installs the package with its
pinned dependencies there. CI runs `bash .ci/run`, which installs the system packages it needs and
then runs `make test` with an empty HOME.

## Tools it needs

The project needs these tools on PATH. None of them is installed by pip.

| Tool       | Used for                                                        |
|------------|-----------------------------------------------------------------|
| `signoff`  | the project's sign-off: DRC, LVS, extraction and every bench     |
| ngspice    | the benches, run by `signoff`                                    |
| KLayout    | the kit's DRC deck, run by `signoff`                             |
| Magic, netgen | extraction and LVS, run by `signoff`                          |
| python3    | 3.11 or newer, for the virtual environment and the post scripts  |

The IHP SG13G2 kit must be installed under `$PDK_ROOT` (default `/opt/pdk`). Only a last line of
`SIGNOFF PASS` from `signoff run signoff/column.toml` means that the design is signed off. A last
line of `SIGNOFF OPEN` means that everything that failed is listed in `signoff/pending`, which holds
every open item of the design, including the parts that are not built yet.

## Layout of the repository

| Path                    | Content                                                 |
|-------------------------|---------------------------------------------------------|
| `kospixelsizer/`        | device tables and lookup, gate descriptions, netlist and layout generators, stimulus tables, charts |
| `designs/`              | the sizes file                                          |
| `benches/`              | ngspice testbenches, their stimulus tables and post scripts |
| `signoff/`              | sign-off configuration, the locked limits and the pending list |
| `tests/`                | pytest, with `cases/` and `faults/` (planted test bugs)  |
| `doc/`                  | design review table and datasheets (reStructuredText)   |
| `scripts/`              | the table build benchmark, the layout picture, and the rail study (rails.py) |

The sub-commands of `kospixelsizer` are listed below.

| Command                 | Does                                                              |
|-------------------------|-------------------------------------------------------------------|
| `tables`                | device tables at every corner (`--crossings` adds the crossings of `designs/crossings.toml`) |
| `size`                  | rewrites `designs/pixel.sizes.toml` from `designs/targets.toml`; `--check` only re-evaluates it, `--predict` rewrites only its predicted figures, `--pulldown` only the address pull-down |
| `netlist`, `layout`     | SPICE netlists and GDS layouts of the committed sizes               |
| `vectors`               | the prio bench's stimulus table                                    |
| `charts`                | the gm/ID charts under `doc/figures/`                              |
| `compare`               | predictions against the extracted figures of the last sign-off run, into `doc/predictions.rst`; fails beyond a factor of 1.5 |
| `compare --schematic`   | runs the schematic benches at every corner into `doc/predictions_schematic.csv`, outside CI |

The cells are the priority cell `prio`, the comparator `comp`, the bias cell `bias`, one pixel
`pixel` and the 64-row column `column` (`doc/column.rst`), which holds every row with its own
address pull-downs, the bus-end pull-ups and the bias cell. The column benches `bus` and `busread`
run on the extracted column, whose operating point ngspice reaches only from the first guess that
`kospixelsizer netlist` writes into `build/spice/column_nodeset.inc`.

`make` runs `size --check` but never `size`, so the sizes change only when `kospixelsizer size` is
run by hand and its output committed. `make` runs `compare` after the sign-off run, and `compare --schematic` is run outside CI.

The corner crossings of `designs/crossings.toml` are run outside CI through `signoff/crossings.toml`,
which adds them to the column configuration, one bench and at most three corners at a time:

    signoff sim signoff/crossings.toml biaslines --schematic --corner ss_cold,ff_hot_low,ss_bcs -j 3

The plan names gdstk and the kit's KLayout PCells for the layouts. The priority cell is drawn by the
gdstk generator alone, because its series stacks share diffusion, which the kit's single-device
PCells do not draw. The comparator and the bias cell are drawn by the analog row generator from
their netlists, with the kit's cmim PCell for every MIM (see `doc/layout.rst`). Every package that
the plan names (numpy, scipy, gdstk, klayout) is served by the registry and pinned in
`pyproject.toml`, with matplotlib for the charts and psutil, which the kit's PCell library imports
when it loads.
