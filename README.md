# smidgen

smidgen is a Python library of SKY130 layout primitives and the sub-picoampere current front end that is built from them: a shifted-source mirror, a 3-bit current splitter and a sawtooth current-to-frequency converter, after "On the design and characterization of femtoampere current-mode circuits" (Linares-Barranco and Serrano-Gotarredona, JSSC 2003). Each primitive is a Python generator that returns a klayout.db layout, a schematic netlist written apart from the layout, and the list of its picoampere nets.

## Set-up on a fresh machine

The main job builds every layout and netlist from source, runs our guard-ring check on every cell that holds its own deep n-well island (`make guard-ring`), and runs the sign-off:

    make signoff

The tests build the netlists and run the unit tests:

    make test

Both create the virtual environment `.venv` on first use. CI runs `bash .ci/run`, which also installs missing system packages.

## What the project needs

| tool | use |
| --- | --- |
| `signoff` | the project's sign-off (DRC, LVS, extraction and the specification's rows) |
| ngspice, Magic, Netgen, KLayout | called by `signoff` and by the benches |
| sky130A under `PDK_ROOT` | device models and rule decks |
| Python 3.11 with venv, as `python3.11` on the PATH | the package, its generators and tests; hdl21 7.0.0 does not install on 3.13, which is Debian 13's `python3` |
| Hdl21 7.0.0 and sky130-hdl21 7.0.0 | schematic netlists, installed from PyPI into `.venv` |
| matplotlib | the plot of `make mirror-plot`, installed from PyPI into `.venv` as the `plot` extra |

The guard-ring check is ours, because extraction gives only R and C and the sign-off cannot see a missing ring. It ends in `guard ring: PASS CELL` or `guard ring: FAIL CELL`, and CI fails on a failure.

Only a last line of `SIGNOFF PASS` from `signoff run signoff/smidgen.toml` is signed off. `SIGNOFF OPEN` means that everything that failed is on the list of open items in `signoff/pending`, which CI prints.

Every package was served on the machines we set up. Hdl21 and sky130-hdl21 install into `.venv`, so no plain-SPICE stand-in is used for the schematics. Hdl21's own sky130 primitives write sizes such as `w='4u'`, which under the kit's `.option scale=1.0u` would be a 4 pm device, so the schematics use our own external-module wrappers that write bare micrometre numbers.

## Studies

Short studies run outside CI, each by one make target:

| target | study | results in |
| --- | --- | --- |
| `make study-follower` | headroom of the nMOS mirror for three followers | doc/mirror.rst |
| `make study-cascode` | a cascode on one side only | doc/mirror.rst |
| `make study-poles` | the nMOS mirror's loop poles at 10 nA, tt and 27 C by hand against its small-signal response | doc/mirror.rst |
| `make study-pmirror` | the extracted pMOS mirror at tt, 27 C and at ss, -40 C, 1.62 V | doc/primitives.rst |
| `make study-pair-leakage` | drain leakage of the extracted matched pair | doc/primitives.rst |
| `make study-crossings` | the extracted nMOS mirror (mirror_dc, and mirror_ac and mirror_recovery at sf and fs) at the crossings of the supply and temperature ranges, with the skewed corners of signoff/crossings.toml | doc/mirror.rst |
| `make study-vsn` | the extracted nMOS mirror across the window of VSN, and Ma's Vgs and the tail's knee by device | doc/mirror.rst |
| `make study-ramp` | small-signal capacitance of the front end's ramp at tt and 27 C, against fe_linearity's c_ramp_pf | doc/converter.rst |
| `make linearity-full` | fe_linearity at 17 currents from 100 pA to 10 nA, at tt, ss and ff by -40, 27 and 85 C, with signoff/linearity_full.toml | doc/converter.rst |
| `make study-static` | the front end's supply current by branch from one operating point with the converter parked, at tt and 27 C, beside fe_static's average | doc/converter.rst |
| `make study-sensor-cap` | power-up of the front end at 10 nA with the sensor's 2 pF returned to VDD and to VSS, at tt and 27 C, with signoff/sensor_cap.toml | doc/converter.rst |
| `make converter-crossings` | fe_reset, fe_linearity and fe_startup on the front end's schematic at ss, -40 C, 1.62 V, at ff, 85 C at both supply ends, and at sf and fs at both temperature and supply ends, with the skewed corners of signoff/crossings.toml | doc/converter.rst |

`make pictures` writes the layout pictures of doc/primitives.rst from the built GDS. `make bias-table` runs the bias block's two benches on its schematic at tt, ss and ff and writes the result tables of doc/bias.rst. `make mirror-plot` writes the gain error plots and nine-point tables of the nMOS mirror and of the mirror in its island for doc/mirror.rst.

## Layout of the repository

| folder | holds |
| --- | --- |
| smidgen/ | device drawing, rules, generators, schematics and our own measurements |
| benches/ | ngspice decks, one per bench of the specification |
| signoff/ | smidgen.toml, the locked smidgen.limits.toml, pending, and the study configurations crossings.toml, linearity_full.toml and sensor_cap.toml |
| tests/ | pytest tests, with cases/, fixtures/ and faults/ |
| doc/ | design notes, the review table and reports |
| build/ | everything built, never committed |
