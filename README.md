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

Every figure below comes from one whole `signoff run signoff/cleandot.toml`, made by `.ci/run` on a clean clone on 2026-12-24 (commit 75039bd), and is copied from its build/signoff/cleandot/spec/table.md. Every row is judged at the tt, slow and fast corners unless its place says otherwise, and every analog block is simulated from its schematic netlist: the core is not drawn yet. Rows that are not built yet (model, uniformity record, logic bench, flow) are left out here and listed in `signoff/pending`.

| Row | Limit | Worst | Where | Status |
|---|---|---|---|---|
| Untrimmed channel current at mid codes, error from nominal (extracted core) | at least -15, at most 15 % | -14.574 % | slow range_hi=1 | met on the schematic |
| Channel current after chip trim at 27 C, error from nominal over 3.0 to 3.6 V and 0 to 85 C (extracted core) | at least -3, at most 3 % | 1.056 % | slow range_hi=0 | met on the schematic |
| Chip DAC code 0 against code 8 (extracted core) | at most -15 % | -19.948 % | slow range_hi=1 | met on the schematic |
| Chip DAC code 15 against code 8 (extracted core) | at least 15 % | 17.414 % | slow range_hi=1 | met on the schematic |
| Smallest chip DAC step, in % of the code-8 current, so the steps are monotonic (extracted core) | at least 2 % | 2.4667 % | fast range_hi=1 | met on the schematic |
| Largest chip DAC step, in % of the code-8 current (extracted core) | at most 3 % | 2.5238 % | slow range_hi=0 | met on the schematic |
| Pixel DAC code 0 against code 8 (extracted core) | at most -10 % | -12.649 % | slow range_hi=1 | met on the schematic |
| Pixel DAC code 15 against code 8 (extracted core) | at least 10 % | 11.027 % | slow range_hi=1 | met on the schematic |
| Channel-to-channel current sigma before pixel trim, high range (schematic mismatch) | at most 1 % | 0.077404 % | tt range_hi=1, mean of 30 samples | met on the schematic |
| Current change as the LED source sweeps 1.2 to 1.7 V, high range, 3.0 V (extracted core) | at most 2 % | 0.24783 % | fast range_hi=1 temp=85 vdd=3.0 | met on the schematic |
| Gray level 1 charge against the channel's DC current times 100 ns, whole driver with logic acting (transistors) | at least -5, at most 5 % | -0.3713 % | fast range_hi=0 | met on the schematic |
| Whole driver loads and exposes a line: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.3713 % | fast range_hi=0 | met on the schematic |
| Whole driver loads and exposes a line: worst channel DC current against the nominal of its range, mid codes (transistors) | at least -15, at most 15 % | -14.579 % | slow range_hi=1 | met on the schematic |
| Whole driver at typical loads gray levels serially and exposes all 16: worst LED charge against its count times DC current times 100 ns (transistors) | at least -5, at most 5 % | -0.1682 % | tt | met on the schematic |
| Supply current from VDDA and VDDL, excluding LED current, all channels on (transistors) | at most 0.4 mA | 0.1152 mA | tt | met on the schematic |
| V-to-I loop phase margin (schematic) | at least 50 deg | 67.284 deg | fast range_hi=0 | met on the schematic |
| Time from both supplies reaching their minimum until the channel current stays within 1 % of the DC operating point of the same netlist (transistors) | at most 20 us | 12.063 us | slow range_hi=0 | met on the schematic |
| Spread of the eight DC currents over their mean in the line run, under one pixel step (transistors) | at most 1.6 % | 0.0037 % | slow range_hi=1 | met on the schematic |
| LED charge before the first strobe with either supply first, against a level-1 charge (transistors) | at most 1 % | 0.9805 % | fast range_hi=0 | met on the schematic |
| Channel current after chip trim with mismatch at the slow corner, where the chip needs the most trim, error from nominal over supply and temperature (schematic mismatch) | at least -3, at most 3 % | -4.288 % | slow range_hi=0 sample 8 | missed on the schematic |
| Reference chain (IREF) change over VDDA 3.0 to 3.6 V (schematic) | at most 0.3 % | 0.1119 % | slow range_hi=1 | met on the schematic |
| Smallest Vds minus Vdsat of the reference chain's saturated devices (schematic) | at least 50 mV | 73.676 mV | fast range_hi=0 | met on the schematic |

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
| vtoi | cells/vtoi.spice | forces VBG across a res_high_po chain, force-and-sense range switch, PTAT correction of about 16.5 % with its start-up, cascoded PMOS turnaround that sources IREF0 |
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
- VDDA enters at one point at the top and spreads by a met3 sheet and nine met4 columns, symmetric about the array's centre. The script estimates 0.162 mV of drop from the entry to each channel's centroid at 2.5 mA, and 0.163 mV to the master.
- The VGP and VCP MIM capacitors lie over the cascode rows, and the mirror's NMOS and the trim switches sit in two rows below.

![Drawn core](doc/cleandot_core.png)

The core measures 337 x 440 um and extracts to 1,076 MOS (202 of them dummies), 2 MIM capacitors and one met1 link, against 87 devices in its schematic. signoff/core.toml judges it alone: Magic and KLayout DRC, netgen LVS, and the row core_ratio (channel current over IREF at pixel code 8 against 125/4, within 2 %) on its extraction at tt, slow and fast. Every bench of signoff/cleandot.toml that holds cleandot_core (untrimmed, trim, pixel, mismatch, led, line, typ, pulse, sequencing and startup) runs on Magic's capacitance-only extraction of the core, with vtoi, chipdac, chsrc 2 to 7 and outsw at schematic. refchain, loop and chain take the mirror and a channel from their schematics, and trim_mismatch takes the core from its schematic cells, as their rows say.

## Dependencies

ngspice, Yosys, Magic, netgen, KLayout, GNU make, Python 3.10 or newer with numpy, scipy and the klayout module (installed into .venv by `make venv`), the sky130A PDK, and the `signoff` command.
