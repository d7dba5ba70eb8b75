# Small PLL configuration for the datasheet tests
include = "pll.limits.toml"

[library]
cells = ["ring", "replica", "pfd", "cp", "lf"]
schematic = "spice/{cell}.spice"

[[cell]]
name = "ring"
layout = "build/gds/ring.gds"
bench = "ring"
reason = "an oscillator"

[[cell]]
name = "replica"
layout = "build/gds/replica.gds"
bench = "ring"
reason = "a bias generator"

[[cell]]
name = "pfd"
bench = "loop"
reason = "a phase detector"

[[cell]]
name = "cp"
bench = "loop"
reason = "a charge pump"

[[cell]]
name = "lf"
bench = "loop"
reason = "a passive filter"

[[bench]]
name = "ring"
cell = ["ring", "replica"]
command = "python3 benches/ring.py"

[[bench]]
name = "loop"
cell = ["ring", "replica", "pfd", "cp", "lf"]
command = "python3 benches/loopsplit.py"

[[bench]]
name = "model"
cell = ["ring", "replica", "pfd", "cp", "lf"]
command = "python3 benches/model.py"

[[bench]]
name = "spacing"
cell = ["ring", "replica"]
command = "python3 benches/spacing.py"

[[spec]]
name = "ring_swing"
figure = "ring.swing_3g2_mv"
unit = "mV"
stretch = true
about = "Reported: single-ended swing of op0 at 3.2 GHz"

[[spec]]
name = "bandwidth_ratios"
figure = "model.bw_ratio_spread_pct"
max = 5
unit = "%"
about = "Spread of the closed-loop bandwidth over the three ratios"
