# Test input of tests/test_heldout.py: a configuration whose extra seed list takes the second default
# seed of tools/heldout.py, which the seed check must refuse
name = "uses-default"

[montecarlo]
seeds = [1001]
extra_seeds = [6102]
pilot_seed = 901

[margin]
seed = 3001
