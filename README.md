# CleanDot

CleanDot is an eight-channel LED printhead driver macro for electrophotographic printer chips in SKY130.
Each channel sources a trimmed constant current of 2.5 mA (1.25 mA in the low range) into its LED, and an exposure sequencer on the 1.8 V logic supply sets each exposure to one of 16 gray levels of a 10 MHz clock.

The channel sources are never switched off.
Each exposure edge steers an already settled current between the LED and a dump path, so a 100 ns pulse carries the same current as a long one and the VDDA current does not step when LEDs switch.
This steering is what sets CleanDot apart from drivers that gate their sources.

```
VBG ─► vtoi ──IREF0──► chipdac ──IREF──► mirror ──VGP,VCP──┬─► chsrc 0 ──ID0──► outsw 0 ──► OUT0 ─ LED
        ▲ RANGE         ▲ CT[3:0]         (master)          │    ▲ PT0[3:0]        ▲ ON0
                                                            ├─► chsrc 1 ... 7      │
CLK, RST_N, DIN[3:0], DEN, STB ─► seq (sky130_fd_sc_hd, VDDL) ──ON[7:0]────────────┘ ─► DOUT[3:0], BUSY
```

## Results

Every figure below is copied from the table of the sign-off record in runs/signoff.md, which keeps every value and printed figure of the run in runs/signoff/. Every row is judged at the tt, slow and fast corners unless its place says otherwise. The line and typ benches hold every LED source at 1.45 V, and the bench-driven level-1 and level-16 rows give the charge at 1.2 and 1.7 V. The Netlist column says what was simulated: "extracted core" means Magic's capacitance-only extraction of the drawn cleandot_core, with vtoi, chipdac, chsrc 2 to 7 and outsw from their schematics and the sequencer as the kit's transistors. Sign-off's own status column reads "met on the schematic" for these rows, because some blocks in each run are schematics. The rtl and flow benches simulate no analog corner, and the flow times its layout at the slow and fast Liberty corners itself. doc/datasheet.md gives min, typ and max of every row from the same record.

