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

RESULTS_TABLE

## Getting started

On a fresh machine of the project's kind (Debian with ngspice, Yosys and the sky130A PDK under `$PDK_ROOT`), set up the Python environment, synthesise the sequencer and run the whole driver at typical:

```
make venv seq && make typ
```

`make typ` loads the gray levels serially, exposes all 16 levels and prints each LED charge. It takes about 6 minutes of one core.

Run the tests:

```
make test
```

The project's sign-off is the `signoff` command, which this project needs on the machine but does not ship.
`make signoff` runs it on `signoff/cleandot.toml`, and only a last line of SIGNOFF PASS is signed off.
Rows and parts of the specification that are not met or not built yet are listed in `signoff/pending`, each with its reason.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and the one ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VBG | input | 1.23 V | reference |
| RANGE | static | VDDA | 1 gives 2.5 mA, 0 gives 1.25 mA |
| CT[3:0] | static | VDDA | chip trim code, 8 is mid, 2.5 % a step |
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
| chipdac | cells/chipdac.spice | cascoded NMOS diode, fixed branch of 32 units and binary branches of 1 to 8 units switched at the cascode gates |
| mirror | cells/mirror.spice | wide-swing PMOS cascode master of one 20 uA unit, cascode bias, VGP and VCP decoupling and a start-up pull-down |
| chsrc | cells/chsrc.spice | main source of 109 units, trim sources of 2, 4, 8 and 16 units switched at the gate, shared cascode |
| outsw | cells/outsw.spice | PMOS steering pair, cross-coupled level shifter with complementary inputs, make-before-break gate drivers, VDDL-presence hold and output clamp |
| cleandot_core | cells/cleandot_core.spice | mirror and channels 0 and 1, the part that will be drawn |
| cleandot_analog | cells/cleandot_analog.spice | the analog top level with each channel's estimated VDDA strap, typed out by scripts/analog_top.py |
| cleandot | cells/cleandot.spice | the macro, cleandot_analog and the sequencer |
| seq | rtl/seq.sv | exposure sequencer, synthesised by `make seq` to build/seq/seq.spice |

Every source unit is a 5 V PMOS of W = 30 um and L = 2.5 um carrying 20 uA. COUNTS_LINE

The benches are in benches/. Plain ngspice decks hold the DC and transient runs, and the Python commands (trim.py, startup.py, loop.py) build their decks from the netlists that sign-off hands them. The measurements they use are in the cleandot package, with tests in tests/.
The design review and its covering runs are in doc/design_review.rst, and the failures met on the way in doc/failures.md.

## Dependencies

ngspice, Yosys, GNU make, Python 3.10 or newer with numpy and scipy (installed into .venv by `make venv`), the sky130A PDK, and the `signoff` command.
