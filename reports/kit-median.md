# Kit median at ss_n40C_1v28

signoff's reference check compares every entry of our nominal delay and slew tables at ss_n40C_1v28 with the kit's own table at the same slew and load. The error of an entry is |ours - kit| / kit, and the median over all entries of the corner must be at most 25% for plain netlists. The kit's tables come from extracted layouts, so this figure decides whether plain netlists can meet the first acceptance check.

## The run

The configuration is named kit-median. `configs/kit-median.toml` holds all six cells at ss, -40 C and 1.28 V, with the CI settings otherwise. `signoff/kit-median.toml` includes the locked `signoff/ci.limits.toml` and names one corner, ss_n40C_1v28, whose lib is the nominal library of this build. It is not part of CI.

The nominal step ran at revision 31778b1 with the latch module and its dispatch in the working tree. Both are committed unchanged in cdbf62d and 3cea59d. The library was written and signoff was run at cdbf62d.

```
PYTHONPATH=. /tmp/venv/bin/python -m palsub run configs/kit-median.toml --build build-kit-median
signoff run signoff/kit-median.toml -v
```

The palsub run finished thresholds, conventions and nominal (689 s on 8 workers) and then stopped in the montecarlo step. `montecarlo.plan_of` asks `characterise.prepare_arcs` for the latch's arcs, and `Cell.evaluate` cannot evaluate the function "IQ" (NameError). The nominal library was therefore written by a direct call with the arguments that the liberty step uses for its nominal variant.

```
from pathlib import Path
from palsub import cli, config, liberty
setup = config.load("configs/kit-median.toml")
build = Path("build-kit-median")
for corner, _ in cli.corners_of(setup, build):
    nominal = {name: data for name, (_, data) in cli.characterised(setup, build, corner.name).items()}
    stem = f"palsub_lpflow__{corner.name}__nominal"
    liberty.write_library(build / "lib" / corner.name / f"{stem}.lib", stem, corner.describe(), nominal,
                          None, None, False, build / "conventions.json", cli.provenance(setup))
```

## Result

signoff reports kit_median_error_ss_n40C_1v28_plain_pct = 26.145 over 1560 entries. The bound of 25% is not met. Note that this is the median of three cells and not of six, because the nominal step left three cells out of the library (below).

| cell | entries | median | delay median | slew median |
|---|---|---|---|---|
| sky130_fd_sc_hd__lpflow_clkbufkapwr_2 | 280 | 19.3% | 17.6% | 21.6% |
| sky130_fd_sc_hd__lpflow_inputiso1p_1 | 720 | 28.0% | 23.0% | 32.5% |
| sky130_fd_sc_hd__lpflow_inputisolatch_1 | 560 | 29.1% | 28.6% | 30.4% |
| all three | 1560 | 26.1% | 22.7% | 28.7% |

The per-cell figures are computed from `build/signoff/kit-median/models/reference.ss_n40C_1v28.csv`. Delay means cell_rise and cell_fall, and slew means rise_transition and fall_transition. Our tables are faster than the kit's in 1262 of the 1560 entries, and in every cell_fall and fall_transition entry.

## Cells left out

| cell | reason in the nominal step |
|---|---|
| sky130_fd_sc_hd__lpflow_inputiso0n_1 | the A and SLEEP_B arcs miss the midpoint guard after refinement |
| sky130_fd_sc_hd__lpflow_isobufsrc_4 | the A arc misses the midpoint guard, and leakage state A&SLEEP is dropped |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8 | the A arc misses the midpoint guard, and both leakage states are dropped |

The midpoint misses all lie in the slew interval from 2.23 to 4.35 ns, at 4.1% to 7.8% on fall_transition (and 4.2% on rise_transition of clkinvkapwr_8), against a guarded bound of 4%. This interval is already one half of a split interval. Refinement used both of its rounds and all four slews that it may add at a corner, so the arcs were left out with their errors. The dropped leakage states carry one slightly negative pin figure each, which read_leakage rejects. These are VPWR of isobufsrc_4 at -6.7e-9 nW, VPB of clkinvkapwr_8 at -6.0e-7 nW and KAPWR of clkinvkapwr_8 at -2.7e-8 nW.

## Other checks of the run

The verdict is FAIL. The arcs check passed 56 of 56 items, and logic passed 3 of 3. These items failed.

| item | check |
|---|---|
| ss_n40C_1v28/plain at 26.145% | reference |
| sky130_fd_sc_hd__lpflow_inputiso0n_1/ss_n40C_1v28/present | liberty |
| sky130_fd_sc_hd__lpflow_isobufsrc_4/ss_n40C_1v28/present | liberty |
| sky130_fd_sc_hd__lpflow_clkinvkapwr_8/ss_n40C_1v28/present | liberty |

signoff also notes that the latch has no setup or hold of D, which build step 3 adds.

## Not run

The montecarlo, fit and liberty steps of palsub did not run, so there are no yield-level libraries for this configuration. A six-cell median under the project's rules was not measured.