The record was made by `make record` after `.ci/run` on a clean clone of commit 70ede85 on 2026-12-25, so every figure below comes from that one run. The drawn core's row is taken from runs/core.md, the record of signoff/core.toml in the same CI run.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Untrimmed channel current at mid codes, error from nominal (extracted core) | at least -15, at most 15 % | -13.436 % | slow range_hi=1 | extracted core | met |
| Channel current after chip trim at 27 C, error from nominal over 3.0 to 3.6 V and 0 to 85 C (extracted core) | at least -3, at most 3 % | -1.278 % | slow range_hi=1 | extracted core | met |
| Chip DAC code 0 against code 8 (extracted core) | at most -15 % | -22.207 % | slow range_hi=0 | extracted core | met |
| Chip DAC code 15 against code 8 (extracted core) | at least 15 % | 19.408 % | slow range_hi=0 | extracted core | met |
| Smallest chip DAC step, in % of the code-8 current, so the steps are monotonic (extracted core) | at least 2 % | 2.7581 % | fast range_hi=0 | extracted core | met |
| Largest chip DAC step, in % of the code-8 current (extracted core) | at most 3 % | 2.7967 % | slow range_hi=0 | extracted core | met |
| Pixel DAC code 0 against code 8 (extracted core) | at most -10 % | -12.638 % | slow range_hi=0 | extracted core | met |
| Pixel DAC code 15 against code 8 (extracted core) | at least 10 % | 11.015 % | slow range_hi=0 | extracted core | met |
| Channel-to-channel current sigma before pixel trim, high range (schematic mismatch) | at most 1 % | 0.10505 % | tt range_hi=1, mean of 30 samples | extracted core, kit mismatch on every device | met |
| Current change as the LED source sweeps 1.2 to 1.7 V, high range, 3.0 V (extracted core) | at most 2 % | 0.1389 % | tt range_hi=1 temp=85 vdd=3.0 | extracted core | met |
| Gray level 1 charge against the channel's DC current times 100 ns, whole driver with logic acting (transistors) | at least -5, at most 5 % | -0.6288 % | fast range_hi=0 | extracted core | met |
| Whole driver loads and exposes a line: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.6288 % | fast range_hi=0 | extracted core | met |
| Whole driver loads and exposes a line: worst channel DC current against the nominal of its range, mid codes (transistors) | at least -15, at most 15 % | -13.434 % | slow range_hi=1 | extracted core | met |
| Whole driver at typical loads gray levels serially and exposes all 16: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.3048 % | tt | extracted core | met |
| Supply current from VDDA and VDDL, excluding LED current, all channels on (transistors) | at most 0.4 mA | 0.1783 mA | tt | extracted core | met |
| V-to-I loop phase margin (schematic) | at least 50 deg | 64.109 deg | fast range_hi=0 | schematic | met |
| Time from both supplies reaching their minimum until the channel current stays within 1 % of the DC operating point of the same netlist (transistors) | at most 20 us | 10.067 us | fast range_hi=0 | extracted core | met |
| Model against transistors: worst error of channel current over pixel codes 0 to 15 (model) | at most 1 % | 0.1614 % | tt | model fitted from block runs, against the analog top level with the extracted core | met |
| Post-trim nonuniformity over 192 modelled LEDs whose output spreads uniformly within 8 % (model) | at most 3 % | 1.6298 % | tt | model, nominal parameters | met (stretch) |
| Sequencer RTL against its reference model in Icarus: pulses that differ | at most 0 | 0 | tt | RTL | met |
| Sequencer RTL against its reference model in Icarus: pulses compared | at least 1000 | 14776 | tt | RTL | met |
| Sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 | tt | RTL | met |
| Routing and antenna violations after the OpenROAD flow for sky130hd | at most 0 | 0 | tt | flow layout | met |
| Worst setup slack at the slow corner with a 5 % derate | at least 0 ns | 8.5282 ns | tt | flow layout, extracted RC | met |
| Worst hold slack at the slow corner with a 5 % derate | at least 0 ns | 0.8825 ns | tt | flow layout, extracted RC | met |
| Worst setup slack at the fast corner with a 5 % derate | at least 0 ns | 9.3797 ns | tt | flow layout, extracted RC | met |
| Worst hold slack at the fast corner with a 5 % derate | at least 0 ns | 0.2683 ns | tt | flow layout, extracted RC | met |
| Derate that the flow's timing applied, early and late | at least 5 % | 5 % | tt | flow layout | met |
| Spread of the eight DC currents over their mean in the line run, under one pixel step (transistors) | at most 1.6 % | 0.1614 % | slow range_hi=1 | extracted core | met |
| LED charge before the first strobe with either supply first, against a level-1 charge (transistors) | at most 0.5 % | 0.31081 % | slow range_hi=0 | extracted core | met |
| LED charge outside the pulse windows after the first strobe, worst channel, against a level-1 charge (transistors) | at most 1 % | 0 % | tt range_hi=0 | extracted core | met |
| LED charge outside the pulse windows after the first strobe in the sixteen-level run, worst channel, against a level-1 charge (transistors) | at most 1 % | 0 % | tt | extracted core | met |
| Level-1 charge of all eight channels with ON driven from the bench, against the operating point's current times 100 ns, LED source at both ends (transistors) | at least -5, at most 5 % | -2.6617 % | fast range_hi=0 | extracted core | met |
| Level-16 charge of all eight channels with ON driven from the bench, against the operating point's current times 1.6 us, LED source at both ends (transistors) | at least -5, at most 5 % | -0.303 % | fast range_hi=0 | extracted core | met |
| Channel current after chip trim with mismatch at the slow corner, where the chip needs the most trim, error from nominal over supply and temperature (schematic mismatch) | at least -3, at most 3 % | -1.664 % | slow range_hi=0 sample 11 | schematic core, kit mismatch | met |
| Random error of the untrimmed mid-code channel current, reference chain, master and one channel (schematic mismatch) | at most 0.75 % | 0.63311 % | tt range_hi=0, sigma of 30 samples | schematic, kit mismatch | met |
| Op-amp input offset in the V-to-I converter, sense node against VBG (schematic mismatch) | at most 5 mV | 1.091 mV | slow range_hi=1, sigma of 30 samples | schematic, kit mismatch | met |
| Turnaround copy against its diode in the V-to-I converter (schematic mismatch) | at most 0.35 % | 0.27994 % | slow range_hi=0, sigma of 30 samples | schematic, kit mismatch | met |
| Reference chain (IREF) change over VDDA 3.0 to 3.6 V (schematic) | at most 0.3 % | 0.007128 % | slow range_hi=0 | schematic | met |
| Reference chain (IREF) span over VDDA 3.0 to 3.6 V, against its 3.3 V value (schematic) | at most 0.05 % | 0.012978 % | slow range_hi=0 | schematic | met |
| Channel current over IREF, span over VDDA 3.0 to 3.6 V, against its 3.3 V value (schematic) | at most 0.1 % | 0.080042 % | slow range_hi=0 | schematic | met |
| Smallest Vds minus Vdsat of the reference chain's saturated devices (schematic) | at least 50 mV | 72.314 mV | slow range_hi=0 | schematic | met |
| Channel current over IREF at pixel code 8 against 125/4, both channels, ID at 2.0 V (extracted core) | at least -2, at most 2 % | 0.053785 % | fast iref_ua=40 | extracted core alone | met |

