# chain_sigma, attempt 1

## Design
The reference chain after the supply and window changes: PTAT resistor in 5 V n+ diffusion with a 22 % share (16.5 % before), sinks 10.8/8 of the core current, cascodes on both sides of the PTAT core, chip DAC cascodes at L = 2 um, channel and master cascodes at L = 1 um, pass device 80/1 um.

## Run
`signoff sim signoff/cleandot.toml chain --corner tt --samples 30 -j 4 --out build/signoff/chain1`

## Figure
0.838 % in the low range (0.651 % in the high range), against 0.710 % for the previous design in the same command. The row is missed. The shares (standard deviation of 30 samples, low range) are IREF0 0.42 % (0.34 % before), chip DAC 0.15 % and channel over IREF 0.60 % (0.62 % before).

## Analysis
The larger PTAT share carries more of the PTAT copy's error into IREF0. The added devices also reorder the kit's random draws, so the same seed gives other samples: chain_turnaround, whose devices did not change, moved from 0.230 to 0.253 %.
