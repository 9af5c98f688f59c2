include = "tests/cases/sweep_table/limits.toml"

[[spec]]
name = "dip"
figure = "droop.dip_mv"
max = 150
unit = "mV"
about = "Bitline dip"