Both configurations ended SIGNOFF PASS. signoff/cleandot.toml met all 41 rows and caught its four planted faults, and signoff/core.toml passed Magic and KLayout DRC with no error, LVS, the LEF abstract, core_ratio and its planted layout fault (runs/signoff.md and runs/core.md). signoff/pending holds four items of the project's own, none a row of these configurations: the core's resistance extraction, which Magic cannot run on this core (see Drawn core), the 100-sample chain record, whose 0.752 % lies 0.002 % over the 0.75 % budget that chain_sigma holds at 30 samples, a starved DC state that a .dc sweep reported once and that no bench has yet ruled out (doc/failures.md), and the level-1 charge with a diode in series with each LED (runs/pulse_diode.md), which the specification's LED model does not hold.

## Getting started

On a fresh machine of the project's kind (Debian with ngspice, Yosys, Magic, netgen, KLayout and the sky130A PDK under `$PDK_ROOT`), one command sets up the Python environment, synthesises the sequencer, draws the core and runs the whole driver at typical:

```
make typ
```

`make typ` loads the gray levels serially, exposes all 16 levels and prints each LED charge. Run the tests with:

```
make test
```

The project's sign-off is the `signoff` command, which this project needs on the machine but does not ship.
`make signoff` runs it on `signoff/cleandot.toml` and `make pex` on `signoff/core.toml`, and only a last line of SIGNOFF PASS is signed off.
Rows and parts of the specification that are not met or not built yet are listed in `signoff/pending`, each with its reason.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and the one ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VBG | input | 1.23 V | reference |
| RANGE | static | VDDA | 1 gives 2.5 mA, 0 gives 1.25 mA |
| CT[3:0] | static | VDDA | chip trim code, 8 is mid, 1/36 of the code-8 current (2.78 %) a step |
| PTn[3:0] | static | VDDA | pixel trim code of channel n, 8 is mid, 1.6 % a step |
| CLK, RST_N, DIN[3:0], DEN, STB | input | VDDL | clock, asynchronous reset, gray word, shift enable, strobe |
| DOUT[3:0], BUSY | output | VDDL | last shift stage for cascading, exposure running |
| OUT[7:0] | output | pad | LED anodes |

Gray level L is loaded as code L - 1. Words are shifted in on each rising CLK while DEN is high, and the first word of a line ends in channel 7. A rising CLK with STB high latches the line and starts an exposure, in which OUT n carries current for code + 1 clock periods. STB is ignored while BUSY is high, so lines can start every 17 clocks.

## Design

| Block | File | Contents |
|---|---|---|
| opamp | cells/opamp.spice | two-stage Miller op-amp, PMOS input pair, beta-multiplier bias with start-up |
| vtoi | cells/vtoi.spice | forces VBG across a res_high_po chain, force-and-sense range switch, PTAT correction of about 22 % across a 5 V n+ diffusion resistor with its start-up, cascoded PMOS turnaround that sources IREF0 |
| chipdac | cells/chipdac.spice | cascoded NMOS diode of 9 units, fixed branch of 28 units and binary branches of 1 to 8 units switched at the cascode gates, a gain of 4 at code 8 |
| mirror | cells/mirror.spice | wide-swing PMOS cascode master of four 20 uA units (IREF = 80 uA), cascode bias, VGP and VCP decoupling and a start-up pull-down |
| chsrc | cells/chsrc.spice | main source of 109 units, trim sources of 2, 4, 8 and 16 units switched at the gate, shared cascode |
| outsw | cells/outsw.spice | PMOS steering pair, cross-coupled level shifter with complementary inputs, make-before-break gate drivers, VDDL-presence hold, output clamp and an OUT bleed while the switch is off |
| cleandot_core | cells/cleandot_core.spice | mirror and channels 0 and 1, the drawn part, laid out by scripts/layout_core.py |
| cleandot_analog | cells/cleandot_analog.spice | the analog top level with each channel's estimated VDDA strap, typed out by scripts/analog_top.py |
| cleandot | cells/cleandot.spice | the macro, cleandot_analog and the sequencer |
| seq | rtl/seq.sv | exposure sequencer, synthesised by `make seq` to build/seq/seq.spice |

