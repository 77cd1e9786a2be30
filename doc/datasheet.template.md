# CleanDot datasheet

CleanDot is an eight-channel LED printhead driver macro in SKY130.
Each channel sources a trimmed constant current of 2.5 mA into its LED (1.25 mA in the low range), and an exposure sequencer on the logic supply sets each exposure to 1 to 16 counts of a 10 MHz clock.

Every channel current is a scaled copy of one reference current, which a V-to-I converter makes from the 1.23 V reference on VBG and a res_high_po resistor.
A 4-bit chip DAC trims the reference, and a 4-bit pixel DAC in each channel trims that channel.
The channel sources are never switched off.
Each exposure edge steers an already settled current between the LED and an internal dump path, so a 100 ns pulse carries the same current as a long one.
VDDA therefore carries all eight channel currents at all times (20 mA in the high range), whether they flow into the LEDs or into the dump.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDDA, VSS | supply | 3.0 to 3.6 V | analog supply and the one ground |
| VDDL | supply | 1.62 to 1.98 V | logic supply |
| VBG | input | 1.23 V | reference voltage |
| RANGE | static | VDDA | 1 gives 2.5 mA, 0 gives 1.25 mA |
| CT[3:0] | static | VDDA | chip trim code, 8 is mid |
| PTn[3:0], n = 0 to 7 | static | VDDA | pixel trim code of channel n, 8 is mid |
| CLK | input | VDDL | 10 MHz exposure clock |
| RST_N | input | VDDL | asynchronous reset, active low |
| DIN[3:0] | input | VDDL | gray word |
| DEN | input | VDDL | shift enable |
| STB | input | VDDL | strobe, starts an exposure |
| DOUT[3:0] | output | VDDL | last shift stage, for cascading macros |
| BUSY | output | VDDL | exposure running |
| OUT[7:0] | output | pad | LED anodes |

RANGE, CT and PT are static pins at VDDA level.
Set them before you start an exposure and leave them unchanged while the macro runs.

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| VDDA | 3.0 | 3.3 | 3.6 | V |
| VDDL | 1.62 | 1.8 | 1.98 | V |
| Temperature | 0 | 27 | 85 | C |
| VBG | | 1.23 | | V |
| CLK frequency | | 10 | | MHz |
| LED forward voltage (source of the LED model) | 1.2 | 1.45 | 1.7 | V |

Every result below was simulated with each LED modelled as 200 ohm in series with a voltage source, plus 5 pF of estimated pad, ESD and bond load on OUT.
The whole-driver rows (gray level 1, the line and the sixteen levels) were run with every LED source at 1.45 V, so their charge figures hold at 1.45 V only.
The bench-driven level-1 and level-16 rows give the charge with the LED source at 1.2 and at 1.7 V.
Logic inputs and CLK were driven through 50 ohm with 1 ns edges, the static pins through 10 kohm and VBG through 1 kohm.
The three sign-off corners are listed below.

| Corner | Process | VDDA | VDDL | Temperature | Resistors and capacitors |
|---|---|---|---|---|---|
| tt | tt | 3.3 V | 1.8 V | 27 C | typical |
| slow | ss | 3.0 V | 1.62 V | 0 C | high |
| fast | ff | 3.6 V | 1.98 V | 85 C | low |

## Electrical characteristics

Every value in this section comes from the sign-off run {{run}}.
Min and Max are taken over every corner and condition of a row, and Typ over its runs at tt.
Where a row has several runs at tt (both ranges, for example), Typ gives their least and greatest value.
A row with "not run" under Typ is judged at other corners only.

{{electrical}}

The Netlist column is what sign-off records for the run.
It reads "schematic" whenever any block of that run was simulated from its schematic, even when the drawn core was simulated from its extraction.
The parameter's own name says which blocks were extracted, and "transistors" means the whole circuit, sequencer included, at transistor level.

### Current against LED voltage

{{plot:led}}

### Current after chip trim

{{plot:trim}}

### Charge against gray level

{{plot:charge}}

## Trim procedure

You trim the chip once, then each pixel.
Both steps use the `cleandot.trim` module of this project.

### Chip trim

1. Set RANGE to the range you will use, and CT and every PT to 8.
2. At 27 C and VDDA = 3.3 V, measure the current of channel 0 into its LED (in A).
3. Run `python -m cleandot.trim chip --measured A --range high` (or `--range low`). It prints the chip code, and on a second line the expected residual from nominal in %. A current that no code brings within half a step is refused with an error, so a current in mA typed as A cannot pass.
4. Set CT to that code.

