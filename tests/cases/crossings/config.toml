# Test case for tests/test_crossings.py: includes limits.toml and adds two crossing corners.
include = "limits.toml"

[[bench]]
name = "ota_ac"
deck = "benches/ota_ac.sp"

[[bench]]
name = "settle"
deck = "benches/settle.sp"

[[bench]]
name = "comp"
command = "python3 benches/comp.py"
cell = "comp"

[[corner]]
name = "typ_ff"
process = "ff"
vdd = 1.2
temp = 27
params = {ibias_k = 1.0}

[[corner]]
name = "ss_bcs"
process = "ss"
vdd = 1.08
temp = 85
res = "bcs"
cap = "bcs"
params = {ibias_k = 1.0}