Every source unit is a 5 V PMOS of W = 30 um and L = 2.5 um carrying 20 uA (10 uA in the low range), written in the schematics as two fingers of 15 um, as drawn. The whole-driver netlist holds 630 analog devices and 276 standard cells of 3,476 transistors, and 1,116 source units, 282 of them in the core (counted by `python3 scripts/count_devices.py` after `make seq`).

The benches are in benches/. Plain ngspice decks hold the DC and transient runs, and the Python commands (trim.py, led.py, startup.py, loop.py, chain.py) build their decks from the netlists that sign-off hands them. waves.py and pulse_charge.py read the transient runs' waveforms. pulse_charge.py also measures both edges of every channel's level-1 pulse: the charge that ID takes, from the drain currents of XSWO and XSWD, the two switches' overlap, ID's dip and swing, the width error, the pad charge and the step in the channel current. `make edge-budget` tabulates them against the edge budget in doc/edge_budget.md. The measurements they use are in the cleandot package, with tests in tests/.

Newton's method does not converge on the analog top level from zero, nor, with the extracted core, from any state but the running state itself, so every operating point of a bench starts from seeds of the running state. `make nodeset` solves that state from scratch at each corner, range, supply and temperature of the benches and at the chip codes that the trim and LED benches solve, and writes it to benches/fixture/nodeset_grid.json for the command benches and to benches/fixture/nodeset*.spice for the plain decks. Rerun it after a change to a cell or to the layout: a seed that no longer fits costs time (gmin stepping), not accuracy. The start-up bench seeds its target the same way, or off the grid from a few nodes of the intended state, checks it against the nominal current, and ramps every node from zero, so that a stuck state cannot pass. doc/failures.md says why.
The design review and its covering runs are in doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Drawn core

The core (the mirror with its four master units and channels 0 and 1 with their pixel DACs) is drawn by `make layout`, which runs scripts/layout_core.py and writes build/layout/cleandot_core.gds. It then has Magic write the core's LEF abstract (scripts/core_lef.tcl) to build/layout/cleandot_core.lef, with the ports as pins on their metal and every other shape as an obstruction. The script draws one source unit and one cascode unit from the kit's layers and places them in arrays:

