# test case: a few rows of each sort, at three corners
kind = "models"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.2
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 1.14
temp = 125

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 1.26
temp = -40

[[spec]]
name = "vco_reaches_5g6"
figure = "vco.f_low_ghz"
max = 5.6
unit = "GHz"
about = "lowest frequency of the lowest band (transistors, VCO bench)"

[[spec]]
name = "spur"
figure = "pump.spur_dbc"
max = -45
unit = "dBc"
about = "reference spur in lock (transistors, pump bench)"

[[spec]]
name = "spur_mismatch"
figure = "pump.spur_dbc"
max = -45
unit = "dBc"
samples = 3
about = "as spur, over three mismatch samples (transistors, pump bench)"

[[spec]]
name = "pump_ratio"
figure = "pump.ratio_error_pct"
max = 5
unit = "%"
about = "Idn/Iup against its target (transistors, pump bench)"

[[spec]]
name = "lock_time"
figure = "model.lock_time_us"
max = 25
unit = "us"
about = "reset release to lock (model)"

[[spec]]
name = "jitter"
figure = "model.jitter_ps"
max = 1.5
unit = "ps"
corners = ["tt"]
reason = "typical corner alone"
about = "integrated jitter (model)"

[[spec]]
name = "jitter_stretch"
figure = "model.jitter_ps"
max = 1.2
unit = "ps"
corners = ["tt"]
reason = "typical corner alone"
stretch = true
about = "as jitter (model)"

[[spec]]
name = "logic_bench"
figure = "logic.failures"
max = 0
unit = "failures"
corners = ["tt"]
reason = "the bench is digital"
about = "failed checks of the logic bench"
