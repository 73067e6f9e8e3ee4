| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Gain error that the stage sets: \|g_in/g_fb - 1\| in amplification, worst over common mode -0.1 to 0.3 V, both chop states and every mismatch sample | at most 2 | 0.22991 | % | ff_hot temp=85 vdd=1.98 | 0.061639 | 0.22991 | met |