By unit count, each chip code moves the current by 1/36 of the code-8 current (2.78 %), from 28/36 of it (-22.2 %) at code 0 to 43/36 (+19.4 %) at code 15.
The chip DAC rows of the electrical characteristics give the simulated span and steps.
The code found at 27 C and 3.3 V holds over the whole supply and temperature range, as the trim plot above shows.

### Pixel trim

1. With the chip trimmed and every PT at 8, measure the optical output of each LED.
2. Write them to a CSV file with the header `channel,relative_output`, one line a channel, each output relative to nominal (1.0 is nominal).
3. Run `python -m cleandot.trim pixels leds.csv`. It prints a pixel code for each channel, and the nonuniformity (Ymax - Ymin)/(0.5 (Ymax + Ymin)) before and after trim.
4. Set each PTn to the code printed for channel n.

The codes bring every output as close to one common level as the pixel law allows, and that level is searched for, not fixed at nominal. A channel that no code brings within half a step of the common level keeps its best code and is named in a warning. A file with a missing header or column, a value that is not a positive number, or a channel that is missing or repeated is refused, and no codes are printed.

By unit count, each pixel code moves its channel by 2 of the 125 units at code 8 (1.6 %), from 109/125 of the code-8 current (-12.8 %) at code 0 to 139/125 (+11.2 %) at code 15.
The pixel DAC rows of the electrical characteristics give the simulated span, and the plot below the model's law against the transistors.

{{plot:pixel}}

## Timing of a line

The sequencer shifts one 4-bit word in on each rising CLK edge while DEN is high.
The first word of a line ends in channel 7, so you shift the word for channel 7 first and the word for channel 0 last.
Gray level L (1 to 16) is loaded as code L - 1.
A rising edge with STB high latches the eight words and starts an exposure, in which OUT n carries current for exactly code + 1 clock periods.

| Step | Rising CLK edges | What happens |
|---|---|---|
| Shift | 8, one for each word | DEN is high and DIN holds the word. DOUT shows the word in the last stage. |
| Strobe | 1, after the eighth word | STB is high while BUSY is low. Every ON rises, and BUSY rises. |
| Exposure | the 16 edges after the strobe | ON n falls on edge code n + 1 after the strobe, and BUSY falls on edge 16. |
| Next strobe | 17 or more after the strobe | STB is ignored while BUSY is high, including on edge 16. |

| Quantity | Value |
|---|---|
| Clock period | 100 ns |
| Exposure of gray level L | L x 100 ns |
| Shortest line period | 17 clock periods (1.7 us) |
| Words shifted during an exposure | allowed |
| Input changes in the benches | at the falling CLK edge, 50 ns from each rising edge |

Words for the next line can be shifted in while an exposure runs, because the shift register and the latched codes are separate.
Note that every strobe exposes all eight channels for at least one count: there is no code that leaves a channel dark.
RST_N low clears every register at once and steers every channel to the dump.
While VDDL is absent, every channel is also held on the dump.

## Layout of the core

The drawn core holds the mirror master with its four 20 uA units and channels 0 and 1 with their pixel DACs.
Its size is given in the record of the drawn core's sign-off run (runs/core.md), which is not yet made from a clean CI run.
All source units sit in one array with a ring of dummy units.
The four master units are placed at the centre of the array, and the units of channels 0 and 1 are interleaved so that each main source and each trim bit has its centroid at the centre.
VDDA enters at one point and spreads through a mesh that is symmetric about the centre of the array.
The VGP and VCP decoupling capacitors lie over the cascode rows.
The V-to-I converter, the chip DAC, channels 2 to 7, the output switches and the sequencer are not drawn yet.

![The drawn core, made by scripts/layout_core.py --picture](cleandot_core.png)

## What was not run

No silicon was made or measured, and every figure in this datasheet is a simulation.
The trim procedure above was applied to the simulated circuit only (chip trim in the trim bench).
The electrical characteristics cover the three sign-off corners and the mismatch samples that the rows name.
Crossed conditions (for example ss at 85 C, or ss with low resistors) were run outside sign-off, and their results are kept in runs/crossings.md, not in this datasheet.
No noise analysis was run.
The sequencer's input setup and hold times are not characterised.

{{not_measured}}
