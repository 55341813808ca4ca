include = "tests/cases/rows.limits.toml"

[[spec]]
name = "trim_window"
figure = "ac.edge_err_pct"
min = 0.6
max = 1.0
unit = "%"
about = "passband edge on the committed trim code against the corner-scaled ladder, inside the trim window"

[[spec]]
name = "edge_drift"
figure = "drift.edge_drift_pct"
min = -0.3
max = 0.3
unit = "%"
corners = ["ss_3v0_m40"]
reason = "the yield row holds the slow corner's code at both temperature ends"
about = "passband edge against the corner-scaled ladder at 85 C less the same at -40 C, slow corner's code"
