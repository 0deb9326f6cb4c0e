# Test case for tests/test_crossings.py: a few rows shaped as the locked ones (made-up kit nokit).
kind = "models"
kit = "nokit"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[spec]]
name = "dc_gain"
figure = "ota_ac.dc_gain_db"
min = 74
unit = "dB"

[[spec]]
name = "settling"
figure = "settle.settle_20ns_mv"
max = 0.5
unit = "mV"

[[spec]]
name = "settling_10ns"
figure = "settle.settle_10ns_mv"
max = 0.5
unit = "mV"
stretch = true
corners = ["tt"]

[[spec]]
name = "comp_redundancy_p"
figure = "comp.thr_p_err_mv"
min = -125
max = 125
unit = "mV"
samples = 8
statistic = "3sigma"
