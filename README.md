# KERF — Kit for Extracted RF

A Python verification kit for transmitter blocks on IHP SG13G2: benches, corners, Monte Carlo,
yield, layout checks, extraction and a datasheet. It is proven on our own design, a 24 GHz
current-mode transmit chain at 1.2 V (3-bit IF attenuator → self-switching up-mixer →
current-mirror driver), after the 0.13 µm approach in `../shared/references/`.

## The two commands

On a fresh machine of this kind (ngspice, xschem, Magic, Netgen, KLayout on PATH; the IHP kit
under `$PDK_ROOT/ihp-sg13g2`, `PDK_ROOT` defaults to `/opt/pdk`):

```sh
make main    # sets up .venv; hand analysis, the frozen table, the whole chain's table over corners and mismatch, then the datasheet
make test    # sets up .venv, runs the test suite (CI runs this through .ci/run, then prints make unmet)
```

`make test` runs two test files at a time (pytest-xdist, `--dist loadfile`), so that a layout, DRC or LVS
test overlaps a simulating one; every run, netlist, layout and extraction folder is locked per worker. On a
clean clone `.ci/run` took 23.3 min on 2 cores (`taskset -c 0,1`, 44 CPU-minutes; 2026-12-17, 616 tests at
commit 441bf5e, the extractions in three styles included); 23.5 min for 542 tests at commit 9790903 the same
day; an earlier measurement the same day, 457 tests, had given 51.7 min on 2 cores (99 CPU-minutes)
on the machine of that session; the difference was not investigated. The chain's short-form transients are most
of it.

Each one creates `.venv` with `python3 -m venv` and `pip install -e .[test]` (numpy, scipy, sympy,
scikit-rf, spicelib, pyyaml, matplotlib, jinja2, pytest), checks that `PDK_ROOT` holds `ihp-sg13g2`,
and starts every tool with `PDK=ihp-sg13g2`.

## The designer's entry points

