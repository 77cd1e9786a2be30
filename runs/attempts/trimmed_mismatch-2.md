# trimmed_mismatch, attempt 2

## Design
The master is four source units at IREF = 80 uA (40 uA in the low range), and the chip DAC gives a gain of 4 from IREF0 with a diode of 9 units, a fixed branch of 28 units and bits of 1, 2, 4 and 8 units, so one code is 1/36 of the code-8 current and code 15 reaches +19.4 %. The op-amp input pair is 40/10 with a 4/16 load, the turnaround is 100/20, the PTAT core's NMOS pair is 32/16 and its NMOS copies are 8/20. The untrimmed mid-code current was centred at -2.6 % at tt, which puts the slow corner at -14.37 %. This is the design of commit daf3d42.

## Run
`signoff sim signoff/cleandot.toml trim --corner slow --samples 30 -j 2`, both ranges, schematic with the kit's mismatch, 1019 s of wall time on two cores.

## Figure
All 60 runs lie within 3 %.

| Range | Worst | Mean | Sigma |
|---|---|---|---|
| low | -1.649 % (sample 28, code 13) | +0.194 % | 1.024 % |
| high | -1.631 % (sample 24, code 13) | +0.209 % | 0.918 % |
| both | -1.649 % | +0.201 % | 0.964 % |

The trim search chose code 14 in 56 runs, code 13 in 3 and code 15 in 1, so the slow corner keeps about one code of range above its typical chip.

## Analysis
At the slow corner one code is 2.4 % of nominal, so quantization alone leaves up to 1.2 % either way, and the worst samples lose a further 0.4 % over supply and temperature. The chain's random error no longer decides the row, because the typical slow chip trims at code 14 and code 15 is still left for a low one.
