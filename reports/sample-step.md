# Forced time step of the sample decks

Each sample deck kind ran at the product's forced time step and at a step 4 times finer, on seed 5501 with 50 instances, at the table centre in the pilot's window, as the montecarlo step runs its pilot deck. The decks carry no leakage states. Revision ccbafee with uncommitted changes, with montecarlo.SAMPLE_STEPS and latch.SAMPLE_STEPS at 500 and 1500 as in the work tree. Points and windows come from the nominal data of build-dev (palsub run of configuration ci, revision ccbafee-dirty, seeds 1001,1002).

A change is the product step's value less the finer step's, over the finer step's value, for every delay and slew of every instance. Deck seconds are the wall time of each ngspice process on one thread, with 3 decks at a time. Other work shared the machine's 8 cores, with a one-minute load average of 9.2 before the decks and 9.4 after them, so the seconds are longer than on an idle machine and their ratios are rough figures.

## Plain transients

| corner | cell | arcs | print steps | finer print steps | deck s | finer deck s | finer over product | largest change | where | values | unmeasured |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | lpflow_inputiso1p_1 | A, SLEEP | 500 | 2000 | 17.8 | 39.7 | 2.22 | +0.126% | A rise_transition instance 30 | 400 | 0 |
| tt_025C_0v60 | lpflow_inputiso1p_1 | A, SLEEP | 500 | 2000 | 26.2 | 44.3 | 1.69 | +0.651% | SLEEP rise_transition instance 9 | 400 | 0 |
| ss_n40C_1v28 | lpflow_clkbufkapwr_2 | A | 500 | 2000 | 13.7 | 20.8 | 1.52 | -0.056% | A fall_transition instance 48 | 200 | 0 |
| ss_n40C_1v28 | lpflow_inputisolatch_1 | D | 500 | 2000 | 39.4 | 57.4 | 1.46 | -0.006% | D fall_transition instance 5 | 200 | 0 |
| tt_025C_0v60 | lpflow_inputisolatch_1 | D | 500 | 2000 | 61.6 | 57.0 | 0.93 | +0.147% | D rise_transition instance 35 | 200 | 0 |

## Enable transients

| corner | cell | arcs | print steps | finer print steps | deck s | finer deck s | finer over product | largest change | where | values | unmeasured |
|---|---|---|---|---|---|---|---|---|---|---|---|
| ss_n40C_1v28 | lpflow_inputisolatch_1 | SLEEP_B | 1500 | 6000 | 78.2 | 147.1 | 1.88 | +0.047% | SLEEP_B rise_transition instance 47 | 200 | 0 |
| tt_025C_0v60 | lpflow_inputisolatch_1 | SLEEP_B | 1500 | 6000 | 76.3 | 133.6 | 1.75 | +0.087% | SLEEP_B rise_transition instance 35 | 200 | 0 |

## Largest change per kind

| kind | corner | largest change |
|---|---|---|
| plain | ss_n40C_1v28 | +0.126% |
| plain | tt_025C_0v60 | +0.651% |
| enable | ss_n40C_1v28 | +0.047% |
| enable | tt_025C_0v60 | +0.087% |

Unmeasured values had no value at either step. No value had a number at one step and none at the other. `tests/cases/sample-step-limits.json` holds the largest changes for the test.
