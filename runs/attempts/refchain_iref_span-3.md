# refchain_iref_span, attempt 3

## Design
Attempt 2, with a PMOS cascode on the core's A side (XMQAX, 8/1 um) and on the sinks' copy (XMQCX, 8/1 um). Both gates take a VDDA-referenced bias, so every drain in the core and its copy stays fixed against its own supply. The bias came first from vtoi's VCP, which passed refchain (0.0123 %) but held the core at zero current in the start-up bench, since VCP is made from VNP and VNP from the cascoded copy. The bias is now its own PMOS diode (XMPC, 1/11 um) fed from the XMNBX bias branch.

## Run
`signoff sim signoff/cleandot.toml refchain --corner tt,slow,fast -j 4 --out build/signoff/ref11`

## Figure
0.0097 to 0.0141 %, worst at slow in the low range. The row is met, and start-up takes 4.2 to 8.0 us over tt, slow and fast.
