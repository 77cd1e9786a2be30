# chain_sigma, attempt 2

## Design
Attempt 1, with the PTAT copy that feeds the sinks at twice the area: PMOS copy 16/20 um (twice, in series) with 16/1 um upper devices, and NMOS diode 16/20 um with its 16/1 um upper device. The copy runs at twice the core current, so VNP, the sinks' current and the other VNP copies stay as they were.

## Run
`signoff sim signoff/cleandot.toml chain --corner tt --samples 30 -j 4 --out build/signoff/chain2`

## Figure
0.818 % in the low range (0.630 % in the high range). The row is still missed. chain_offset is 1.07 mV and chain_turnaround 0.253 %, both met.

## Analysis
The remaining PTAT error lies in the core's NMOS pair and PMOS mirror and in the sinks themselves (10.8/20 um each), which this attempt did not enlarge.
