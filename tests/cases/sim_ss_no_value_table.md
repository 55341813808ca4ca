| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| passband edge, 20 kHz +-3 %: highest frequency below the lower zero within 1 dB of the DC gain | at least 19.4, at most 20.6 |  | kHz |  |  |  | not measured |
| passband edge against the corner-scaled reference ladder | at least -3, at most 3 |  | % |  |  |  | not measured |
