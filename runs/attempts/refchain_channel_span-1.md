# refchain_channel_span, attempt 1

## Design
The channel cascodes (chsrc XCASC0 to XCASC4), the master's cascode (XMCASC) and the cascode-unit diode (XVCPB) at L = 1 um, the VCP triode stack unchanged (XVCPA1 to XVCPA3 at 20/2.6 um).

## Run
`signoff sim signoff/cleandot.toml refchain --corner tt,slow,fast -j 4 --out build/signoff/ref2`

## Figure
0.301 to 0.346 % (0.218 % with the 0.5 um cascodes), and refchain_headroom at -2.5 mV. The row is missed.

## Analysis
The longer cascode unit diode raised VCP less than the longer master cascode needed, so the master and every main source went into triode.
