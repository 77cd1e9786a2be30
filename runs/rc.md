# Core ratio with wire resistance

The drawn core's sign-off (signoff/core.toml) simulates core_ratio, channel current over IREF at pixel code 8 against 125/4, on Magic's capacitance-only extraction. That netlist cannot see the drop along the drain paths or the VDDA mesh. runs/rc/core_rc.toml holds the same corners, bench and row with `parasitics = "rc"` on the core's cell, so that sign-off also extracts the wires' resistance. It lives outside signoff/ because CI runs every configuration there.

Sign-off's resistance extraction did not run on this core. The figures below come from an own extraction and deck under runs/rc/, which stand in for the sign-off row until the tool can extract the core. They are not a sign-off result.

## Sign-off's extraction

`signoff run runs/rc/core_rc.toml -j 2 --only spec` gives no value at any of the six runs, because Magic 8.3.629 stops with a segmentation fault (signal 11) in `extresist all`. The 202 warnings before it come from `extract all` and read "device missing 1 terminal" on the dummy fingers, whose source and drain are tied. They are not the cause.

The cause is the met1 tie from IREF to VGP (RTIE in cells/mirror.spice, drawn as a met1 link under the resistor marker 68/13). Sign-off's own script (extract.tcl in its run folder, reading a copy of its flat.gds) was run by hand in build/rc_magic/ for a backtrace. Note that `magic` is a shell script, so you must give gdb the binary:

```
gdb -batch -ex run -ex bt --args /usr/local/lib/magic/tcl/magicdnull -nowrapper -dnull -noconsole \
  -rcfile $PDK_ROOT/sky130A/libs.tech/magic/sky130A.magicrc base.tcl
```

The three layouts below differ only at the tie:

| Layout | Where Magic stops |
|---|---|
| the core as drawn | `ResNodeAddDevice (node=0x0, termtype=1)` called from `ResReadDevice` (ResReadExt.c:409), while extresist reads back the .ext file |
| the core without the marker 68/13 | `DBSrPaintArea (hintTile=0x0)` called from `ResExtractNet` (ResMain.c:1072) on the node of port IREF |
| the core with the met1 under the marker cut | no fault, all 43 nets extracted |

In the first case, the failing line is the `devres sky130_fd_pr__res_generic_m1` device of the tie. Magic 8.3.629 parses its terminals at the wrong fields and looks up the node "0", which does not exist. In the second case, IREF and VGP are one net with two ports ("Ports ... are electrically shorted"), and the second port has no node record of its own, so extresist starts from an undefined location. The layouts tried earlier (the core at 076a9b5, and this core without the MIM layer, without the marker or without dummy poly) all kept the met1 link, with or without its marker, which fits their failing the same way. Once the link is cut, the drain wiring, the capacitors and the dummies extract without a fault.

## Own extraction and deck

runs/rc/extract_rc.py copies build/layout/cleandot_core.gds, removes the 1.0 x 0.5 um of met1 under the marker and the marker itself, and runs Magic with sign-off's settings (`extresist threshold 0`, `extresist tolerance 1e-6`, `extresist simplify off`, `ext2spice cthresh 0`). In the same session it writes a capacitance-only netlist before `extresist all` and the netlist with wire resistance after it. Each is wrapped in a subcircuit `cleandot_core` in the schematic's port order, with RTIE put back as the schematic's `sky130_fd_pr__res_generic_m1 w=0.5 l=1` between the IREF and VGP port nodes. The resistance netlist holds the 1,078 devices, 316,397 wire resistors and every net of the core, so the VDDA mesh and the gate lines are included as well as the drain paths.

runs/rc/core_rc.sp is the circuit of benches/core.sp. runs/rc/run_rc.py runs it at the core's corners with one thread a run, and builds each corner from the combined library's files as its `.lib` sections do, with the res and cap corner swapped in:

