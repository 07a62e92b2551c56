# ============================================================================
# crossings_two.toml   two crossings and two rows for crossings_table.py
# ============================================================================
kind = "models"
kit = "sky130"

[[corner]]
name = "slow_hot"
process = "ss"
vdd = 1.7
temp = 125
res = "high"
cap = "high"

[[corner]]
name = "fast_cold"
process = "ff"
vdd = 1.9
temp = -40
res = "low"
cap = "low"

[[spec]]
name = "settle_msb"
figure = "settle.t_settle_msb_ns"
max = 35
unit = "ns"

[[spec]]
name = "convert_far"
figure = "convert.abs_error_lsb"
max = 2
unit = "LSB"
at = {vin = 1.199414}

[[spec]]
name = "conversion_top_drift"
figure = "convert.top_drift_lsb"
max = 0.25
unit = "LSB"
corners = ["fast_cold"]
reason = "a row kept to one crossing"
at = {vin = 0.001758}
