# trimmed_mismatch, attempt 3

## Design
The design of attempt 2, with each lower PMOS of the PTAT core and of its copy made of two 8/20 devices in series. This cuts the PTAT share of the IREF0 error, and the added devices move the mismatch draws of every later device, so the samples differ from attempt 2. The untrimmed mid-code current is -2.69 % at tt and -14.40 % at slow.

## Run
`signoff sim signoff/cleandot.toml trim --corner slow --samples 30 -j 2`, both ranges, schematic with the kit's mismatch, 1106 s of wall time on two cores.

## Figure
All 60 runs lie within 3 %.

| Range | Worst | Mean | Sigma |
|---|---|---|---|
| low | -1.806 % (sample 14, code 13) | +0.001 % | 1.095 % |
| high | -1.322 % (sample 21) | +0.062 % | 0.856 % |
| both | -1.806 % | +0.031 % | 0.975 % |

The trim search chose code 14 in 57 runs, code 13 in 2 and code 15 in 1.

## Analysis
As in attempt 2, quantization (one code is 2.4 % of nominal at slow) and the drift over supply and temperature set the spread, and code 15 is left for a chip whose chain is low.