- The source array holds the 4 master units at its centre, two above and two below its axis, and the 2 x 139 channel units interleaved ABBA along rows and mirrored between row pairs. Channel 0 takes its units in quads that are symmetric about both axes of the array, and channel 1 takes the mirror image of channel 0 about the vertical axis, group by group, so equal groups of the two channels have the same second moment.
- A ring of dummy units (gate, drain and source at VDDA) surrounds the source array, and the cascode rows (2 x 125 units and the master's four, all 1 um long) have dummy fingers at both ends.
- Each source row has its own drain tracks. Those of X0 and X1 (1.8 um of met1) run the array's full width between 6 um drain spines of met2 and met3, mirrored on both sides of the array. The spines come down to a met2 plate over each channel's cascode row, which sits centred under the array and is fed from both ends. The master's drains reach its cascodes by 1 um tracks and a 2 um spine on the left.
- VDDA enters at one point at the top and spreads by a met3 sheet and met4 straps, one on every source strip. The straps are 5.8 um wide and leave their gaps over the drain strips, so every source gate lies wholly under met4. The mirror's band reaches the met3 sheet through via stacks at both ends of its VDDA track, and the n-well ring joins the top row's source strips on met1.
- The VGP and VCP MIM capacitors lie over the cascode rows, and the mirror's NMOS and the trim switches sit in two rows below. The band leaves 33.6 um of room for the bias devices whose sizes may still change (XBIASP, XBIASN, XBIASM, XVCPA1 to XVCPA3), each up to 30 um wide and 20 um long.

![Drawn core](doc/cleandot_core.png)

`make layout` prints the placement, the wiring estimates and its checks. It estimates each group's drain path at pixel code 8 as a resistor network of the drawn tracks, spines, plates and vias, with the kit's nominal sheet and via resistances. The drop is taken from each unit's drain to the current-weighted mean of its cascode source strips, and the resistance is that drop over the current of the channel (2.5 mA) or of the master (80 uA).

| Group | Centroid x, y (um) | Second moment x, y (um2) | Drain-path drop | Drain-path resistance |
|---|---|---|---|---|
| master | 0, 0 | 11, 225 | 2.290 mV | 28.6 ohm |
| channel 0 main | +0.091, -0.138 | 5,328, 4,552 | 2.070 mV | 0.828 ohm |
| channel 1 main | -0.091, -0.138 | 5,328, 4,552 | 2.604 mV | 1.042 ohm |
| channel 0 bits 0 to 3 | bit 0 at -3.3, 0, the rest at 0, 0 | equal to channel 1 bit by bit | 1.803 to 2.144 mV | 0.721 to 0.857 ohm |
| channel 1 bits 0 to 3 | bit 0 at +3.3, 0, the rest at 0, 0 | equal to channel 0 bit by bit | 2.353 to 2.680 mV | 0.941 to 1.072 ohm |

Bit 0 has two units, the pair left over beside the master, so its centroid lies half a unit pitch off the centre. Every group differs from the master's drop by at most 0.487 mV, and one channel's groups from each other by at most 0.340 mV, against 3 mV allowed, and the script stops with an error beyond that. At 0.04 to 0.07 % of current for each mV of Vds (slow corner), it puts the drain paths' effect on channel current over IREF at +0.008 to +0.015 % for channel 0 and -0.013 to -0.023 % for channel 1. The same run prints a VDDA drop of 0.162 mV from the entry to each channel's centroid at 2.5 mA and 0.163 mV to the master, 100.0 % of met4 over the gates of every matched group, and that the mirror band, both sides of the n-well ring and the VDDA entry form one net on metal and vias alone.

The core measures 366.2 x 467.1 um (`make layout`). The script draws 1,076 MOS fingers (202 of them dummies) and 2 capacitors, and the core extracts to 1,076 MOS, 2 MIM capacitors and one met1 link (`signoff extract signoff/core.toml`), against 87 devices in its schematic (scripts/count_devices.py). signoff/core.toml judges it alone: Magic and KLayout DRC, netgen LVS, the LEF abstract, and the row core_ratio (channel current over IREF at pixel code 8 against 125/4, within 2 %) on its extraction at tt, slow and fast. `signoff run signoff/core.toml -j 2` at commit 9ddaa56 passed every check and caught its planted fault, with core_ratio from -0.236 % (slow, IREF 80 uA) to +0.235 % (fast, IREF 40 uA). In the recorded CI run (runs/core.md, commit 70ede85), after the VCP bias stack grew to 4.4 um, core_ratio lies from -0.050 to +0.054 %. The resistance check below ran on the layout and schematic of commit 9ddaa56, before that change. Sign-off's extraction with wire resistance (runs/rc/core_rc.toml, outside CI) stops with a segmentation fault in Magic 8.3.629, which cannot read back the met1 link. An own extraction with the link cut and put back in the netlist (runs/rc.md) gives core_ratio from -0.327 % (channel 1, slow, IREF 80 uA) to +0.230 % (channel 0, fast, IREF 40 uA) with every wire's resistance, 0.010 to 0.095 % below the same netlist without it.

Every bench of signoff/cleandot.toml that holds cleandot_core (untrimmed, trim, pixel, mismatch, led, line, typ, pulse, sequencing and startup) runs on Magic's capacitance-only extraction of the core, with vtoi, chipdac, chsrc 2 to 7 and outsw at schematic. refchain, loop and chain take the mirror and a channel from their schematics, and trim_mismatch takes the core from its schematic cells, as their rows say.

## Model

cleandot/model.py models the channel current as the circuit makes it: the chip DAC's fixed branch and binary bits over its diode, the four-unit master, the pixel DAC's 109 main units and binary trim units, the output conductance and the headroom knee, with the steering switch and the LED load in series. It also gives the LED charge of a pulse, whose two edges add a fixed error, and mismatch draws in which each source group's random error is the unit sigma over the square root of its unit count. You can load the fitted parameters with `load_parameters("runs/model/parameters.json")` and call `channel_current(params, chip_code, pixel_code, range_hi, vdda, vled)` or `pulse_charge(params, level, current)`. `pixel_law()` gives the relative current at pixel codes 0 to 15, which `python -m cleandot.trim pixels` uses.

`make model` runs the model bench at tt. It fits the parameters from runs of the reference chain into the extracted core and of a schematic master, channel and steering switch, then compares the model with a DC sweep of cleandot_analog over pixel codes 0 to 15 on every channel, and writes doc/model_parameters.md, runs/model/parameters.json and runs/model/pixel.csv. The uniformity record draws 192 LEDs whose output spreads uniformly within 8 %, on 24 chips with the model's mismatch draws, trims each chip and then each pixel with cleandot.trim, and gives the nonuniformity before and after.

| Row | Limit | Figure | Record |
|---|---|---|---|
| model_pixel, model against transistors over pixel codes 0 to 15 | at most 1 % | 0.160 % | doc/model_parameters.md (`make model`), and 0.1597 % in runs/signoff.md |
| uniformity_192 (stretch), 192 modelled LEDs after pixel trim | at most 3 % | 1.62 % (16.90 % before trim) | runs/signoff.md, and before_pct in runs/signoff/figures.csv |

The fit reads the extracted core at pixel codes 0 and 8, so those two codes of the comparison are not independent of the fit. The run times of the model bench and the uniformity record are not recorded.

## Trim

Trim each chip first and then each pixel. Measure channel 0 at chip and pixel codes 8, 27 C and 3.3 V, and give the current in amperes:

```
python -m cleandot.trim chip --measured 2.31e-3 --range high
```

It prints the chip code on its first line and `expected_residual_pct` on its second. A current that no code brings within half a step (1/72 of the measured current) is refused with an error and a non-zero exit, which also catches a current in mA typed as A. Then measure each LED's relative optical output at pixel code 8 and write it to a CSV with the header `channel,relative_output`, one line per channel in any order:

```
python -m cleandot.trim pixels leds.csv
```

It prints `CHANNEL CODE` for every channel in channel order, then `nonuniformity_before_pct` and `nonuniformity_after_pct`, the predicted (Ymax - Ymin)/(0.5 (Ymax + Ymin)) in %. The codes come from the model's pixel law and minimise the predicted nonuniformity over every common output level. A channel that no code brings within half a step of that level keeps its best code and is named in a warning on stderr. A missing header or column, a value that is not a positive finite number, or a channel that is missing or repeated stops it with an error and nothing on stdout. The cases that tests/test_trim.py and tests/test_pixels.py run are in tests/cases/pixels/.

## Sequencer logic

tests/rtl/seq_tb.sv runs rtl/seq.sv in Icarus against a cycle model written from the sequencer's description, with random words, shift enables, strobes (also while busy and on the edge that ends an exposure) and asynchronous resets at random times, from a fixed seed. It compares ON, DOUT and BUSY at every clock and every ON pulse by channel, start and length. tests/rtl/seq_reset_tb.sv powers the sequencer up with every register unknown, asserts RST_N, and counts the outputs that stay unknown. `make rtl` runs both through the rtl bench (its run time is not recorded).

`make flow` takes the sequencer through the stock OpenROAD flow for sky130hd (flow/config.mk, flow/seq.sdc) to a routed and finished layout, and then times the final layout at the slow and the fast Liberty corner, each in its own OpenROAD process with parasitics extracted, written and read back, and a 5 % derate early and late (flow/corner_timing.tcl). The flow repairs against both corners (CORNERS = slow fast). RST_N is bounded as an asynchronous input, with a 10 ns set_max_delay counted without clock latency and no hold check. The flow's wall and CPU time are not recorded. The flow's own `make lvs` is not run, because as installed it stops in KLayout with a pin-count mismatch at the sky130_fd_sc_hd__conb_1 call inside the kit's spare-cell subcircuit in the generated CDL, before any comparison. The sequencer holds no conb_1, and no LVS of the flow's layout was run.

## Runs outside CI

These make targets run longer sweeps and write their records under runs/, misses included. Each record names the command and commit that made it.

| Target | What it runs | Record | Worst figures in the last run |
|---|---|---|---|
| `make corners` | typ at tt, slow and fast | runs/corners.md (commit 0ad9e2f, before the reference chain and cascodes were reworked) | LED charge error -0.71 % (fast), supply current 0.214 mA (fast) |
| `make mc` | typ at tt, nominal and 8 mismatch samples | runs/mc.md (commit 0ad9e2f, before the reference chain and cascodes were reworked) | LED charge error -0.35 % (sample 6), supply current 0.175 mA |
| `make crossings` | untrimmed, refchain, trim, led, loop, startup and pulse at ss 85 C, ff 3.0 V 85 C, ss with VDDA 3.6 V and VDDL 1.62 V, ss with low resistors, ff with high resistors, ss with low resistors at 3.6 V and 0 C, and ff with high resistors at 3.0 V and 85 C, both ranges | runs/crossings.md (commit 26a2732) | untrimmed +13.82 % (ss, low resistors, 3.6 V, 0 C) and -13.96 % (ff, high resistors, 3.0 V, 85 C, channels 2 to 7), level-1 charge -4.25 % (ff, high resistors, 3.0 V, 85 C, low range, LED source 1.7 V) |
| `make crossings-line` | line at ss 85 C and at ss with VDDA 3.6 V and VDDL 1.62 V, both ranges | runs/crossings_line.md (commit 0ad9e2f, before the reference chain and cascodes were reworked) | level-1 charge -0.40 %, channel current -14.40 % (ss 85 C) |
| `make pex` | signoff/core.toml, and the rows that hold the extracted core (untrimmed, trim, pixel, led) | build/signoff/ | |
| `make model` | the model bench at tt, then the parameter table | doc/model_parameters.md, runs/model/ | model against transistors 0.160 % |
| `make chain` | the reference chain, master and one channel at tt, 100 mismatch samples in both ranges | runs/chain.md (commit 26a2732) | chain_sigma 0.752 % (low range), over its 0.75 % budget and listed in signoff/pending |
| `make nodeset` | the analog top level from scratch at 272 points (3 corners, both ranges, 3 supplies, 3 temperatures at mid codes and at the trimmed chip code and its two neighbours, 16 chip codes at 3.3 V and 27 C), the seeds of every bench's operating point | benches/fixture/nodeset_grid.json, benches/fixture/nodeset*.spice | |
| `make edge-budget` | no simulation: the pulse bench's edge figures, one row a corner, range and LED source, from runs/signoff/figures.csv and from runs/edge_before/figures.csv, the record on outsw before the switch redesign | doc/edge_budget.md (records of 70ede85 and 785a7a0) | level-1 error -2.66 % and spread 3.69 % in the low range, over the plan's ±2 % and 2 %, listed in signoff/pending |
| `make pulse-diode` | the pulse bench with a plain diode in series with each LED in the bench fixture, OUT's on-level matched to the plain LED's, at tt, slow and fast, both ranges | runs/pulse_diode.md (commit 785a7a0) | level-1 charge -9.65 % (slow, low range), because OUT rests at 0 V between pulses, listed in signoff/pending |
| `make bench-cost` | no simulation: every row's worst value in runs/signoff/ against the record committed at 1367f24 (the CI run of 2e1c759) | runs/bench_cost.md | |
| `make signoff` | `signoff run signoff/cleandot.toml` whole, then its record | runs/signoff.md, runs/signoff/ | |
| `make record` | no simulation: the records of the last `.ci/run` in this clone | runs/signoff.md, runs/signoff/, runs/core.md, runs/core/ | |
| `make datasheet` | no simulation: the datasheet's tables and plots from runs/signoff/ and runs/model/ | doc/datasheet.md, doc/datasheet_*.png | |

Every row that runs/crossings.md judges held at all seven crossings, in both ranges, on the circuit of commit 26a2732. The untrimmed current spans -13.96 to +13.82 %, within the ±14.7 % that the design budgets. The level-1 charge with the LED source at 1.7 V at ff with high resistors, 3.0 V and 85 C in the low range (-4.25 % against the 5 % row) has the least margin. It is the case where all eight channels turn on together with the least headroom, and its waveforms were not analysed further here. runs/crossings_line.md, runs/corners.md and runs/mc.md were recorded at commit 0ad9e2f, before the reference chain, its PTAT resistor and the cascodes were reworked, and were not run again. The line bench was not run at the other five crossings.

## Continuous integration

`.ci/run` builds the project, runs `make test`, regenerates the datasheet and compares it with doc/datasheet.md, and then runs `signoff run` whole on each configuration in signoff/. signoff/core.toml runs in the background, one simulation at a time, beside signoff/cleandot.toml. CI holds its runs to 20 GB, or to the free memory where that is less. After 1.0 GB for each other configuration, the whole driver runs as many simulations at once as the rest holds at 3.15 GB each, which is six where 20 GB is free.

CI keeps each configuration's output in build/ci/cleandot.log and build/ci/core.log, samples the machine's memory every 5 s into build/ci/memory.csv, and writes its commit, wall time, CPU sum and job count to build/ci/run.csv. The CPU sum counts user and system time of every process that CI started and waited for. The peak memory is the machine's total less its available memory, so it includes every other process on the machine.

| Quantity | Last clean CI run |
|---|---|
| Wall time | 1,283 s (21.4 min) on 8 cores |
| CPU sum | 6,720 s (112 CPU minutes) |
| Peak memory used on the machine | 19.3 GB |
| Simulations at once, whole driver | 6 |

The table is copied from the "Continuous integration" table of runs/signoff.md, the record of a clean-clone `.ci/run` at commit 70ede85 with nothing else on the machine. The CPU sum is within the 150 CPU minutes that CI is budgeted and within the 120-minute goal, and the wall time is within the 25 minutes budgeted on 8 cores. On a 2-core machine the CPU sum is about 56 minutes. An earlier clean run, at 772f425, took 1,520 s and 7,530 CPU s, with the start-up bench at 261 CPU s, the faults at 482 (the removed-PTAT case reruns six start-up runs one after another) and trim_mismatch at 1,238. Since then the start-up bench seeds its target, and the seeds hold the chip codes either side of the trimmed one, which took those to 156, 349 and 854 CPU s in this run.

Every bench has a CPU allotment in benches/cpu_allotments.toml, and tests/test_record.py holds their sum to 150 CPU minutes. `make record` writes the CPU by bench into runs/signoff.md from each run folder's cpu_s (a deck's ngspice process, or a command bench with the simulators it waited for). The allotments below are the larger of the figures of the clean runs at 772f425 and 0a530c8 (the latter on seven cores beside other simulations) with a margin of 3 to 10 %. power_save, 850 s, is what is left for the wake and standby benches and the line bench's sleep half; that is less than half of what the line bench's sleep half would cost at today's price, so that work must make its own room. The measured column is the table of runs/signoff.md, whose own allotment column held the allotments of that commit.

