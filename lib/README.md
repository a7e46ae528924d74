# Liberty samples

These files are generated. `make test` builds them from `configs/ci.toml` under `build/lib/`, and they are copied here by `cp build/lib/*/*.lib lib/`. Each file's `comment` attribute names the configuration, revision and seeds of the run that wrote it. signoff's rebuilt check compares them with every CI build.
