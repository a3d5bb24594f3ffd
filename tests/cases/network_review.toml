# Node errors of the design review: 4x4 pixels with mirror edges, a 1.0 V step between the two
# halves, 20 updates, largest error over the ten cycle ends against the ideal network with
# C_P / C_E = 7.5. Scales multiply the drawn C_E toward north, east, south and west.

c_p_over_c_e = 7.5
rows = 4
cols = 4
cycles = 10

[[case]]
name = "ce_30_percent"
scale = [1.30, 1.30, 1.30, 1.30]
orientation = "columns"
error_pct = 3.7
digits = 1

[[case]]
name = "ce_8_percent"
scale = [1.08, 1.08, 1.08, 1.08]
orientation = "columns"
error_pct = 1.1
digits = 1

[[case]]
name = "ce_5_percent"
scale = [1.05, 1.05, 1.05, 1.05]
orientation = "columns"
error_pct = 0.7
digits = 1

[[case]]
name = "ce_vertical_step_between_columns"
scale = [1.12, 1.0, 1.12, 1.0]
orientation = "columns"
error_pct = 0.47
digits = 2

[[case]]
name = "ce_vertical_step_between_rows"
scale = [1.12, 1.0, 1.12, 1.0]
orientation = "rows"
error_pct = 2.1
digits = 1