| Bench | Runs | CPU s, run of 70ede85 | Allotment s |
|---|---|---|---|
| line | 6 | 2,409 | 2,750 |
| trim_mismatch | 60 | 854 | 1,050 |
| sequencing | 6 | 764 | 920 |
| trim | 6 | 539 | 620 |
| typ | 1 | 451 | 560 |
| pulse | 6 | 215 | 300 |
| chain | 180 | 178 | 200 |
| startup | 6 | 156 | 230 |
| led | 6 | 118 | 150 |
| mismatch | 30 | 106 | 125 |
| flow | 1 | 88 | 120 |
| pixel | 6 | 72 | 90 |
| model | 1 | 70 | 100 |
| untrimmed | 6 | 23 | 35 |
| refchain | 6 | 14 | 20 |
| loop | 6 | 7 | 15 |
| rtl | 1 | 2 | 5 |
| uniformity | 1 | 0 | 5 |
| core | 6 | 17 | 25 |
| faults of cleandot | 14 | 349 | 500 |
| other |  | 286 | 330 |
| power_save |  |  | 850 |
| all | | 6,720 | 9,000 |

To record a run, clone the commit, run CI and then `make record` in the same clone, and commit what it writes:

```
git clone REPOSITORY cleandot && cd cleandot && git checkout COMMIT
.ci/run
make record
make datasheet
git add runs doc/datasheet.md && git commit
```

