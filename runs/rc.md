# Core ratio with wire resistance

The drawn core's sign-off (signoff/core.toml) simulates core_ratio on Magic's capacitance-only extraction, which cannot see the drop along the drain paths. runs/rc/core_rc.toml holds the same corners, bench and row with `parasitics = "rc"` on the core's cell, so that Magic also extracts the wires' resistance. It lives outside signoff/ because CI runs every configuration there.

## Command

The run was made at commit 3292287, after `make layout`:

```
signoff run runs/rc/core_rc.toml -j 2 --only spec
```

## Result

Sign-off could not run the row. Magic's resistance extraction stopped with a segmentation fault at every corner, so none of the six runs (tt, slow and fast, IREF of 40 and 80 uA) gave a value. It printed:

```
ERROR spec         1 of 2 items passed, 44 s
        error core_ratio_rc: 6 of 6 runs gave no value: at tt iref_ua=40, the resistance extraction of cleandot_core failed (parasitics = "c" in its [[cell]] does without): magic exited with -11: Total of 202 warnings.; see build/signoff/core_rc/cells/cleandot_core/rc/extract.log
SIGNOFF FAIL core_rc (not signed off): 0 passed; failed: spec; not run: lock, drc, lvs, pex, lef, rebuilt, goals, faults
```

The 202 warnings come from `extract all` and read "device missing 1 terminal" on the dummy fingers, whose source and drain are tied. The fault itself comes later, in `extresist all`. Sign-off's Magic script (build/signoff/core_rc/cells/cleandot_core/rc/extract.tcl) was then run by hand on four layouts, and Magic stopped the same way on each:

| Layout | Result |
|---|---|
| the core drawn by the layout script at 076a9b5, before the drain paths were reworked | segmentation fault in `extresist all` |
| this core with the MIM capacitor layer (89/44) removed | segmentation fault |
| this core with the capacitor layer and the met1 resistor marker (68/13) removed | segmentation fault |
| this core with no poly on the dummy fingers (no warnings from `extract all`) | segmentation fault |

The fault therefore does not come from the reworked wiring, the capacitors, the met1 link or the tied dummies. Its cause was not found.

## Figures to compare

With no extraction with resistance, only the capacitance-only figure and the layout script's estimate are left. `signoff run signoff/core.toml -j 2` at commit 9ddaa56 (the same layout) gave core_ratio as follows, with both channels alike:

| Corner | IREF 40 uA | IREF 80 uA |
|---|---|---|
| tt | +0.041 % | -0.008 % |
| slow | -0.200 % | -0.236 % |
| fast | +0.235 % | +0.171 % |

`make layout` estimates the drain paths from the drawn widths and via counts, with the kit's nominal sheet and via resistances. At pixel code 8 it gives channel 0 a mean drop 0.211 mV below the master's and channel 1 one 0.323 mV above it. At 0.04 to 0.07 % of current for each mV of Vds (the slow corner), that moves channel current over IREF by +0.008 to +0.015 % in channel 0 and by -0.013 to -0.023 % in channel 1. Added to the capacitance-only figures, every corner would stay within ±0.26 % of 125/4, against the row's ±2 %. This sum is an estimate and was not simulated.
