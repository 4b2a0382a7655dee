include = "tests/cases/datasheet/kakvec.limits.toml"

[library]
cells = ["kakvec_core"]
schematic = "ip/{cell}.spice"

[[bench]]
name = "pole"
deck = "benches/output_pole.sp"

[[spec]]
name = "pole"
figure = "pole.pole_mhz"
min = 2.0
unit = "MHz"

[models]
no_liberty = "an analog macro"
