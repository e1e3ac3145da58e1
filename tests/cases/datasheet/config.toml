include = "tests/cases/datasheet/limits.toml"

[[spec]]
name = "hold_droop_fast_hot"
figure = "hold.droop_mv"
max = 10
unit = "mV"
about = "change of C1's voltage over 100 us of hold at fast, 105 C, 1.14 V"

[[spec]]
name = "divider_freerun"
figure = "divider.freerun_mhz"
stretch = true
unit = "MHz"
about = "free-running div frequency with no input, highest over N = 4, 5, 6; the logic must never count it"

[[spec]]
name = "model_bandwidth"
figure = "loop.bw_model_diff_pct"
max = 10
unit = "%"
about = "difference of the model's linear bandwidth from the transistor loop's, from the same phase step in lock"

[[spec]]
name = "loop_cpu"
figure = "loop.cpu_s"
stretch = true
unit = "s"
max = 1800
about = "CPU time of the closed loop on transistors with its fits; the whole loop runs in CI at a corner where it fits in 30 minutes"
