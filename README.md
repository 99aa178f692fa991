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
blocks.sar_core(g, cdac=cdac, comp="preamp_latch").write("build/sar_core")
```

The kit's PCells that a primitive places are made on first use, all that it lacks in one `klayout -zz` call (two for a transmission gate, whose ring sides follow from its fingers), and cached in `build/templates` below the current folder (or in the folder given as `templates=`). A cached variant is used again only when its parameters and the kit's PCell code and technology files are the same. Views are written to a staging folder and moved into place only when all of them are written, so a failed `write()` leaves no half-written view. When Magic fails on the LEF, its run folder is kept in `magic/` for reading.

Blocks are written the same way. `blocks.comparator(g).write("build")` writes the comparator, and any of its sizes can be changed by name (`blocks.comparator(g, latch_tail=3)`, which is then named `comparator_lt3`). `blocks.cdac(g, array=cdac).write("build")` writes the capacitor DAC around the array of the example, two copies of the array with the switch, driver and bootstrap rows under and between them. Its layout is drawn when it is first asked for (the 10-bit block takes most of a minute), so a CDAC whose circuit alone is read costs nothing more.

`blocks.sar_core(g, cdac=cdac, comp="preamp_latch").write("build/sar_core")` writes the SAR ADC's analog core: it builds the CDAC on the 10-bit array of the example and the comparator, and draws them as one cell, the comparator's cell placed whole beside the P array (SAR core). An unknown comparator kind or an array of other than 10 bits is refused. The core's LEF gives each pin its direction and use, and every other LEF gives VDD and VSS as supplies and the rest as analog inout pins.

The rest of the flow is not built yet. Each part has its row in `signoff/pending`:

| Not built yet | Pending row |
|---|---|
| `make mc N=200` | `unbuilt:feature:make_mc` |
| `rusca-sheet build/sar_core` | `unbuilt:feature:datasheet` |

## Packages

Every Python package of `pyproject.toml` is served from PyPI and pinned there: laygo2 0.6.9, numpy, PyYAML, matplotlib, klayout and pytest. We do not use laygo2's own GDS export, because it needs gdspy and drops instance transforms. `rusca.export` writes GDS with klayout.db instead, with the transforms and the template cells merged in.

Some shapes are drawn with klayout.db rather than laygo2 templates:

| Cell or shape | Why |
|---|---|
| via cells (`via_Via1` to `via_TopVia2`) | drawn by `rusca.export` from the kit's via sizes and end-cap enclosures, so every via comes from the rule table |
| PCell template cells (`cmim_l1p15u_w1p15u`, `nmos_l0p26u_ng1_w4u_gc`) | the runner wraps each kit PCell in a cell whose origin is its lower left, because laygo2 places a native template by its lower left, and adds our gate contact to each transistor finger (`_gc`) |

Guard rings need no klayout.db shapes. Their sides are the kit's ptap1 and ntap1 PCells placed as laygo2 templates, and their corners, implant, well and Metal1 are laygo2 rectangles.

## Cells

| Cell | Contents | Ports | Size |
|---|---|---|---|
| `cap_array_4b` | 16 cap_cmim units of 1.15 um (B3 to B0 and BD) and a ring of 20 dummies | TOP, B3 ... B0, BD, VSS | 22.35 x 23.64 um |
| `cap_array_10b` | 1024 units (B9 to B0 and BD) on 32 x 32 sites and a ring of 132 dummies, one side of the CDAC | TOP, B9 ... B0, BD, VSS | 96.65 x 100.94 um |
| `diff_pair_4f_ptap` | NMOS pair, 4 fingers of 4 um / 0.26 um a side in ABBA order, 2 dummies at each end, in a ptap ring | INP, INN, DP, DN, TAIL, VSS | 18.85 x 11.94 um |
| `nmos_mirror_10_ptap` | NMOS mirror 1 to 10, fingers of 10 um / 2 um, the comparator's tail, in a ptap ring | IN, OUT, VSS | 48.90 x 16.94 um |
| `pmos_mirror_2_ntap` | PMOS mirror 1 to 2, units of four 4 um / 2 um fingers, in an ntap ring in one n-well | IN, OUT, VDD | 52.63 x 11.29 um |
| `tg_switch` | unit transmission gate, one 1 um / 0.13 um finger of each device, NMOS in a ptap ring and PMOS in an ntap ring | A, B, EN, ENB, VDD, VSS | 6.41 x 14.75 um |
| `tg_switch_w70_f7` | MSB input gate, seven 10 um / 0.13 um fingers of each device | A, B, EN, ENB, VDD, VSS | 12.53 x 32.75 um |
| `res_pair_ptap` | two 6 kOhm rppd loads of two 1 um x 11.4 um segments each in ABBA order, two dummies at each end, in a ptap ring | A1, A2, B1, B2, VSS | 18.65 x 20.38 um |
| `cdac` | block: both 10-bit arrays, an input transmission gate and a driver for every group, the gating of the drivers, and an 8 um NMOS VCM switch on each top plate with a shared bootstrap; each array over three ringed rows of its own side, the P side the mirror image of the N side, the shared rows between them, the top plates out on TopMetal2, and the inputs and references fed on TopMetal1 straps | VDD, VSS, VREFP, VREFN, VCM, VINP, VINN, SAMPLE, SAMPLE_TOP, D9 ... D0, TOPP, TOPN | 254.80 x 208.28 um |
| `comparator` | block: preamplifier (the pair, a 1 to 10 tail mirror, the 6 kOhm loads and a MOS capacitor a side), clocked latch with buffered outputs and a NAND SR latch, 13 ringed rows joined by a Metal4 channel | VDD, VSS, IBIAS, INP, INN, CLK_COMP, COMP, COMPB | 59.89 x 157.06 um |
| `sar_core` | block: the `cdac` cell's shapes and the `comparator` cell placed whole beside the P array, the top plates on two routes of equal length to the comparator's inputs, every pin on the left edge | VDD, VSS, VREFP, VREFN, VCM, VINP, VINN, IBIAS, SAMPLE, SAMPLE_TOP, CLK_COMP, D9 ... D0, COMP, COMPB | 321.57 x 222.23 um |

Sizes are the LEF sizes that `signoff run signoff/prims.toml` reported, and for the comparator, the CDAC and the core `signoff run signoff/sar_core.toml`. The design notes in `doc/` describe the array (Capacitor array), the CDAC around it (Capacitor DAC), the pair, mirrors, guard rings and the enclosure check (Transistor primitives), the switches and the load resistors (Transmission gate and load resistors), the comparator (Comparator), the core (SAR core), and the review of the plan (Design review).

## Testbenches

Each bench is an ngspice deck under `benches/` that `signoff` runs on the extracted cells, at the seven corners of the limits file unless its row takes mismatch samples. `make signoff` runs them all, and `signoff sim signoff/prims.toml BENCH` (or `signoff/sar_core.toml` for the comparator's) runs one while designing.

| Bench | Cells | Measures | Runs |
|---|---|---|---|
| `enclosure` | the five ringed transistor cells of `signoff/prims.toml`, and `sar_core` in `signoff/sar_core.toml` | fingers outside a closed guard ring of their kind (`python -m rusca.checks.enclosure`), after comparing the layout's finger count with the extracted netlist's | a layout check, at each corner |
| `antenna` | `sar_core` | violations of the kit's antenna deck, run flat on one thread (`python -m rusca.checks.antenna`), after comparing the layout's transistors and cap_cmim units with the extracted netlist's | a layout check, at each corner |
| `mirror_ratio` | `nmos_mirror_10_ptap`, `diff_pair_4f_ptap` | ratio error of the tail mirror with 10 uA in and OUT at the pair's source voltage | seven corners |
| `pmos_mirror_ratio` | `pmos_mirror_2_ntap` | ratio error with 10 uA in and OUT 0.3 V below VDD | seven corners |
| `pair_offset` | `diff_pair_4f_ptap` | input offset at 100 uA and a 0.6 V common mode, sigma over 40 mismatch samples | 40 samples at tt |
| `tg_ron` | `tg_switch_w70_f7` | worst on-resistance over levels from 0 to VDD, and the level where it peaks | seven corners |
| `tg_ron_unit` | `tg_switch` | as `tg_ron` | seven corners |
| `tg_leak` | `tg_switch` | off current with 1.1 V across, both polarities | seven corners |
| `res_match` | `res_pair_ptap` | mean value of both loads at 50 uA, and their mismatch | seven corners, and 40 samples at tt |
| `comp_noise` | `comparator` | .noise with CLK_COMP low, the preamplifier's output noise from 100 Hz to 100 GHz over its DC gain | seven corners |
| `comp_delay` | `comparator` | CLK_COMP rising to COMP at -0.6 mV and +0.6 mV from 2.2 pF top plates, each after a full-scale decision of the other sign; the worse | seven corners |
| `comp_noise_tran` | `comparator` | the .noise figure, then 200 decisions at each of three static inputs (minus one .noise sigma, zero, plus one) under a Gaussian source of that sigma, a new value each cycle; the decision sigma of a probit fit (`python -m rusca.bench.probit`, its post script) over the .noise figure | tt |
| `comp_offset` | `comparator` | input offset of one mismatch sample: a bracket of -20 mV to 20 mV checked at both ends, then ten halvings with alterparam, each trial from the operating point; the midpoint of the last 39 uV bracket | 40 samples at tt |
| `settle` | `sar_core` | differential charge on the arrays when SAMPLE starts to fall, against the settled charge, for a full-scale step and a step from code 0 to mid-scale; the worse, in LSB. Its post script `python -m rusca.bench.device_voltage` gives the largest voltage across any two terminals of any transistor over VDD; CLK_COMP low, and each source's resistor carries its drawn feed's resistance | seven corners |
| `hold` | `sar_core` | change of the differential top-plate voltage between the first trial and a return to its pattern after the ten trials of a full-scale conversion, the worse sign, in LSB, with CLK_COMP clocked in every trial and both reads taken while the comparator is in reset; the same post script | seven corners |
| `trial_settling` | `sar_core` | for each bit, the input at that trial's threshold and D stepped from the pattern of the bit above alone to the bit's own when CLK_COMP falls, every digital input through a buffer of the kit's sg13g2_buf_2 size; the differential top-plate voltage at CLK_COMP's next rise at the core's pin against its value two cycles later, the worst bit, in LSB | seven corners |
| `dnl` | `cdac` | a command, `python -m rusca.bench.dnl`: the top plates' capacitor weights from the extracted netlist, each cap_cmim unit scaled by the kit's mismatch drawn from the sample's seed (`rusca.bench.weights`), then the SAR loop of the switching sequence over a ramp of 64 points an LSB (`rusca.bench.sar_loop`); the worst \|DNL\| and \|INL\| (endpoint fit) | 40 samples at tt |

The eight benches of the primitives together took 13 s of the spec check in `signoff run signoff/prims.toml`, and the comparator's four took 231 s of wall time in `signoff run signoff/sar_core.toml` of commit f4c3a0c, most of it the 40 offset samples and the noise check's 601 decisions. On the extracted CDAC in `signoff run signoff/sar_core.toml` of commit 9a0b5c4, `settle` took 3.9 and `hold` 13.9 core-minutes over their seven corners, each ngspice run on one thread, with their post script; the whole run took 9.8 minutes of wall time and 42.6 CPU-minutes. `make signoff` of commit e5a27ad printed 3.9 core-minutes for `signoff/prims.toml` and 39.7 for `signoff/sar_core.toml`. On the tree of commit afa6b78, with `settle` and `hold` on the extracted core, it printed 4.4 and 49.0, and for commit 0919de6, with `trial_settling` and its fault, 3.7 and 117.5 (SAR core, Benches on the core). `trial_settling` runs ten transients a corner and took 42 and 45 core-minutes over its seven corners, each with the extraction that `signoff sim` does first, on the trees of commits 09e60e2 and 0d4250f (`time` on `signoff sim signoff/sar_core.toml trial_settling`). One sample of `dnl` takes about 0.4 s of CPU time, about 0.3 core-minutes for its 40 (Capacitor DAC, Linearity). The rows of the core that need benches not built yet stand in `signoff/pending`. `benches/study/` holds the sizing studies and hand calculations of the mirrors and the pair (Transistor primitives, Characterisation), of the gates and the loads (Transmission gate and load resistors), of the comparator's operating point, noise, offset and input pair (Comparator), the CDAC's sampling study and hand checks (Capacitor DAC), and the core's route, RC and antenna-ratio studies with their configurations (SAR core). `tests/test_benches.py` runs the gate, load, comparator and core decks on ideal stand-ins in `tests/cases/benches/`.

## Layout of the repository

| Path | Holds |
|---|---|
| `rusca/` | the package: `tech` (grids, templates, PCell runner), `prims` (primitives), `blocks` (the comparator, the CDAC and its floorplan in `cdac_layout`, the SAR core in `sar_core`, and `stack`, which joins ringed primitives in a column), `checks` (the guard-ring enclosure check and the antenna check), `feeds` (the drawn resistance of the core's feeds), `bench` (measurements after ngspice: the probit fit of the comparator's noise check and the device voltages of the CDAC's runs, and the dnl bench with its weight solver and SAR loop), `export` (GDS and every view of a cell), `lef`, `netlist`, `sizing`, `build` |
| `benches/` | ngspice decks of the benches, and `benches/study/` for the studies and their configurations, which run outside CI |
| `signoff/` | sign-off configurations, the locked limits files and `pending` |
| `lef/` | committed LEF views, which `signoff` compares with the ones just built |
| `tests/` | unit tests, `tests/cases/` for inputs we write, `tests/fixtures/` for files taken from elsewhere, `tests/faults/` for planted faults |
| `doc/` | design notes and the design review |
| `build/` | everything generated; never committed |
