# refchain_iref_span, attempt 1

## Design
IREF moved 0.159 % over 3.0 to 3.6 V at slow. Probing vtoi showed the pass current flat and the turnaround at 0.005 %, while the PTAT core moved 0.62 % and its sinks on the pass drain a further 0.25 %, which at a 16.5 % share made 0.14 % of IREF0. The sinks now draw from TOP, which sits at VBG, and the core's B side has an NMOS cascode (XMNBX, 32/1 um) on a bias from a PTAT copy into two NMOS diodes.

## Run
`signoff sim signoff/cleandot.toml refchain --corner tt,slow,fast -j 4 --out build/signoff/ref1`

## Figure
0.0646 to 0.0706 % over the three corners and both ranges, worst at fast in the low range. The row is missed.

## Analysis
The core still moved 0.24 %. The rest came from its PMOS A side, whose drain sits on the ground-referenced NA while the B side's diode follows VDDA, so the PMOS ratio shifts with the supply.
