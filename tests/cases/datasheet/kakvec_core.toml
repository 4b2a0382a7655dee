[library]
cells = ["kakvec_core"]
schematic = "ip/{cell}.spice"
layout = "build/layout/{cell}.gds"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[spec]]
name = "core_pm"
figure = "core_booster.pm_deg"
min = 45.0
unit = "deg"
about = "booster phase margin, core alone"
