# rusca

rusca designs analog blocks on the open IHP SG13G2 process from Python and signs them off. Layouts are laygo2 designs on our own SG13G2 grids and templates, built from the kit's SG13_dev PCells, and written to GDS with klayout.db. Schematics are SPICE subcircuits written from a circuit description, apart from the layout code. The first block is the analog core of a 10-bit fully differential SAR ADC at 10 MS/s and 1.2 V.

## Set-up

```
make core     # creates .venv on first use, then writes GDS, SPICE and LEF of every cell under build/
make check    # unit tests, make core and make signoff; this is the test command of CI
```

`make core` makes every cell through the same `write()` that a user calls (below). `make signoff` runs `signoff run` on each configuration in `signoff/`, whole, prints the CPU minutes of each run and then `signoff/pending`. `make test` runs the unit tests alone.

The project needs these tools of the machine: `signoff` (the sign-off command, which runs the kit's KLayout DRC deck, Magic and netgen for LVS and extraction, and ngspice for the benches), `klayout` (the PCell runner), `magic` (LEF), `netgen`, `ngspice` 45, Python 3.11 and the kit `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it uses and stops with a message when one of the tools is missing.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, and no release is cut while that list holds a row.

## Using rusca from Python

Each primitive is a function of `rusca.prims` that takes the kit's grids. The primitive's `write(folder)` puts its GDS, SPICE netlist, LEF and, where it has one, its plan under `folder`, in `gds/`, `spice/`, `lef/` and `plans/`. This runs as written in any folder, with `PDK_ROOT` set to the folder that holds the kit:

```python
from rusca import tech, prims, blocks
g = tech.grids("sg13g2")
pair = prims.diff_pair(g, fingers=4, dummies=2, pattern="ABBA")
ring = prims.guard_ring(pair, kind="ptap")
cdac = prims.cap_array(g, bits=10, placement="common_centroid", dummy_ring=True)
ring.write("build")
cdac.write("build")
```

The kit's PCells that a primitive places are made on first use, all that it lacks in one `klayout -zz` call, and cached in `build/templates` below the current folder (or in the folder given as `templates=`). A cached variant is used again only when its parameters and the kit's PCell code and technology files are the same. Views are written to a staging folder and moved into place only when all of them are written, so a failed `write()` leaves no half-written view. When Magic fails on the LEF, its run folder is kept in `magic/` for reading.

The rest of the flow is not built yet. Each part has its row in `signoff/pending`:

| Not built yet | Pending row |
|---|---|
| `blocks.sar_core(g, cdac=cdac, comp="preamp_latch").write("build/sar_core")` | `unbuilt:block:sar_core` |
| `make mc N=200` | `unbuilt:feature:make_mc` |
| `rusca-sheet build/sar_core` | `unbuilt:feature:datasheet` |

## Packages

Every Python package of `pyproject.toml` is served from PyPI and pinned there: laygo2 0.6.9, numpy, PyYAML, matplotlib, klayout and pytest. We do not use laygo2's own GDS export, because it needs gdspy and drops instance transforms. `rusca.export` writes GDS with klayout.db instead, with the transforms and the template cells merged in.

Some shapes are drawn with klayout.db rather than laygo2 templates:

| Cell or shape | Why |
|---|---|
| via cells (`via_Via1` to `via_TopVia1`) | drawn by `rusca.export` from the kit's via sizes and end-cap enclosures, so every via comes from the rule table |
| PCell template cells (`cmim_l1p15u_w1p15u`) | the runner wraps each kit PCell in a cell whose origin is its lower left, because laygo2 places a native template by its lower left |

## Cells

| Cell | Contents | Ports | Size |
|---|---|---|---|
| `cap_array_4b` | 16 cap_cmim units of 1.15 um (B3 to B0 and BD) and a ring of 20 dummies | TOP, B3 ... B0, BD, VSS | 22.85 x 24.14 um |
| `cap_array_10b` | 1024 units (B9 to B0 and BD) on 32 x 32 sites and a ring of 132 dummies, one side of the CDAC | TOP, B9 ... B0, BD, VSS | 97.15 x 101.44 um |

Sizes are the LEF sizes that `signoff run signoff/prims.toml` reported. The design of the array is in `doc/cap_array.rst`, and the review of the plan in `doc/design_review.rst`.

## Testbenches

No bench exists yet. The rows of the specification that need one stand in `signoff/pending`.

## Layout of the repository

| Path | Holds |
|---|---|
| `rusca/` | the package: `tech` (grids, templates, PCell runner), `prims` (primitives), `blocks` (none yet), `export` (GDS and every view of a cell), `lef`, `netlist`, `sizing`, `build` |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `lef/` | committed LEF views, which `signoff` compares with the ones just built |
| `tests/` | unit tests, `tests/cases/` for inputs we write, `tests/faults/` for planted faults |
| `doc/` | design notes and the design review |
| `build/` | everything generated; never committed |