| Corner | Models | Res and cap | VDDA | Temperature |
|---|---|---|---|---|
| tt | tt | typical (res_typical__cap_typical) | 3.3 V | 27 C |
| slow | ss | high (res_high__cap_high) | 3.0 V | 0 C |
| fast | ff | low (res_low__cap_low) | 3.6 V | 85 C |

A run with wire resistance takes 5 to 17 minutes on one core (fast at 80 uA needed gmin stepping to reach its operating point), and a capacitance-only run under half a minute.

## Commands

The scripts are at commit d68c719, and the layout is that of 9ddaa56 (unchanged since). To repeat the figures, run from the worktree:

```
make venv && make netlists seq layout
.venv/bin/python runs/rc/extract_rc.py
.venv/bin/python runs/rc/run_rc.py build/rc/cleandot_core_rc.spice build/rc/rc -j 2
.venv/bin/python runs/rc/run_rc.py build/rc/cleandot_core_c.spice build/rc/c -j 1
```

Each run folder gets core_ratio.csv and one folder a run with its deck and log. The resistance runs used the netlist of a first extraction with the same settings, written before the script also wrote the capacitance-only netlist. The tt run at 40 uA was repeated on the regenerated netlist and gave the same figures (+0.025 % and -0.001 %).

## Results

Every figure is core_ratio_err_pct. "Sign-off" is `signoff run signoff/core.toml -j 2` at 9ddaa56 on sign-off's capacitance-only extraction, where both channels agree. "Own C" is the own capacitance-only netlist through the own deck, where both channels also agree. The wiring's share is the resistance figure less the own capacitance-only figure.

| Corner | IREF | Sign-off | Own C | With resistance, channel 0 | With resistance, channel 1 | Wiring, channel 0 | Wiring, channel 1 |
|---|---|---|---|---|---|---|---|
| tt | 40 uA | +0.041 % | +0.041 % | +0.025 % | -0.001 % | -0.016 % | -0.042 % |
| tt | 80 uA | -0.008 % | -0.008 % | -0.040 % | -0.076 % | -0.032 % | -0.067 % |
| slow | 40 uA | -0.200 % | -0.195 % | -0.220 % | -0.251 % | -0.025 % | -0.057 % |
| slow | 80 uA | -0.236 % | -0.232 % | -0.284 % | -0.327 % | -0.053 % | -0.095 % |
| fast | 40 uA | +0.235 % | +0.239 % | +0.230 % | +0.209 % | -0.010 % | -0.030 % |
| fast | 80 uA | +0.171 % | +0.173 % | +0.153 % | +0.124 % | -0.020 % | -0.048 % |

The own capacitance-only figures equal sign-off's at tt and lie within 0.005 % of them at slow and fast. The difference between the two capacitance-only netlists was not traced.

With wire resistance, the worst figure is -0.327 % (channel 1, slow, 80 uA), against the row's limit of ±2 %. The wiring's share grows by 1.6 to 2.1 times from 40 to 80 uA, close to the doubling that a resistive drop gives.

## Against the layout script's estimate

`make layout` estimates only the drain paths, from the drawn widths and via counts. It gives channel 0 a mean drop 0.211 mV below the master's and channel 1 one 0.323 mV above it, which it turns into +0.008 to +0.015 % for channel 0 and -0.013 to -0.023 % for channel 1 at 2.5 mA a channel (IREF 80 uA). The estimate therefore puts channel 1 between 0.021 and 0.038 % below channel 0. The extraction puts it 0.028 to 0.043 % below at 80 uA (fast, tt, slow) and 0.020 to 0.032 % below at 40 uA.

The extraction also moves both channels down together, by 0.010 to 0.053 % (channel 0's share), which the drain-path estimate does not contain. The extraction also holds wiring that the estimate leaves out, such as the VDDA mesh from the entry to each group's sources (0.16 mV at 2.5 mA in the script's mesh estimate) and the master's own paths. Which of them gives the common shift was not split out here.
