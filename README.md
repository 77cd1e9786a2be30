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

Every figure below comes from one `.ci/run` on a clean clone on 2026-12-24 (commit c8a2363), which ran `signoff run` whole on signoff/cleandot.toml and signoff/core.toml. Each is copied from their build/signoff/NAME/spec/table.md, and the run of signoff/cleandot.toml is recorded in runs/signoff.md with every value and printed figure in runs/signoff/. Every row is judged at the tt, slow and fast corners unless its place says otherwise. The Netlist column says what was simulated: "extracted core" means Magic's capacitance-only extraction of the drawn cleandot_core, with vtoi, chipdac, chsrc 2 to 7 and outsw from their schematics and the sequencer as the kit's transistors. Sign-off's own status column reads "met on the schematic" for these rows, because some blocks in each run are schematics. The rtl and flow benches simulate no analog corner, and the flow times its layout at the slow and fast Liberty corners itself. doc/datasheet.md gives min, typ and max of every row from the same run.

| Row | Limit | Worst | Where | Netlist | Status |
|---|---|---|---|---|---|
| Untrimmed channel current at mid codes, error from nominal (extracted core) | at least -15, at most 15 % | -14.208 % | slow range_hi=1 | extracted core | met |
| Channel current after chip trim at 27 C, error from nominal over 3.0 to 3.6 V and 0 to 85 C (extracted core) | at least -3, at most 3 % | 1.668 % | fast range_hi=0 | extracted core | met |
| Chip DAC code 0 against code 8 (extracted core) | at most -15 % | -22.181 % | fast range_hi=1 | extracted core | met |
| Chip DAC code 15 against code 8 (extracted core) | at least 15 % | 19.379 % | slow range_hi=1 | extracted core | met |
| Smallest chip DAC step, in % of the code-8 current, so the steps are monotonic (extracted core) | at least 2 % | 2.7554 % | fast range_hi=0 | extracted core | met |
| Largest chip DAC step, in % of the code-8 current (extracted core) | at most 3 % | 2.7944 % | slow range_hi=0 | extracted core | met |
| Pixel DAC code 0 against code 8 (extracted core) | at most -10 % | -12.661 % | slow range_hi=1 | extracted core | met |
| Pixel DAC code 15 against code 8 (extracted core) | at least 10 % | 11.04 % | slow range_hi=1 | extracted core | met |
| Channel-to-channel current sigma before pixel trim, high range (schematic mismatch) | at most 1 % | 0.09608 % | tt range_hi=1, mean of 30 samples | extracted core, kit mismatch on every device | met |
| Current change as the LED source sweeps 1.2 to 1.7 V, high range, 3.0 V (extracted core) | at most 2 % | 0.2721 % | slow range_hi=1 temp=85 vdd=3.0 | extracted core | met |
| Gray level 1 charge against the channel's DC current times 100 ns, whole driver with logic acting (transistors) | at least -5, at most 5 % | -0.638 % | fast range_hi=0 | extracted core | met |
| Whole driver loads and exposes a line: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.638 % | fast range_hi=0 | extracted core | met |
| Whole driver loads and exposes a line: worst channel DC current against the nominal of its range, mid codes (transistors) | at least -15, at most 15 % | -14.337 % | slow range_hi=1 | extracted core | met |
| Whole driver at typical loads gray levels serially and exposes all 16: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.3337 % | tt | extracted core | met |
| Supply current from VDDA and VDDL, excluding LED current, all channels on (transistors) | at most 0.4 mA | 0.1734 mA | tt | extracted core | met |
| V-to-I loop phase margin (schematic) | at least 50 deg | 64.965 deg | fast range_hi=0 | schematic | met |
| Time from both supplies reaching their minimum until the channel current stays within 1 % of the DC operating point of the same netlist (transistors) | at most 20 us | 15.159 us | slow range_hi=1 | extracted core | met |
| Spread of the eight DC currents over their mean in the line run, under one pixel step (transistors) | at most 1.6 % | 0.1544 % | slow range_hi=1 | extracted core | met |
| LED charge before the first strobe with either supply first, against a level-1 charge (transistors) | at most 0.5 % | 0.31102 % | slow range_hi=0 | extracted core | met |
| LED charge outside the pulse windows after the first strobe, worst channel, against a level-1 charge (transistors) | at most 1 % | 0 % | tt range_hi=0 | extracted core | met |
| LED charge outside the pulse windows after the first strobe in the sixteen-level run, worst channel, against a level-1 charge (transistors) | at most 1 % | 0 % | tt | extracted core | met |
| Level-1 charge of all eight channels with ON driven from the bench, against the operating point's current times 100 ns, LED source at both ends (transistors) | at least -5, at most 5 % | -2.8898 % | fast range_hi=0 vled=1.7 | extracted core | met |
| Level-16 charge of all eight channels with ON driven from the bench, against the operating point's current times 1.6 us, LED source at both ends (transistors) | at least -5, at most 5 % | -0.301 % | fast range_hi=0 vled=1.7 | extracted core | met |
| Channel current after chip trim with mismatch at the slow corner, where the chip needs the most trim, error from nominal over supply and temperature (schematic mismatch) | at least -3, at most 3 % | -1.9312 % | slow range_hi=0 sample 13 | schematic core, kit mismatch | met |
| Random error of the untrimmed mid-code channel current, reference chain, master and one channel (schematic mismatch) | at most 0.75 % | 0.70979 % | tt range_hi=0, sigma of 30 samples | schematic, kit mismatch | met |
| Op-amp input offset in the V-to-I converter, sense node against VBG (schematic mismatch) | at most 5 mV | 1.001 mV | tt range_hi=1, sigma of 30 samples | schematic, kit mismatch | met |
| Turnaround copy against its diode in the V-to-I converter (schematic mismatch) | at most 0.35 % | 0.22979 % | tt range_hi=0, sigma of 30 samples | schematic, kit mismatch | met |
| Reference chain (IREF) change over VDDA 3.0 to 3.6 V (schematic) | at most 0.3 % | 0.089254 % | slow range_hi=0 | schematic | met |
| Smallest Vds minus Vdsat of the reference chain's saturated devices (schematic) | at least 50 mV | 85.271 mV | slow range_hi=0 | schematic | met |
| Model against transistors: worst error of channel current over pixel codes 0 to 15 (model) | at most 1 % | 0.1597 % | tt | model fitted from block runs, against the analog top level with the extracted core | met |
| Post-trim nonuniformity over 192 modelled LEDs whose output spreads uniformly within 8 % (model) | at most 3 % (stretch) | 1.6188 % | tt | model, nominal parameters | met |
| Sequencer RTL against its reference model in Icarus: pulses that differ | at most 0 | 0 | one run, no corner | RTL | met |
| Sequencer RTL against its reference model in Icarus: pulses compared | at least 1000 | 14776 | one run, no corner | RTL | met |
| Sequencer outputs that are unknown after reset in Icarus | at most 0 | 0 | one run, no corner | RTL | met |
| Routing and antenna violations after the OpenROAD flow for sky130hd | at most 0 | 0 | one run, no corner | flow layout | met |
| Worst setup slack at the slow corner with a 5 % derate | at least 0 ns | 8.5282 ns | slow Liberty | flow layout, extracted RC | met |
| Worst hold slack at the slow corner with a 5 % derate | at least 0 ns | 0.8825 ns | slow Liberty | flow layout, extracted RC | met |
| Worst setup slack at the fast corner with a 5 % derate | at least 0 ns | 9.3797 ns | fast Liberty | flow layout, extracted RC | met |
| Worst hold slack at the fast corner with a 5 % derate | at least 0 ns | 0.2683 ns | fast Liberty | flow layout, extracted RC | met |
| Derate that the flow's timing applied, early and late | at least 5 % | 5 % | slow and fast Liberty | flow layout | met |
| Channel current over IREF at pixel code 8 against 125/4, both channels, ID at 2.0 V (extracted core) | at least -2, at most 2 % | 0.16901 % | fast iref_ua=40 | extracted core alone | met |

