# Between-point cases

`palsub_lpflow__tt_025C_0v60__nominal.lib` is the tt_025C_0v60 nominal library of `lib/` as committed at revision b25e293. It was written by the liberty step of `make test` for configuration ci, and its comment names the revision of that build's code. Its latch's setup and hold tables on the three-point constraint index miss between their index points, so `tests/test_between.py` expects the gate to fail on it.

`garbled.lib` is a hand-written file whose setup table has rows of two values on an index of three.
