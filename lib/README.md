# Liberty samples

These files are generated. Like every Palsub library, they model the kit's plain netlists, which carry no layout parasitics, so laid-out cells are slower than these tables say. `make test` builds them from `configs/ci.toml` under `build/lib/`, and they are copied here by `cp build/lib/*/*.lib lib/`. Each file's `comment` attribute names the configuration, revision and seeds of the run that wrote it. signoff's rebuilt check compares them with every CI build.

The samples in this revision come from the CI build of 429f5f1, a `palsub run configs/ci.toml` in a clean work tree. That build writes the nominal libraries only, because every yield-level library of the CI sample leaves out each sampled cell for a check that it misses (`signoff/pending`, `reports/checks.md` and `reports/check-points.md`). In the tt_025C_0v60 library the latch carries min_pulse_width alone, because its setup and hold tables miss between their index points and are left out.
