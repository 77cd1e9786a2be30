# refchain_iref_span, attempt 2

## Design
Attempt 1, with the PTAT resistor in 5 V n+ diffusion (share 22 %, sinks 10.8/8 of the core current, the core back at about 1.55 uA) and the chip DAC cascodes at L = 2 um.

## Run
`signoff sim signoff/cleandot.toml refchain --corner tt,slow,fast -j 4 --out build/signoff/ref7`

## Figure
0.0747 to 0.0846 %, worst at slow in the low range. The row is missed.

## Analysis
The larger share carries more of the core's 0.25 % into IREF0, and the sinks' PMOS copy added 0.09 % of its own, because its drain sits on the ground-referenced VNP. The 2 um chip DAC cascodes took the chip DAC's share from 0.02 to 0.008 %.
