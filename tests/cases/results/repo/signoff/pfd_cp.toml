include = "signoff/pfd_cp.limits.toml"

[library]
cells = ["pfd", "cp"]
layout = "build/gds/{cell}.gds"
schematic = "analog/{cell}.spice"
extracted = "build/extracted/merged/{cell}.spice"

[[bench]]
name = "pump"
cell = ["pfd", "cp"]
command = "python3 benches/pump.py"