Both configurations ended SIGNOFF PASS. signoff/core.toml passed Magic and KLayout DRC with no error, LVS, its row and its planted fault, and signoff/cleandot.toml passed all 39 rows and caught its four planted faults. signoff/pending is empty.

### Continuous integration

`.ci/run` took 1,507 s on 8 cores in that run, running seven simulations at once. During that run `free -g` read 20 GiB used (about 21.5 GB), over the 20 GB bound for CI, so CI now holds its runs to 20 GB: it runs as many simulations at once as 20 GB (or the free memory, where that is less) holds at 3.15 GB each, after 1.0 GB for the drawn core's configuration, which runs beside the whole driver's one simulation at a time. That is six on this machine. A clean-clone run at commit 486f4ae with this bound gave the same table, SIGNOFF PASS on both configurations, in 1,873 s on 8 cores, just over the 30 minutes that CI aims at. Its processes used 10,028 s of CPU time (167 CPU minutes), so a 2-core machine needs about 85 minutes, and the machine's used memory, sampled every 20 s, peaked at 19.3 GB. The rows of signoff/cleandot.toml took 1,595 s and its faults 232 s. A whole-driver run on the extracted core took 470 to 499 s of ngspice analysis on one core (line, both ranges at every corner) and 585 s (typ), and a short line run at tt peaked at 3,040,024 kB resident (read with /usr/bin/time). The flow bench added 90 to 112 s of wall time and 111 to 140 s of CPU time.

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

