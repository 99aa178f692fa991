# rusca

rusca designs analog blocks on the open IHP SG13G2 process from Python and signs them off. Layouts are laygo2 designs on our own SG13G2 grids and templates, built from the kit's SG13_dev PCells, and written to GDS with klayout.db. Schematics are SPICE subcircuits written from a circuit description, apart from the layout code. The first block is the analog core of a 10-bit fully differential SAR ADC at 10 MS/s and 1.2 V.

## Set-up

```
make core     # creates .venv on first use, then writes GDS, SPICE and LEF of every cell under build/
make check    # unit tests, make core and make signoff; this is the test command of CI
```

`make signoff` runs `signoff run` on each configuration in `signoff/`, whole, prints the CPU minutes of each run and then `signoff/pending`. `make test` runs the unit tests alone.

The project needs these tools of the machine: `signoff` (the sign-off command, which runs the kit's KLayout DRC deck, Magic and netgen for LVS and extraction, and ngspice for the benches), `klayout` (the PCell runner), `magic` (LEF), `netgen`, `ngspice` 45, Python 3.11 and the kit `ihp-sg13g2` under `$PDK_ROOT` (default `/opt/pdk`). `.ci/run` installs the Debian packages it uses and stops with a message when one of the tools is missing.

Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, the list of what is not met or not built yet, and no release is cut while that list holds a row.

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
| `rusca/` | the package: `tech` (grids, templates, PCell runner), `prims` (primitives), `export`, `lef`, `netlist`, `sizing`, `build` |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `lef/` | committed LEF views, which `signoff` compares with the ones just built |
| `tests/` | unit tests, `tests/cases/` for inputs we write, `tests/faults/` for planted faults |
| `doc/` | design notes and the design review |
| `build/` | everything generated; never committed |
