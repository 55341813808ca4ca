kind = "models"

[[corner]]
name = "tt_3v3_27"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_3v0_m40"
process = "ss"
vdd = 3.0
temp = -40

[[spec]]
name = "edge_typ"
figure = "ac.edge_khz"
min = 19.4
max = 20.6
unit = "kHz"
corners = ["tt_3v3_27"]
reason = "the specification sets the absolute passband edge at the typical corner only"
about = "passband edge, 20 kHz +-3 %: highest frequency below the lower zero within 1 dB of the DC gain"

[[spec]]
name = "edge_vs_ladder"
figure = "ac.edge_err_pct"
min = -3.0
max = 3.0
unit = "%"
about = "passband edge against the corner-scaled reference ladder"

[[spec]]
name = "yield_cold_hot"
figure = "yield.within_1db"
min = 0.95
statistic = "mean"
samples = 100
corners = ["ss_3v0_m40"]
reason = "the specification asks for the slow corner at both ends of the temperature range"
at = { temp = [-40, 85], vdd = 3.0 }
about = "share of mismatch samples within 1 dB of the corner-scaled ladder from DC to its passband edge"

[[spec]]
name = "offset"
figure = "offset.out_offset_mv"
max = 15.0
statistic = "3sigma"
samples = 100
stretch = true
unit = "mV"
about = "output DC offset from mismatch, 3 sigma, before any offset trim"
