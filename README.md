# postcorner

postcorner extracts BSIM4 model cards for sky130 devices from ngspice sweeps of the kit's own models, with a multi-stage CMA-ES written in numpy. It plays the fitted cards back in the kit's standard cells and writes Liberty at the supply and temperature asked for. Its users are sign-off and library engineers who want to see how the shipped corners move with voltage and temperature, from simulations they can rerun.

## 1 Use

Two commands do all of the set-up. The first runs the main job on the embedded default (process corner tt, the published flavours, the characterised cells, Liberty at the CI sample corners, then sign-off). The second runs the tests. Both begin with `make install`, which installs the pinned packages of `requirements.txt` into a virtual environment in `build/venv` made from the first `python3` on the PATH, because a distribution's own interpreter refuses pip (PEP 668). Every step, test and sign-off bench runs with `build/venv/bin/python`.

```
make
make test
```

`make extract` reruns the extraction, which is not part of CI because its output (`fits/`) is committed. `build/venv/bin/python -m postcorner validate` plays the cells back with the cards and with the kit's models at CI's sample of the validation points and at the unseen corners. `make validate` plays the whole validation set of 30 points over the V-T domain outside CI and writes `build/reports/validation.md`, which `make publish` copies to `reports/` while it is newer than the cards. Each step also runs alone as `build/venv/bin/python -m postcorner STEP` with `--corner` and `-j`, and `build/venv/bin/python -m postcorner STEP --help` gives what it reads and writes.

A step that cannot run (ngspice missing or failing, a card that ngspice rejects, a fit, table, cache entry or configuration file that cannot be read, a process corner that is not configured, a cell whose transistors miss its function or that no published card serves, a worker count below 1, a file where an output folder belongs) exits 1 with one line naming the file and leaves every earlier output in place. Each step runs its decks in `build/runs/HOST-PID`, and a failed step moves the folders that its message names to `build/failed/STEP`, where the message points. `doc/design.rst` section 10 lists the cases and their tests.

Every step writes under `build/` only. The committed views (`cards/`, `lib/` and `reports/`) are written by `make publish`, which is run by hand after an extraction or characterisation run and copies them from the build. Sign-off then compares the committed views with a build that could not overwrite them.

## 2 Tools

The table lists what the project needs on the machine. Every number comes from the project's own ngspice runs, so nothing here is optional.

| Tool | Used for |
|---|---|
| ngspice 45 | every sweep, extraction candidate and cell playback |
| sky130A process kit in `$PDK_ROOT` | device models (`libs.tech/combined`), cell netlists and Liberty headers |
| OpenSTA (`sta`) and Yosys | reading the written Liberty, inside sign-off |
| `signoff` | the project's sign-off command |
| Python 3.11 or 3.13 with its venv module (Debian's `python3-venv`) | `build/venv`, which holds numpy, pandas, scipy and matplotlib for the package (scipy for the least-squares polish, matplotlib for the device report's plots) and pytest for the tests |

scikit-learn joins the dependencies with the V-T surfaces, which this release does not build yet.

## 3 Sign-off

`signoff run signoff/postcorner.toml` is the project's sign-off. It reads every Liberty file written, simulates delays and slews again with the kit's models on the same kit netlists, compares the kit's shipped tables where the kit ships the corner, and holds the device gate to its limits. Only a last line of `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that every failure stands on `signoff/pending`, which CI prints and which lists everything of the design that is not built or not met yet.

## 4 Results

This release extracts nfet_01v8 (W 0.65 um), pfet_01v8_hvt (W 1.00 um) and nfet_01v8_lvt (W 0.65 um) at process corner tt in five length bins each (L 0.15, 0.18, 0.25, 0.50 and 1.00 um), and characterises sky130_fd_sc_hd__inv_2 at tt_025C_1v80 and tt_100C_1v80. Every stage of the extraction is a CMA-ES search followed by a bounded least-squares polish. Stage 1 fits Cgg at Vds 0.05 V with the drain current, so that the flat band comes from the long-channel threshold terms, and stages 3 and 4 see Cgg away from 27 C (`doc/design.rst` section 3). The bins were extracted again for that from their earlier fits in the run 'postcorner extract tt 2026-12-21T05:07Z at commit 92fa594', pfet_01v8_hvt L 0.15 um in the run 'postcorner extract tt 2026-12-21T05:50Z at commit f0906ae' with the Cgg weight at 0.3. Where the new fit missed the device gate (nfet_01v8 L 0.15, pfet_01v8_hvt L 0.25 and 0.50, nfet_01v8_lvt L 0.15, 0.25 and 0.50), the bin keeps the first extraction's fit and the miss stands in `signoff/pending`. The table gives the device gate figures on held-out points from `reports/devices.md`. The limits are 5 % above threshold, 0.05 decade below it, and 0.05 decade for the forward bulk current at 100 C.

