"""Print the pinned dependencies of pyproject.toml, the test extra included, for pip."""

import sys
import tomllib

with open(sys.argv[1], "rb") as handle:
    project = tomllib.load(handle)["project"]
print(" ".join(project["dependencies"] + project["optional-dependencies"]["test"]))
