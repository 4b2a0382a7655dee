[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"   # least headroom
process = "ss"
vdd = 1.62
temp = -20

[[corner]]
name = "ff_hot"
process = "ff"
vdd = 1.98
temp = 85

[[spec]]
name = "gain"
figure = "trim.gain_err_pct"
min = -0.5
max = 0.5
samples = 2
corners = ["tt", "ss_cold", "ff_hot"]
at = {temp = [-20, 85]}
unit = "%"
about = "gain error after trim"

[[spec]]
name = "offset"
figure = "offset.vos_uv"
min = -100.0
max = 100.0
statistic = "3sigma"
samples = 30
unit = "uV"
about = "input offset, |mean| + 3 sigma"

[[spec]]
name = "function_typical"
figure = "top.mag_err_db"
min = -1.0
max = 1.0
corners = ["tt"]
reason = "the whole circuit at the typical corner alone"
unit = "dB"
about = "magnitude error at 78 kHz"

[[spec]]
name = "function"
figure = "top.mag_err_db"
min = -1.0
max = 1.0
unit = "dB"
about = "magnitude error at 78 kHz"

[[spec]]
name = "model_agreement"
figure = "model.inphase_err_pct"
min = -1.0
max = 1.0
unit = "%"
about = "model against the transistors"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
corners = ["tt"]
reason = "a zero-delay simulation with no corner"
