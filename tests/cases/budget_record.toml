# ==============================================================================
# budget_record.toml : small budget record for the tests
# ==============================================================================
# Made-up figures for tests/test_budget.py, from no run. At 1 s a device-case
# the ss corner is far over its target.

[corner.tt_025C_1v80]
seconds_total = 305.0
seconds_load  = 5.0
device_cases  = 600
kept_share    = 0.5
run           = "test case, tt"

[corner.ss_100C_1v60]
seconds_total = 605.0
seconds_load  = 5.0
device_cases  = 600
kept_share    = 0.25
run           = "test case, ss"

[ci.eight]
setup         = 60
settling      = 100
interpolation = 20
beside        = 200
after         = 300
run           = "test case, eight cores"

[ci.two]
setup         = 120
settling      = 100
interpolation = 40
beside        = 400
after         = 600
run           = "test case, pinned to two"

[scale]
replicas      = 4
rate_single   = 0.5
rate_replicas = 1.0
run           = "test case, four copies"
