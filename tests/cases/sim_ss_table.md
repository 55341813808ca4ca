| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband edge, 20 kHz +-3 %: highest frequency below the lower zero within 1 dB of the DC gain | at least 19.4, at most 20.6 | 12.572 | kHz | ss_3v0_m40 | 12.572 | 12.572 | missed |
| passband edge against the corner-scaled reference ladder | at least -3, at most 3 | 0.73918 | % | ss_3v0_m40 | 0.73918 | 0.73918 | met |
| passband edge on the committed trim code against the corner-scaled ladder, inside the trim window | at least 0.6, at most 1 | 0.73918 | % | ss_3v0_m40 | 0.73918 | 0.73918 | met |
