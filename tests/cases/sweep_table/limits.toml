[[spec]]
name = "delay"
figure = "wtr.delay_ns"
max = 2.0
unit = "ns"
about = "Write data to read output"

[[spec]]
name = "margin"
figure = "snm.snm_mv"
min = 200
unit = "mV"
about = "Hold margin"