`make record` refuses, with an error and a non-zero exit, a tree whose tracked files differ from the commit, a CI run of another commit or of a tree with changes, and a configuration whose output does not end in a verdict line of a whole run. It writes runs/signoff.md and runs/signoff/ for signoff/cleandot.toml, with every configuration's verdict line, checks and faults and CI's time and memory, and runs/core.md and runs/core/ for signoff/core.toml beside it.

## Planted faults

Each fault is a patch under tests/faults/ that sign-off applies to a copy of the project, and the check named must then fail.

| Fault | Patch | Must fail |
|---|---|---|
| ct_bus_reversed | the chip trim bus wired in reverse bit order in the analog top level | spec:untrimmed_mid (signoff/cleandot.toml) |
| ptat_startup_removed | the PTAT cell's start-up device left out of vtoi | spec:startup (signoff/cleandot.toml) |
| bit3_drain_on_x0 | one channel-1 bit-3 unit's drain drawn on channel 0's drain net | lvs (signoff/core.toml) |
| trim_gates_swapped | the gates of the two smallest trim sources swapped in the chsrc schematic | spec:model_pixel (signoff/cleandot.toml) |
| on_clear_late | each ON cleared once the count has passed the channel's code, one clock late | spec:logic_bench (signoff/cleandot.toml) |

## Dependencies

ngspice, Yosys, Icarus Verilog, OpenROAD with OpenROAD-flow-scripts at `$FLOW_HOME`, Magic, netgen, KLayout, GNU make, Python 3.10 or newer with numpy, scipy and the klayout module (installed into .venv by `make venv`), the sky130A PDK under `$PDK_ROOT`, and the `signoff` command.
