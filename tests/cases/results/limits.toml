[[spec]]
name = "window"
about = "Window within two limits"
figure = "bench.window_na"
min = -3
max = 3

[[spec]]
name = "margin"
about = "Phase margin"
figure = "model.margin_deg"
min = 55
