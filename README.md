# Apuzel

Apuzel sizes, draws and signs off `hpf1`, the switched-capacitor high-pass loop filter of a high-pass sigma-delta modulator in SKY130. The filter is built around the folded-cascode OTA `hpf1_ota` with switched-capacitor common-mode feedback, cap_mim_m3_1 capacitors and transmission-gate switches. The layouts are drawn with klayout.db on the project's own primitives.

## 1. Fresh machine

The first command installs the package into a new environment and runs the main job, which builds every view and signs it off. The second command runs the tests in that environment.

    python3 -m venv .venv && . .venv/bin/activate && pip install ".[test]" && make
    . .venv/bin/activate && make test

CI runs `.ci/run`, which does the same in an environment of its own, runs the sign-off whole, runs the second command and prints signoff/pending.

## 2. Tools

The project needs the following tools on PATH and the kit sky130A under $PDK_ROOT.

| Tool | Used for |
|---|---|
| signoff | DRC, LVS, extraction and the benches at every corner; the project's sign-off |
| xschem | netlisting the generated schematics |
| ngspice | simulation, and the device and switch tables |
| magic, netgen, klayout | used by signoff for extraction, LVS and DRC |
| python3 (3.11) | the package and its tests |

The Python packages are numpy, scipy, optuna, spicelib, klayout and pyyaml, and for the tests pytest and docutils, all installed from PyPI by the commands above.

## 3. Sign-off

`signoff run signoff/hpf1.toml` judges what the build has made against the specification in signoff/hpf1.limits.toml, a copy of the locked file. Only a run whose last line is SIGNOFF PASS is signed off. A run that ends in SIGNOFF OPEN has failed items that all stand in signoff/pending, each with its reason, and is not signed off. The pending list also names every row, cell and planted fault of the specification that is not built yet, and, under keys that begin with release:, what the project itself still owes before a release.

## 4. Flow

Each step is a make target that reads the output of the step before it.

| Target | Reads | Writes |
|---|---|---|
| make tables | the kit's models | build/gmid/CORNER.npz, one file for each of 15 corners |
| make schematics | design/hpf1.yaml | xschem/*.sch, xschem/*.sym, build/spice/*.spice |
| make layout | design/hpf1.yaml | build/gds/*.gds |
| make signoff | the views | build/signoff/hpf1/report.json |
| make check-rings | build/gds/hpf1_ota.gds | the guard-ring report on standard output |
| make test | the sources | the test report |

`make` runs the schematics, the layout and the sign-off. `make tables` is run on its own, since nothing that `make` builds reads the tables yet. Its build time on eight and on two cores is given in "Device and switch tables", section 6. The sizer is not built yet, so design/hpf1.yaml holds a hand-chosen sizing of the OTA and of the filter's capacitors and switches, described in "hpf1_ota OTA" and "hpf1 filter".

The sign-off runs the bench benches/ota_op.sp on the extracted OTA at every corner, and the project's own rows of hpf1_ota in signoff/hpf1.toml judge it. It also runs the command benches benches/loop.py, benches/step.py, benches/coef.py and benches/noise.py on the filter hpf1 at every corner, the coef bench again on 30 mismatch samples at tt, and benches/pole.py at tt. The filter has no layout yet, so signoff holds its rows on the schematic netlist, and the rows stay in signoff/pending until the layout exists. The noise row is missed on the schematic at tt and the hot corners, as "hpf1 noise", section 5, explains. The deck benches/ota_devices.sp reads device parameters, which only the schematic netlist names, and prints the branch currents and saturation margins. tests/test_ota.py runs both decks on the schematic netlist at tt and compares them with the hand calculation.

`python -m apuzel.sim.noise_study` writes the filter's schematic for several values of Cs and prints their noise at tt and tt_hot as the list-table of "hpf1 noise", section 6.

`make tables-summary` prints the worst switch resistance over the signal swing at every corner from the built tables, and `apuzel tables-summary --rst` writes the same figures as the list-table of "Device and switch tables", section 4. `make tables-speed` times one library load against one ngspice run for each bias point.

## 5. Documents

| Document | Content |
|---|---|
| doc/design_review.rst | the review findings, their fixes and the tests that cover them |
| doc/gmid_tables.rst | the device and switch tables, their checks and their build time |
| doc/hpf1_ota.rst | the OTA's sizing, hand calculation, corner results and benches |
| doc/hpf1_filter.rst | the filter's circuit, the loop, step, coef and pole benches, their checks and corner results, and the settling and pole repairs |
| doc/hpf1_noise.rst | the noise bench's method and checks, its corner results and the study of noise against Cs |
