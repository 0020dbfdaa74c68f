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