The benches are in benches/. Plain ngspice decks hold the DC and transient runs, and the Python commands (trim.py, led.py, startup.py, loop.py, chain.py) build their decks from the netlists that sign-off hands them. waves.py and pulse_charge.py read the transient runs' waveforms. The measurements they use are in the cleandot package, with tests in tests/.
The design review and its covering runs are in doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Drawn core

The core (the mirror with its four master units and channels 0 and 1 with their pixel DACs) is drawn by `make layout`, which runs scripts/layout_core.py and writes build/layout/cleandot_core.gds. The script draws one source unit and one cascode unit from the kit's layers and places them in arrays:

- The source array holds the 4 master units at its centre, two above and two below its axis, and the 2 x 139 channel units interleaved ABBA along rows and mirrored between row pairs. Every trim bit and the master has its centroid on the array's centre, and each main source lies within 0.16 um of it.
- A ring of dummy units (gate, drain and source at VDDA) surrounds the source array, and the cascode rows (2 x 125 units and the master's four) have dummy fingers at both ends.
- VDDA enters at one point at the top and spreads by a met3 sheet and nine met4 columns, symmetric about the array's centre. `make layout` prints an estimated 0.162 mV of drop from the entry to each channel's centroid at 2.5 mA, and 0.163 mV to the master.
- The VGP and VCP MIM capacitors lie over the cascode rows, and the mirror's NMOS and the trim switches sit in two rows below.

![Drawn core](doc/cleandot_core.png)

The core measures 337 x 440 um (`make layout`) and extracts to 1,076 MOS (202 of them dummies), 2 MIM capacitors and one met1 link (`signoff extract signoff/core.toml`), against 87 devices in its schematic (scripts/count_devices.py). signoff/core.toml judges it alone: Magic and KLayout DRC, netgen LVS, and the row core_ratio (channel current over IREF at pixel code 8 against 125/4, within 2 %) on its extraction at tt, slow and fast. Every bench of signoff/cleandot.toml that holds cleandot_core (untrimmed, trim, pixel, mismatch, led, line, typ, pulse, sequencing and startup) runs on Magic's capacitance-only extraction of the core, with vtoi, chipdac, chsrc 2 to 7 and outsw at schematic. refchain, loop and chain take the mirror and a channel from their schematics, and trim_mismatch takes the core from its schematic cells, as their rows say.

## Model

cleandot/model.py models the channel current as the circuit makes it: the chip DAC's fixed branch and binary bits over its diode, the four-unit master, the pixel DAC's 109 main units and binary trim units, the output conductance and the headroom knee, with the steering switch and the LED load in series. It also gives the LED charge of a pulse, whose two edges add a fixed error, and mismatch draws in which each source group's random error is the unit sigma over the square root of its unit count. You can load the fitted parameters with `load_parameters("runs/model/parameters.json")` and call `channel_current(params, chip_code, pixel_code, range_hi, vdda, vled)` or `pulse_charge(params, level, current)`. `pixel_law()` gives the relative current at pixel codes 0 to 15, which `python -m cleandot.trim pixels` uses.

`make model` runs the model bench at tt. It fits the parameters from runs of the reference chain into the extracted core and of a schematic master, channel and steering switch, then compares the model with a separate DC sweep of cleandot_analog over pixel codes 0 to 15 on every channel, and writes doc/model_parameters.md, runs/model/parameters.json and runs/model/pixel.csv. The uniformity record draws 192 LEDs whose output spreads uniformly within 8 %, on 24 chips with the model's mismatch draws, trims each chip and then each pixel with cleandot.trim, and gives the nonuniformity before and after.

| Row | Limit | Figure | Command |
|---|---|---|---|
| model_pixel, model against transistors over pixel codes 0 to 15 | at most 1 % | 0.160 % | `signoff sim signoff/cleandot.toml model --corner tt` |
| uniformity_192 (stretch), 192 modelled LEDs after pixel trim | at most 3 % | 1.62 % (16.90 % before trim) | `signoff sim signoff/cleandot.toml uniformity --corner tt` |

The model bench takes about 48 s of ngspice time (39 s of it in the 16-point sweep of the analog top level), and the uniformity record about 2 s.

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

tests/rtl/seq_tb.sv runs rtl/seq.sv in Icarus against a cycle model written from the sequencer's description, with random words, shift enables, strobes (also while busy and on the edge that ends an exposure) and asynchronous resets at random times, from a fixed seed. It compares ON, DOUT and BUSY at every clock and every ON pulse by channel, start and length. tests/rtl/seq_reset_tb.sv powers the sequencer up with every register unknown, asserts RST_N, and counts the outputs that stay unknown. `make rtl` runs both through the rtl bench (about 5 s).

`make flow` takes the sequencer through the stock OpenROAD flow for sky130hd (flow/config.mk, flow/seq.sdc) to a routed and finished layout, and then times the final layout at the slow and the fast Liberty corner, each in its own OpenROAD process with parasitics extracted, written and read back, and a 5 % derate early and late (flow/corner_timing.tcl). The flow repairs against both corners (CORNERS = slow fast). RST_N is bounded as an asynchronous input, with a 10 ns set_max_delay counted without clock latency and no hold check. The flow took 90 to 112 s of wall time and 111 to 140 s of CPU time on 2 cores in three runs of the flow bench (`signoff sim signoff/cleandot.toml flow`), and timing each corner took under a second. The flow's own `make lvs` is not run, because as installed it stops in KLayout with a pin-count mismatch at the sky130_fd_sc_hd__conb_1 call inside the kit's spare-cell subcircuit in the generated CDL, before any comparison. The sequencer holds no conb_1, and no LVS of the flow's layout was run.

## Runs outside CI

These make targets run longer sweeps and write their records under runs/, misses included. Each record names the command and commit that made it.

| Target | What it runs | Record | Worst figures in the last run |
|---|---|---|---|
| `make corners` | typ at tt, slow and fast | runs/corners.md | LED charge error -0.71 % (fast), supply current 0.214 mA (fast) |
| `make mc` | typ at tt, nominal and 8 mismatch samples | runs/mc.md | LED charge error -0.35 % (sample 6), supply current 0.175 mA |
| `make crossings` | untrimmed, refchain, trim, led, loop, startup and pulse at ss 85 C, ff 3.0 V 85 C, ss with VDDA 3.6 V and VDDL 1.62 V, ss with low resistors, ff with high resistors, ss with low resistors at 3.6 V and 0 C, and ff with high resistors at 3.0 V and 85 C, both ranges | runs/crossings.md | untrimmed +14.61 % (ss, low resistors) and -14.59 % (ff, high resistors), level-1 charge -4.09 % (ff 3.0 V 85 C, low range, LED source 1.7 V) |
| `make crossings-line` | line at ss 85 C and at ss with VDDA 3.6 V and VDDL 1.62 V, both ranges | runs/crossings_line.md | level-1 charge -0.40 %, channel current -14.40 % (ss 85 C) |
| `make pex` | signoff/core.toml, and the rows that hold the extracted core (untrimmed, trim, pixel, led) | build/signoff/ | |
| `make model` | the model bench at tt, then the parameter table | doc/model_parameters.md, runs/model/ | model against transistors 0.160 % |
| `make signoff` | `signoff run signoff/cleandot.toml` whole, then its record (also `make record` on the last run) | runs/signoff.md, runs/signoff/ | |
| `make datasheet` | no simulation: the datasheet's tables and plots from runs/signoff/ and runs/model/ | doc/datasheet.md, doc/datasheet_*.png | |

Every row held at every crossing. The level-1 charge with the LED source at 1.7 V at ff, 3.0 V and 85 C (-4.09 % against the 5 % row) has the least margin. It is the case where all eight channels turn on together with the least headroom, and its waveforms were not analysed further here. In the line runs of CI the level-1 error stays within 0.64 %. The line bench was not run at the other three crossings.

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
