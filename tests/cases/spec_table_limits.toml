[[spec]]
name = "gain"
figure = "pulse.gain_mv_fc"
min = 40
max = 70
unit = "mV/fC"
about = "Conversion gain at the shaper peak"

[[spec]]
name = "power"
figure = "power.power_uw"
max = 22
unit = "uW"
corners = ["tt"]
about = "Supply power"

[[spec]]
name = "baseline_mismatch"
figure = "baseline.baseline_mv"
samples = 30
max = 15
unit = "mV"
about = "Baseline sigma"
