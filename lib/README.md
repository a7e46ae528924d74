# Liberty samples

These files are generated. `make test` builds them from `configs/ci.toml` under `build/lib/`, and they are copied here by `cp build/lib/*/*.lib lib/`. Each file's `comment` attribute names the configuration, revision and seeds of the run that wrote it. signoff's rebuilt check compares them with every CI build.

The samples in this revision come from a CI build of the work tree of ccbafee with the changes of issue 33 (the longer sample step and the latch's Monte Carlo left to the release), so their comment names ccbafee-dirty. The nominal libraries of that build differ from those of ccbafee in that comment alone.
