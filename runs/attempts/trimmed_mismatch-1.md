# trimmed_mismatch, attempt 1

## Design
The master is one 20 uA unit of W = 30 um, L = 2.5 um, the same as every channel unit. The chip DAC spans -20 % to +17.5 % in 2.5 % steps around code 8, and the untrimmed current sits 14.6 % low at the slow corner, so code 15 leaves about 0.4 % of range there.

## Run
`signoff sim signoff/cleandot.toml trim --corner slow --samples 30`, both ranges, schematic with the kit's mismatch.

## Figure
58 of 60 runs lie within 3 %. Sample 8 misses in both ranges, at -4.288 % (low range) and -3.379 % (high range), with chip code 15. Over the 60 runs the trimmed error has a mean of -0.63 % and a standard deviation of 1.29 %.

## Analysis
The one-unit master's mismatch (about 1.05 % sigma in a 30-sample run of the mirror and eight channels) moves every channel together, and at the slow corner the chip DAC has no code left to lift a chip whose reference chain is more than about 2.5 % low. A master of several units at a higher IREF, or a chip DAC whose range reaches further up at the slow corner, are the ways out. Both change the plan's budgets (IREF of 20 uA, code 15 at +17.5 %), so neither was made in this attempt.
