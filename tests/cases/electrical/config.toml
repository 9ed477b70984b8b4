# Electrical table test configuration
[[spec]]
name = "power"
about = "Active power (transistors)"
figure = "dc.power_uw"
max = 150
unit = "uW"

[[spec]]
name = "dynamic_range"
about = "Dynamic range in 10 kHz at the worst corner (model)"
figure = "model.dr_db"
min = 90
unit = "dB"
