# refchain_channel_span, attempt 2

## Design
Attempt 1, with the VCP triode stack at 20/4.4 um. At 4.0 um the master was 55 mV above Vdsat at slow in the low range, and at 4.8 um the channel cascode fell to 22 mV at tt with 3.0 V on a 2.375 V output.

## Run
`signoff sim signoff/cleandot.toml refchain --corner tt,slow,fast -j 4 --out build/signoff/ref3`

## Figure
0.0675 to 0.0803 %, worst at slow in the low range, with refchain_headroom at 72.0 mV. The row is met.
