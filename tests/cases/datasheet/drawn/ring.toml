# Drawn cells of the fixture
kind = "analog"
kit = "ihp-sg13g2"

[library]
cells = ["ring", "replica"]
layout = "build/gds/{cell}.gds"
schematic = "spice/{cell}.spice"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 125

[[bench]]
name = "freerun"
cell = ["ring", "replica"]
command = "python3 benches/freerun.py"

[[spec]]
name = "freerun"
figure = "freerun.freq_ghz"
min = 1.8
max = 4.2
unit = "GHz"
about = "Free-running frequency"
