| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| Untrimmed channel current at mid codes, error from nominal (extracted core) | at least -15, at most 15 | -2.2444 | % | tt range_hi=0 | -2.2444 | -2.2444 | met on the schematic |
| Current change as the LED source sweeps 1.2 to 1.7 V, high range, 3.0 V (extracted core) | at most 2 | 0.2548 | % | tt range_hi=1 temp=0 vdd=3.0 | 0.2153 | 0.2548 | met on the schematic |
| Whole driver at typical loads gray levels serially and exposes all 16: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 | -0.3337 | % | tt | -0.3337 | -0.3337 | met on the schematic |