| target | what |
|---|---|
| `make unmet` | the one list of what is not met (`kerf/unmet.py`): every figure of the table at each corner, Monte Carlo statistic and view (schematic, extracted) that is not met or not run, and every item of the brief's inventory (`design/brief.yaml`: blocks, benches, views, planted faults, the next release) not built; `.ci/run` prints it at its very end |
| `make hand` | hand analysis as code (`hand/`): mirror gain, S12 with/without L_RES (sympy), width sweep, spiral model, budget; writes `hand/README.md` and `hand/plots/` |
| `make spec` | the frozen specification table (`design/chain/spec.yaml`) |
| `make netlist` | netlist every bench with xschem |
| `make sim [BLOCK=b]` | typical corner (every figure, or one block's) |
| `make corners [BLOCK=b]` | tt, ss, ff and the supply sweep 1.0–1.32 V |
| `make mc [BLOCK=b]` | fixed-seed mismatch Monte Carlo |
| `make short [BLOCK=b]` | the CI short form (the figures' `short:` entries) |
| `make layout drc lvs [BLOCK=b]` | Magic layout, the kit's full KLayout DRC deck and its LVS, for attenuator, driver, mixer and the chain top (or one block); LVS also compares each device's size (the deck's own tolerance, 1e-6 of the mean), gate fingers, spirals and the block's port order (stated in each layout script, written into the GDS by `kerf.layout`) with the schematic's `.subckt` line |
| `make pex [BLOCK=b]` | Magic RC extraction of every laid-out block and of the whole chain top (flat, checked device by device against the flattened schematic; capacitance rebuilt from Magic's `.ext`; a reduced copy for simulation, `kerf/pex.py`, `kerf/pexrc.py`), once in each extraction style a corner is paired with (tt `ngspice()`, ss `ngspice(hrhc)`, ff `ngspice(lrlc)`: `kerf/corners.py`), and the pre- vs post-layout figures at tt (`build/pex_<block>.md`, `kerf/pexreport.py`) |
| `make pex-rc` | what the RC corner does: per block the R and C of its three heaviest RF nets in each style, and the chain's conversion gain at tt, ss, ff on the paired extraction beside the nominal one (`build/pex_rc_corners.md`, copied to `docs/pex_rc_corners.md`) |
| `python -m kerf.behav` | the chain's Verilog-A behavioural model (`design/chain/model/chain_beh.va`): fitted to the chain's tt runs, compiled with OpenVAF, run on the same benches; agreement table in `build/behav/chain_beh.md` |
| `make png` | KLayout picture of the layout: `build/layout/chain/chain.png`, small copy `docs/chain_layout.png` |
| `make datasheet` | LEF abstracts of every laid-out block, the chain's top cell included (`build/views/<block>/<block>.lef`, `python -m kerf.views`), and the datasheet from `build/results_*.json` (`build/datasheet/`: md, html, plots, the chain's curves - Pout/IM3 vs Pin, LO-leakage histogram, supply sweep, S22/S11 (`kerf/curves.py`) - and its tt Touchstone files `chain_sp_*.s2p`; text copy `docs/datasheet.md`) |

`python -m kerf check --block B [--figure F] [--corners tt,ss] [--no-mc|--mc-only] [--short]`
runs any part of the table. Runs live in `runs/<bench>-<corner>-<hash>/` (git-ignored) and are
cached by the hash of their deck: an interrupted job resumes where it stopped. Reports go to `build/`:
`check_<block>[_short].md` and its machine-readable twin `results_<block>[_short].json` (`kerf/results.py`),
which `python -m kerf.datasheet` reads (with per-point curves for the plots; `python -m kerf.results --refresh FILE`
adds them to an older file from its finished runs, simulating nothing).

## Layout of the repository

```
kerf/            the kit: spec, corners, netlist (xschem), deck, run (ngspice via spicelib), engine, measure/, figures, report, cli
design/<block>/  per block: <block>.sch/.sym, benches/*.sch, README.md; design/chain/spec.yaml is the specification table
design/README.md the bench conventions the engine relies on
hand/            hand analysis as code and its report
tests/           pytest; tests/cases holds our own test inputs (a probe block, engine test tables, the frozen spec);
                 tests/faults holds the planted layout faults, each a patch that a test applies to a copy of design/
```

## What `make main` prints today
1. `make hand`: the hand analysis and its report `hand/README.md` (plots in `hand/plots/`): mirror gain,
   S12 with and without L_RES (sympy against ngspice), the output-device width sweep, the spiral model,
   and the feasibility budget of every row.
2. `make spec`: the frozen specification table (`design/chain/spec.yaml`, frozen at Milestone 1; the
   brief's figure is printed beside any revised limit - none was revised).
3. `kerf check`: every figure of the table - attenuator, driver and chain - at tt, ss, ff and the supply
   sweep, 40 fixed-seed mismatch runs (attenuator rows and the chain's LO leakage) with their yield reports,
   and the area measured from the chain's layout (`build/check_chain.md`, `build/results_chain.json`).
   About 37 minutes on 8 cores from an empty run cache (1,303 runs; the chain's transients dominate).
4. After `make pex` (the extracted views exist): `kerf check --view pex --corners tt,ss,ff`, the same
   table on the extracted views at tt, ss and ff, each corner on its own RC extraction (tt nominal, ss high R
   and high C, ff low R and low C), with the Monte Carlo on tt's (`build/check_chain_pex.md`,
   `build/results_chain_pex.json`); about two hours more on 8 cores (one extracted transient of the chain
   takes 5-12 minutes against 2-3 on the schematic). Without `make pex` it says so and the
   post-layout columns read "not run".
5. The LEF views and the datasheet (`build/datasheet/`, text copy `docs/datasheet.md`): the table with
   pre- and post-layout columns, and a per-corner pre/post table with the shift of every figure.
6. The list of what is not met (`make unmet`), after a commit-size copy of the whole table's results
   (`docs/results/results_chain.json`, and `results_chain_pex.json` after `make pex`) is kept for CI.
   Kept today besides: the attenuator's whole extracted table on its paired extractions
   (`results_attenuator_pex.json`) and the extracted CI short form (`results_chain_pex_short.json`).
`make main` exits non-zero while any row fails (see the list, `docs/datasheet.md` and the blocks' READMEs).

## What is not met
`make unmet` prints one list, and `.ci/run` prints the same list at its very end, after the tests and whatever
their result. Each line: block, row, figure, corner or Monte Carlo statistic, view, best value, limit, and
where the value comes from (a whole-table results file of `make main`, its committed copy in `docs/results/`,
or the CI short form the tests just ran); a figure that no valid result holds is "NOT RUN", never met. A
results file carries the hash of what its values depend on (`kerf.results.INPUTS`: schematics, spirals,
corners, decks, measures, and for the extracted view the layout and extraction code) and each figure's bench,
conditions, sweep and Monte Carlo: when either differs from today's, the file is stale and its figures count
as not run. On the extracted view a corner counts only from a file that ran it on the RC extraction it is
paired with today (the file's `rc_extraction`), and the list's view column names that extraction. The second part lists every item of the brief's inventory (`design/brief.yaml`) not found built.
The list is empty only when every figure is met everywhere and every item is built.

A failing row does not fail CI: it is on the list. The tests check that every bench gives a value, the physics
of the values (and some against a second route, e.g. the driver's `.noise` gain against its S21), that every
gate fails just past its limit and passes just inside, and that planted faults fail their checks; none judges
a row of the design against its limit.

## Measurements
`kerf/measure/` holds small functions with units in their names, each tested on a synthetic signal:
coherent FFT tone power on exact bins (`fft`), resampled coherent records from a transient (`tran`),
S-parameters from ngspice ports via scikit-rf with a Touchstone file beside every S-parameter run
(`sparam`, `ports.s2p` in the run folder), step error and phase (`atten`), integrated noise and noise
figure (`noise`). `kerf/figures.py` turns bench runs into the specification's figures; `kerf/montecarlo.py`
gives yield with its Clopper-Pearson interval and the devices whose mismatch moves a figure most.

## Packages
Everything comes from PyPI as named in `pyproject.toml`; nothing was substituted.

## Corners
tt 27 °C 1.2 V; ss 125 °C 1.08 V with res_wcs/cap_wcs; ff −40 °C 1.32 V with res_bcs/cap_bcs; the
supply sweep at tt; mismatch from the kit's `*_mismatch` sections with fixed seeds. On the extracted view
each corner runs on its own RC extraction (Magic's `ngspice` style of the kit): tt on `ngspice()`, ss on
`ngspice(hrhc)` (high R, high C), ff on `ngspice(lrlc)` (low R, low C); the supply sweep and the Monte Carlo
on tt's. Why these pairings: `kerf/corners.py`; the same definitions in the table's `corners:`
(`design/chain/spec.yaml`), compared with the engine's decks by `tests/test_corners.py`.
