[[spec]]
name = "gain"
figure = "sparam.gain_min_db"
min = 10
unit = "dB"
about = "S21, least over 1 to 5 GHz"

[[spec]]
name = "trim"
figure = "trim.code_err"
max = 1
about = "latched code against the lowest-NF code"
corners = ["tt"]

[[spec]]
name = "weights"
figure = "oppoint.weight_mismatch_pct"
max = 5
unit = "%"
about = "weights apart"
corners = ["tt", "ss_cold"]
