# Small PLL limits for the datasheet tests
kind = "models"
kit = "ihp-sg13g2"

[models]
no_liberty = "the blocks are judged by their own benches"

[[corner]]
name = "tt"
process = "tt"
vdd = 2.5
temp = 27
params = {vddl = 1.2}

[[corner]]
name = "slow"
process = "ss"
vdd = 2.375
temp = 125
res = "wcs"
cap = "wcs"
hbt = "wcs"
params = {vddl = 1.14}

[[corner]]
name = "fast"
process = "ff"
vdd = 2.625
temp = -40
res = "bcs"
cap = "bcs"
hbt = "bcs"
params = {vddl = 1.26}

[[spec]]
name = "fmin"
figure = "ring.fmin_ghz"
max = 2.3
unit = "GHz"
about = "Lowest frequency over every band setting"

[[spec]]
name = "fmax"
figure = "ring.fmax_ghz"
min = 3.3
unit = "GHz"
about = "Highest frequency over every band setting"

[[spec]]
name = "phase_spacing"
figure = "spacing.spacing_err_ps"
max = 3
unit = "ps"
samples = 3
about = "Worst adjacent phase spacing error over the mismatch run"

[[spec]]
name = "duty_trimmed"
figure = "duty.trim_err_pct"
max = 1.5
unit = "%"
samples = 4
corners = ["tt", "slow", "fast"]
about = "Worst |duty cycle - 50%| after trim"

[[spec]]
name = "duty_untrimmed"
figure = "duty.untrim_err_pct"
unit = "%"
samples = 4
corners = ["tt", "slow", "fast"]
stretch = true
about = "Reported: worst |duty cycle - 50%| before trim"

[[spec]]
name = "ref_spur"
figure = "loop.ref_spur_dbc"
max = -32
unit = "dBc"
about = "Reference spur at the ring output in lock"

[[spec]]
name = "power"
figure = "loop.power_mw"
max = 60
unit = "mW"
corners = ["tt"]
reason = "the power limit is stated at the typical corner"
about = "Power from both supplies at 3.2 GHz"

[[spec]]
name = "random_jitter_stretch"
figure = "model.rj_ps"
max = 3.5
unit = "ps"
stretch = true
about = "Stretch: random jitter estimate"
