include = "tests/cases/crossings_rows_included.toml"

[[spec]]
name = "port_discharge"
figure = "port_switch.discharge_clocks"
max = 4
unit = "clocks"
