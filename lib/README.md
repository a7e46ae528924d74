# Liberty samples

These files are generated. `make test` builds them from `configs/ci.toml` under `build/lib/`, and they are copied here by `cp build/lib/*/*.lib lib/`. Each file's `comment` attribute names the configuration, revision and seeds of the run that wrote it. signoff's rebuilt check compares them with every CI build.

The samples in this revision come from the clean-clone CI build of 7f5693d, whose run `reports/ci-timing.md` gives.
