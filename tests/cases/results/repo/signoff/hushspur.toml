include = "signoff/hushspur.limits.toml"

[library]
cells = ["refbuf", "pfd", "cp", "lf", "vco", "lobuf"]
schematic = "analog/{cell}.spice"

[[cell]]
name = "pfd"
extracted = "build/extracted/merged/pfd.spice"

[[cell]]
name = "cp"
extracted = "build/extracted/merged/cp.spice"

[[bench]]
name = "vco"
deck = "benches/vco.spice"

[[bench]]
name = "pump"
cell = ["refbuf", "pfd", "cp", "lf", "vco"]
command = "python3 benches/pump.py"

[[bench]]
name = "model"
cell = ["refbuf", "pfd", "cp", "lf", "vco", "lobuf"]
command = "python3 benches/model.py"

[[bench]]
name = "logic"
command = "python3 benches/logic.py"
no_corners = "digital"

[[spec]]
name = "pump_centred"
figure = "pump.width_centre_margin_ps"
min = 0
unit = "ps"
about = "margin of the locked width difference (transistors, pump bench; project row)"