| Flavour | L (um) | Above threshold | Below threshold | Bulk current at 100 C | Published |
|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 1.28 % | 0.0076 decade | 0.0094 decade | yes |
| nfet_01v8 | 0.18 | 3.14 % | 0.0090 decade | 0.0145 decade | yes |
| nfet_01v8 | 0.25 | 2.44 % | 0.0085 decade | 0.0091 decade | yes |
| nfet_01v8 | 0.50 | 1.54 % | 0.0053 decade | 0.0073 decade | yes |
| nfet_01v8 | 1.00 | 2.97 % | 0.0097 decade | 0.0070 decade | yes |
| pfet_01v8_hvt | 0.15 | 4.04 % | 0.0250 decade | 0.0093 decade | yes |
| pfet_01v8_hvt | 0.18 | 4.14 % | 0.0352 decade | 0.0096 decade | yes |
| pfet_01v8_hvt | 0.25 | 0.65 % | 0.0068 decade | 0.0099 decade | yes |
| pfet_01v8_hvt | 0.50 | 0.25 % | 0.0105 decade | 0.0104 decade | yes |
| pfet_01v8_hvt | 1.00 | 0.17 % | 0.0020 decade | 0.0108 decade | yes |
| nfet_01v8_lvt | 0.15 | 4.86 % | 0.0188 decade | 0.0090 decade | yes |
| nfet_01v8_lvt | 0.18 | 19.50 % | 0.0684 decade | 0.0135 decade | no, misses the gate |
| nfet_01v8_lvt | 0.25 | 4.25 % | 0.0171 decade | 0.0119 decade | yes |
| nfet_01v8_lvt | 0.50 | 2.39 % | 0.0080 decade | 0.0088 decade | yes |
| nfet_01v8_lvt | 1.00 | 3.79 % | 0.0207 decade | 0.0074 decade | yes |

Fourteen bins are published. Each serves its swept length and the fitted width within 1 %, and ngspice finds no model outside these windows. The gate judged only the swept length at the fitted width. Other sizes inside a window run without a warning, drawable ones on the kit's 5 nm grid among them (L 0.495, 0.505 and 0.99 to 1.01 um, W 0.645 and 0.655 um for the nfets, W 0.99 to 1.01 um for the pfet), and at some of them the cards miss the gate's bounds. nfet_01v8_lvt L 0.18 um misses the gate with both its fits, so its card has no model near that length.

The capacitance gate plays inv_2's A pin with the cards and with the kit's models at 1.05, 1.28, 1.55 and 1.80 V, each at -40 C and 125 C. Stage 3 of the two L 0.15 um bins that inv_2 uses also fits the gate charge over a cell's input swing at -40 C and 125 C (runs 'postcorner extract tt 2026-12-21T10:00Z at commit bdde260' and, for stages 3b and 4 after it, '...10:22Z at commit bdde260'). With these cards the gate's worst error is 0.75 % (limit 2 %), against 5.57 % with the first cards, and the worst cold-to-hot difference is 0.98 points at 1.05 V (limit 1 point), against 1.30 points before the charge term (run 'postcorner capacitance tt 2026-12-21T10:47Z at commit 46848c5'). The margin is 0.02 point, and the change review found that the term can rank card sets against the gate, so a term on the charge between a cell's end states stands in `signoff/pending`. The fo4 crossover of inv_2 (falling edge driven by an ideal 100 ps ramp, -40 C against 125 C) is 1.0387 V with the cards and 1.0441 V with the kit's models, 5.4 mV apart, against 21.1 mV with the first cards.

The validation set spans 1.05 V to 1.93 V and -30 C to 115 C in 30 points, and CI plays a sample of 11 of them beside tt_100C_1v80 (`doc/design.rst` section 9). With these cards the sample's worst ratio of error to allowance is 0.694 (at 1.76 V and 100 C), and `make validate` gives 0.881 over the whole set (inv_2's A->Y fall delay at 1.62 V and -30 C, 1500 ps, 0.5 fF, 1.76 ps slow), whose report is `reports/validation.md` (run 'postcorner validate tt 2026-12-21T10:47Z at commit 46848c5'). That point, where the first cards missed by a ratio of 1.129 and inv_2's A->Y was left out, played at 0.785 before stage 3 fitted the gate charge, and nothing is left out.

`.ci/run` on a clean clone of commit 95438b5 with an empty HOME on two cores (`taskset -c 0,1`) took 1173 s to its end: the tests (952 passed, and the five listed misses printed) 453 s, the build 219 s, and sign-off 497 s, of which the 16 planted faults took 413 s and all were caught. It ended SIGNOFF PASS, with the capacitance gate at 0.75 % and 0.98 points, and then printed `signoff/pending`, whose rows keep a release from being cut.

The table gives the time of each step of `.ci/run` on clean clones of commit d0543a7 with an empty HOME on two cores each, once with the machine's Python 3.11 alone on the machine (`taskset -c 0,1`) and once with Debian's Python 3.13 first on the PATH (`taskset -c 6,7`) while two other CI runs shared the machine. In both the tests also ran two listed misses. The budget is 60 minutes on two cores.

| Step | Python 3.11 alone (s) | Python 3.13 shared (s) |
|---|---|---|
| tools | 4 | 5 |
| tests (virtual environment, sweeps, cards and 784 tests) | 519 | 609 |
| build (device gate, characterisation, Liberty) | 207 | 258 |
| signoff (checks, then 15 planted faults) | 614 | 596 |
| total | 1344 | 1468 |

## 5 Layout

The design is in `doc/design.rst`, the review of the design in `doc/design_review.rst` and the reasons for each fitted parameter and bound in `doc/parameter_groups.rst`. Generated files that are committed (`fits/`, `cards/`, `lib/`, `reports/`) each name the generator and the run that made them.
