kind = "analog"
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
name = "pump_ratio_drawn"
figure = "pump.ratio_error_pct"
max = 5
unit = "%"
about = "Idn/Iup against its target on the pair alone (extracted layout, pump bench)"
