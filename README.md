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

This release extracts nfet_01v8 (W 0.65 um), pfet_01v8_hvt (W 1.00 um) and nfet_01v8_lvt (W 0.65 um) at process corner tt in five length bins each (L 0.15, 0.18, 0.25, 0.50 and 1.00 um), and characterises sky130_fd_sc_hd__inv_2 at tt_025C_1v80 and tt_100C_1v80. Every stage of the extraction is a CMA-ES search followed by a bounded least-squares polish. The L 0.15 um bins start from ngspice's defaults and every longer bin starts stage 1 from the result of the next shorter one, as a pilot on fitting points decided (`doc/design.rst` section 3). Stage 3c fits the forward current of the drain junction (NJS and IJTHSFWD) on an Ib-Vd sweep at every fitting temperature, which a fast input edge reaches when it drives a lightly loaded output beyond the rail; it cost 0.17 to 0.20 worker-minutes a bin in the run 'postcorner extract tt 2026-12-20T20:21Z at commit 697831c'. The table gives the device gate figures on held-out points from `reports/devices.md` (run 'postcorner devices tt 2026-12-20T21:19Z at commit 6229860'). The limits are 5 % above threshold, 0.05 decade below it, and 0.05 decade for the forward bulk current at 100 C.

| Flavour | L (um) | Above threshold | Below threshold | Bulk current at 100 C | Published |
|---|---|---|---|---|---|
| nfet_01v8 | 0.15 | 1.16 % | 0.0071 decade | 0.0094 decade | yes |
| nfet_01v8 | 0.18 | 3.05 % | 0.0105 decade | 0.0145 decade | yes |
| nfet_01v8 | 0.25 | 2.61 % | 0.0070 decade | 0.0091 decade | yes |
| nfet_01v8 | 0.50 | 1.52 % | 0.0036 decade | 0.0073 decade | yes |
| nfet_01v8 | 1.00 | 1.27 % | 0.0021 decade | 0.0070 decade | yes |
| pfet_01v8_hvt | 0.15 | 1.85 % | 0.0113 decade | 0.0093 decade | yes |
| pfet_01v8_hvt | 0.18 | 1.54 % | 0.0088 decade | 0.0096 decade | yes |
| pfet_01v8_hvt | 0.25 | 0.65 % | 0.0068 decade | 0.0099 decade | yes |
| pfet_01v8_hvt | 0.50 | 0.25 % | 0.0105 decade | 0.0104 decade | yes |
| pfet_01v8_hvt | 1.00 | 0.15 % | 0.0014 decade | 0.0108 decade | yes |
| nfet_01v8_lvt | 0.15 | 4.86 % | 0.0188 decade | 0.0090 decade | yes |
| nfet_01v8_lvt | 0.18 | 6.50 % | 0.0278 decade | 0.0135 decade | no, misses the gate |
| nfet_01v8_lvt | 0.25 | 4.25 % | 0.0171 decade | 0.0119 decade | yes |
| nfet_01v8_lvt | 0.50 | 2.39 % | 0.0080 decade | 0.0088 decade | yes |
| nfet_01v8_lvt | 1.00 | 3.83 % | 0.0133 decade | 0.0074 decade | yes |

Fourteen bins are published. Each serves its swept length and the fitted width within 1 %, and ngspice finds no model at any other drawn length or finger width, because the gate judged no other. nfet_01v8_lvt L 0.18 um misses the gate, so its card has no model near that length, and the bin stands in `signoff/pending` with its figures. The nfet_01v8 L 0.15 um fit was chosen after held-out figures had been seen (stage 1 of the first extraction, polished), and every longer nfet_01v8 bin starts from it. The device report says so. nfet_01v8_lvt L 0.15 um took its stage 1 from the stall pilot, whose rule was adopted on fitting losses. A minimum-length bin costs 60 to 63 worker-minutes and a longer bin 26 to 34, against the target of 30, which stands in `signoff/pending`.

With these cards, `signoff run signoff/postcorner.toml` in the CI runs of commit d0543a7 ended SIGNOFF PASS. Its spec check held the 42 device gate rows of the fourteen published bins, the validation rows and the report row. Every arc of inv_2 at both corners lay within signoff's 5 % or 2 ps, and the median error against the kit's shipped tables was 5.7 % at tt_025C_1v80 and 5.8 % at tt_100C_1v80. All fifteen planted faults of `doc/design.rst` section 7 were caught, among them the exchanged-device fault, on the refusal line of the characterisation step, and the junction current fault, which fails the nfet_01v8 L 0.15 um bulk current row and the validation row at 1.28 V and -30 C. The rebuilt device report differed from the committed one in no figure. Everything of the design not built or not met yet stands in `signoff/pending`.

The validation set spans 1.05 V to 1.93 V and -30 C to 115 C in 30 points, and CI plays a sample of 11 of them beside tt_100C_1v80 (`doc/design.rst` section 9). With these cards the sample's worst ratio of error to allowance is 0.414 (inv_2 fall delay at 1.5 ns input slew and 0.5 fF at 1.44 V and 0 C, 2.61 ps slow), and at 1.28 V and -30 C, where the junction current at ngspice's defaults had given 1.482, it is 0.293. `make validate` played the whole set in the run 'postcorner validate tt 2026-12-20T21:18Z at commit 6229860', whose report is `reports/validation.md`. Its worst ratio over what the library holds is 0.875 (the same fall delay at 1.62 V and 0 C, 1.75 ps slow against a kit delay of -4.05 ps). One point misses: at 1.62 V and -30 C that fall delay is 2.26 ps (12.6 %) slow, a ratio of 1.129, two thirds of it from the pfet_01v8_hvt card's gate-drain capacitance. inv_2's A->Y is therefore left out of the library at tt_n30C_1v62 by `config/cells.toml` and stands in `signoff/pending` until the gate charge is fitted again.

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
