# Liberty samples

These files are generated. `make test` builds them from `configs/ci.toml` under `build/lib/`, and they are copied here by `cp build/lib/*/*.lib lib/`. Each file's `comment` attribute names the configuration, revision and seeds of the run that wrote it. signoff's rebuilt check compares them with every CI build.

The samples of revision 1e56a87, ab672b4 and c52684e were written when the latch margins changed. The margins step and then the liberty step ran again on a copy of the CI build of 1e56a87, whose Monte Carlo samples and fits are those of every later CI build with the same seeds, and each file's comment names the three revisions.
