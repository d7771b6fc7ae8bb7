kind = "models"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss"
process = "ss"
vdd = 1.08
temp = 0
res = "wcs"

[[corner]]
name = "ff"
process = "ff"
vdd = 1.32
temp = 70
res = "bcs"

[[spec]]
name = "trim_slow"
figure = "line_slow.trim_err_pct"
max = 5
unit = "%"
about = "Slow range: every tap within 5% of nominal after trim (extracted)"

[[spec]]
name = "step_slow_min"
figure = "line_slow.step_min_pct"
min = 12
unit = "%"
about = "Slow range, before trim: each tap exceeds the one before by at least 12% (schematic)"

[[spec]]
name = "mismatch_rise"
figure = "mismatch.tap16_rise_ns"
max = 0.03
samples = 30
statistic = "sigma/mean"
about = "Tap 16 rising delay: mismatch sigma over mean (extracted)"

[[spec]]
name = "power_slow"
figure = "power.line_nw"
max = 300
unit = "nW"
corners = ["tt"]
about = "Slow-range line power (schematic)"

[[spec]]
name = "sar_slow"
figure = "model_slow.code_error"
max = 1
unit = "codes"
about = "Slow range: the trim search settles within one code of the best code (model)"

[[spec]]
name = "model_slow"
figure = "model_slow.tap16_err_pct"
max = 5
unit = "%"
about = "Slow range: the model's tap-16 delay within 5% of the extracted transistors"

[[spec]]
name = "sar_setup"
figure = "sar_flow.setup_slack_ns"
min = 0
unit = "ns"
corners = ["tt"]
about = "Worst setup slack of the trim logic"

[[spec]]
name = "untrimmed_slow"
figure = "line_slow.mid_err_pct"
max = 7
unit = "%"
corners = ["tt"]
stretch = true
about = "Stretch: every slow-range tap within 7% of nominal before trim"
