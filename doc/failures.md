# Design failures

Each entry is a failure met while the blocks were designed or integrated, with its cause and the fix that was kept.

## Source groups would not load as one device
A main source of 109 units drawn as one device of W = 3270 um failed to load, because ngspice selects the kit's model bin from the total width and the bins of the 5 V PMOS end at W = 1010 um. The main source is now four instances of 27 and 28 units and the channel cascode five of 25 units. Each instance draws its own mismatch, which adds up to the mismatch of one 109-unit device, and LVS merges them.

## Narrow chip DAC bits came out light
With a 2 um NMOS unit, the 1-unit and 2-unit bits of the chip DAC fell into other model bins than the 32-unit fixed branch and carried 12 to 16 % less than their weight. Every group is now at least 20 um wide, with the unit at W = 20 um, L = 10 um.

## VGP slewed on IREF alone
Without a start-up aid the mirror's VGP node (about 160 pF with the eight channels' gates) came down on IREF alone, and the low range took 28 us to settle at the slow corner. The mirror now has a detector unit against a weak sink that pulls VGP and VCP down until the master carries current, then releases.

## Loop bench measured a copy
The first loop bench carried a hand-made copy of vtoi with its loop opened, which could drift from the cell under test. The loop bench is now a command that opens the loop in the netlist that sign-off hands over.

## Sequencer skipped counts in the whole-driver runs
With a 2 ns step ceiling and ngspice's default truncation-error tolerance, some whole-driver runs ended every level-16 pulse after 8 or 9 counts and loaded wrong codes into the second line (the slow corner with Gear integration, tt and fast with trapezoidal integration). The sequencer alone at transistor level and the gate-level netlist in Icarus counted correctly on the same stimulus, so the fault lay in the time steps across the flip-flops' transitions, not in the logic. Runs with trtol = 1 or with a 1 ns ceiling counted correctly. The whole-driver benches now use trtol = 1 with a 2 ns ceiling and trapezoidal integration, which was checked at tt, slow and fast, and the line and typ benches show a skipped count as a charge error of a whole count.

## Turnaround mismatch above its budget
A turnaround pair of four times the area at the same overdrive (160/8 um) still gave 0.54 % sigma of IREF0 in the low range, against 0.35 %. The pair runs in strong inversion, where the current mismatch falls mainly with length. The pair is now 100/20 um, at 0.23 % sigma in the low range (chain bench, 30 samples at tt).

## PTAT current carried IREF0 error
The PTAT current, 16.5 % of IREF0, carried 1.8 to 2.3 % of error through its core and two mirror stages, 0.36 % of IREF0 and as much as the turnaround. The PTAT core's NMOS pair is now 32/16 um, its NMOS copies 8/20 um, and each lower PMOS of the core and its copy two 8/20 um devices in series.

## PTAT start-up slowed by the larger core
With the enlarged PTAT core, start-up took 49.6 us at slow in the low range. The 4/1 um release device let go of the start-up at a few percent of the core current, and the turnaround's cascode bias, fed from the PTAT, starved the turnaround. The release device is now 8/20 um, and start-up takes 15.1 us at slow.

## Phase margin lost to the larger op-amp
The larger input pair and NMOS load moved the mirror pole down and left a right-half-plane zero, and the V-to-I loop fell to 37 degrees with a 16/16 um second stage. The second stage stays 8/4 um and the nulling resistor is about 27 kohm, which moves the zero into the left half plane, for 65 to 73 degrees over the corners.

## Turnaround headroom at the corners
The turnaround's doubled Vdsat left its diode 19 mV above Vdsat at slow in the high range. An L = 16 um cascode bias diode overshot and pushed the cascode 185 mV below Vdsat at fast in the low range. L = 11 um leaves at least 85 mV over the corners (refchain).

## Diode connection needs an element
SPICE cannot join two ports of a subcircuit by a wire, and sign-off rejects ideal elements and the kit's short. The mirror joins IREF to VGP by a two-square met1 resistor (res_generic_m1), which the layout draws under the met1 resistor marker.

## Source fingers of another width landed in another model bin
The schematic wrote a source unit as one 30 um finger while the layout draws two of 15 um. The two widths fall in different model bins, and the 30 um finger read 0.29 % lower. Every source group in the schematic now has the drawn finger count, and the schematic and extracted core agree within 0.01 % at tt.

## Extraction moved the mid-code current
Capacitance-only extraction drops the estimated VDDA straps of channels 0 and 1 (+0.17 %), and the drawn finger width adds +0.29 %, so the mid-code current rose by about 0.5 % and ss with low resistors reached +14.85 % against the 15 % row. The resistor chain's pieces were lengthened from 162.5 to 162.9 um, which centres ss with low resistors (+14.61 %) against ff with high resistors (-14.59 %).

## Latch-up spacing at the bottom dummy row
The n-tap under the top cascode row spanned only that row, so part of the source array's bottom row lay more than 15 um from an n-tap (Magic LU.3). Every cascode row's taps now run the full width of the source array.

## Contacts doubled at a tap ring corner
Two segments of the n-tap ring both filled the corner with contacts, which broke the contact size and spacing rules. The bottom segment now starts where the left one ends.

## VDDA split in LVS
The VDDA track of the mirror and switch rows was joined only to its own spine, so it extracted as a net of its own. It now runs to the n-tap ring as well.

## VDDA mesh drop over budget
The first mesh, 12 um met4 columns over met3 strips with a 12 um entry, dropped 0.58 mV from the entry to a channel's centroid at 2.5 mA. A continuous met3 sheet, 24 um met4 columns and a 48 um entry bring it to 0.16 mV, under the 0.25 mV budget.

## Extracted core slowed the DC benches
An operating point of the analog top level with the extracted core needs about 500 Newton iterations and took 5.7 s, so sixty trims under mismatch would have cost CI over two CPU hours. The DC decks now use KLU (2.7 s an operating point), and the trim under mismatch runs the core from its schematic cells and skips the code sweep that no sample row reads.

## LED charged while VDDA ramps
With VDDL up first, about 0.5 pF of the switch's gate overlap and drain junction coupled the VDDA ramp into OUT, 1.2 pC into the LED at fast (0.98 % of a level-1 charge). With VDDA first, the hold clamp's enable rose too slowly. A weak bleed of four long NMOS from OUT to VSS, gated by the switch's own gate, sinks that charge in either supply order and turns off with the switch. The worst is now 0.31 % at slow.

## Start-up target could be a stuck state
The start-up target was solved with the running state as nodeset, and a stuck state is also a DC solution. It is now solved from fixed intended values on three reference-chain nodes, and the bench fails when the target lies more than 25 % from nominal.

## Command benches failed on a handed-over range
A range set on the command line reaches a command bench as 0.0 or 1.0, which the benches read as an integer and crashed on. They now read it as a number. A .nodeset or probe on a node that the netlist does not hold was only a warning in ngspice, so a renamed node left a bench unseeded. The benches now fail on it.

## Pulse count inflated in the logic testbench
The first run of the sequencer testbench reported 64,485 pulses compared while its model had made about 14,000. The lists of pulses kept for each channel were static inside the comparison loop, so they grew from one channel to the next. They are now cleared for each channel, and the run compares 14,776 pulses.

## Reset count raced the model
The testbench counted resets during an exposure by reading the model's running flag just after RST_N fell, while the model clears that flag on the same event. The flag is now read before RST_N is driven low.

## The stock flow timed RST_N as a clocked input
The flow's first run reported the worst hold at slow on RST_N removal, a check that an asynchronous input does not have. The SDC now bounds RST_N with a 10 ns set_max_delay counted without clock latency and drops its hold check, so the slow hold comes from a DIN path (0.88 ns).

## Pixel sweep paid gmin stepping at every code
Every operating point of the analog top level with the extracted core ends in gmin stepping, about 2.3 to 3 s a point, so sixteen codes by alterparam and reset took 50 s. The model bench decodes the PT pins from one swept node with behavioural sources at the bench side and runs one .dc over the codes, which gives the same currents in 34 to 39 s. Dropping noopiter made it slower (56 s), because the direct Newton attempt still failed at every point.

## Command bench without a range
A command bench whose rows have no `at` gets no SIGNOFF_RANGE_HI, so the shared environment helper stopped the model bench. The helper now takes the range only where the bench asks for it, and the model bench sets RANGE itself.

## A control variable overwrote a node's vector
In ngspice a `let` named after a node (iref0, code) replaces that node's vector, and a `save` list carries over to later analyses. The model bench renames its control variables, and runs its pulses after all of its operating points so that the pulses' short save list does not apply to the operating points.

## CI ran past 30 minutes on 8 cores
With the model, logic and flow benches added, a clean-clone CI took 2,171 s. The rows ran six simulations at once and were bound by CPU, the drawn core's configuration ran only after the whole driver's, and the removed-PTAT fault reran its six start-up runs two at a time at 20 ns steps while saving every node. The start-up bench now uses a 50 ns step ceiling and saves only the LED currents, which moved the settle times by at most 0.03 us, and the core's configuration runs beside the whole driver's. Seven simulations at once brought CI to 1,507 s, but `free -g` then read 20 GiB used (about 21.5 GB), over the 20 GB bound for CI, so CI now runs as many as 20 GB holds at 3.15 GB each, six on this machine. That run took 1,873 s, just over the 30-minute aim, with memory at 19.3 GB.

## A clean clone changed the charge plot
The charge plot's metadata named the model parameters by their absolute path, so `make datasheet` in any other clone rewrote doc/datasheet_charge.png and left the tree with a change. A record made there could not name a clean commit. The plot now names the file relative to the project, and a test checks every plot's metadata for the project's own path.

## Untrimmed window used up at the crossings
On the drawn core the untrimmed mid-code current spanned 30.01 % between ss with low resistors at 3.6 V and 0 C (+15.03 % in the low range) and ff with high resistors at 3.0 V and 85 C (-14.98 % on channels 2 to 7), so no centring could bring both within 15 %. Three terms had grown past their share. IREF moved 0.159 % over 3.0 to 3.6 V at slow, almost all of it in the PTAT core and its sinks, whose drains sat on nodes that follow VDDA. The channel moved 0.22 % against the master with 0.5 um cascodes. The PTAT resistor was res_high_po, so the whole current followed its sheet. The PTAT core and its copy now have true cascodes on separate biases, the sinks draw from TOP, the cascodes of the channels and the master are 1 um long, and the PTAT resistor is 5 V n+ diffusion. The table gives each term, measured on untrimmed and refchain and summed over the two crossings.

| Term | Figure | Share of the window |
|---|---|---|
| Sheet, res_high_po chain and n+ diffusion PTAT resistor (tt, 3.3 V, 27 C) | +13.66 % and -13.31 % around -2.01 % | 26.97 % |
| Transistor corner and body width (ss and ff against tt, 27 C) | +0.50 % and -0.51 % | 1.01 % |
| Supply, IREF span and channel-over-IREF span at slow | 0.014 % and 0.081 % | 0.09 % |
| PTAT residual over 0 to 85 C at tt | -0.18 % at 0 C, -0.27 % at 85 C | none, because both ends fall |
| Strap estimate (channels 2 to 7 against 0 and 1) | -0.13 % | 0.13 % |
| Measured, both crossings (extracted core) | +14.03 % and -14.04 % | 28.07 % |

The terms above were measured before the PTAT core was enlarged to bring chain_sigma back under 0.75 %, which moved the window up by about 0.5 %. The chain was then lengthened from 173.4 to 174.6 um a piece to re-centre it. The record "CleanDot at the crossings" (runs/crossings.md, commit 26a2732) gives +13.817 % at ss with low resistors, 3.6 V and 0 C and -13.956 % at ff with high resistors, 3.0 V and 85 C (channels 2 to 7, high range), a window of 27.77 %, with 0.88 % and 0.74 % left to the ±14.7 % budget.

## PTAT core held at zero by its cascode bias
The first bias for the PTAT core's PMOS cascodes was vtoi's own VCP. VCP is made from VNP, and VNP comes through the cascoded copy, so the three formed a loop that rested at zero current. Refchain's operating point found the running state, but the start-up bench stayed at 0.32 mA in the low range at tt after 40 us. The cascodes now take a bias diode of their own, fed from the NMOS cascode's bias branch, which conducts as soon as the start-up device pulls VPP down.

## Larger PTAT share raised the chain's random error
With the PTAT share at 22 % on the diffusion resistor, chain_sigma rose from 0.710 to 0.818 % at tt in the low range, because the share carried more of the PTAT core's and the sinks' mismatch into IREF0. A larger copy and larger sinks slowed start-up to 19 to 25 us at slow, past the 20 us row. The PTAT core alone was enlarged at the same W/L (pair 40/20 um, each PMOS side three 12/20 um devices in series), which gave 0.635 % at 30 samples and 0.752 % at 100 (runs/attempts/chain_sigma-3.md, runs/chain.md). The 100-sample figure stays listed in signoff/pending.

## Magic stopped in the resistance extraction
Magic 8.3.629 stops with a segmentation fault in extresist when it reads back the core's met1 link between IREF and VGP (res_generic_m1), so sign-off's extraction with wire resistance gives no value. runs/rc/extract_rc.py cuts the link before the extraction and puts it back into the netlist, which gave core_ratio within -0.327 to +0.230 % with every wire's resistance (runs/rc.md).

## CI shared the machine with the crossing runs
The recorded CI run at 2e1c759 ran beside the seven-crossing record at the lowest priority, and its whole-driver runs took 665 to 776 s of CPU each against 554 to 568 s on a quiet machine. Its wall time, CPU sum and peak memory are therefore higher than CI's own. Records meant for the CI table must be made with nothing else on the machine.

## Every top-level operating point ended in gmin stepping
Every operating point of the analog top level solved from scratch went through dynamic gmin stepping, which failed, and then true gmin stepping, in 2,100 to 2,700 iterations: 7 to 12 s of analysis with the extracted core and 1.2 to 2.4 s with the core's schematic. No node floats and no matrix is singular, although the DC fixture's comment said so. From 0 V the reference chain's self-biased loops stall Newton: the op-amp with its bias, the V-to-I loop through the turnaround, the PTAT cell with its start-up and the mirror with its start-up pull-downs each fail alone. Dynamic gmin stepping then stops near 1e-8 S, where a half-started PTAT branch exists only under that much leakage. The running state is unique, and a keeper small enough to leave the currents within 1e-4 cannot be drawn in the kit, so the cells stay as they are. Classic gmin stepping (gminsteps above 1) and source stepping with ngspice's transient fallback gave currents 1.4 % and 3.5 % off, so neither may be used.

On the extracted core Newton also fails from any state but the running state itself. One chip code away (2.8 % of current) it did not converge in 1,000 iterations, where the schematic core took 99. The benches therefore seed each operating point with the running state at its own corner, range, supply, temperature and chip code. `make nodeset` solves those states from scratch (benches/nodeset.sp) and writes them to benches/fixture/nodeset_grid.json for the command benches and to three seed files for the plain decks. A seeded point converges in 9 to 10 iterations, 0.4 to 0.6 s. Each trim point is therefore a deck of its own. A seed that no longer fits only brings gmin stepping back. The start-up bench seeds its target from the grid too (about 12 s less a run, the same settle times at tt), keeps a few nodes of the intended state for points off the grid, and still checks the target against the nominal current before its transient ramps every node from zero; with the PTAT start-up device removed, the target is still the running state and the ramp still ends at 0.32 mA. noopiter left the DC fixture, because it also sent every seeded point and every .dc point straight to gmin stepping.

## .dc sweeps fell back on gmin stepping and could land in a false state
With noopiter set, every .dc point after the first went to gmin stepping, and the fallback starts from the failed Newton iterate. In a .dc sweep of one LED source (tt, 3.0 V, 0 C, high range) it reported success in a starved state near 0.29 mA against 2.43 mA, and codes decoded from one swept source by behavioural pins gave a chip DAC span of +22 % in place of -22 %. Where the seeds fit, the LED bench's .dc sweep of one source behind eight 0 V ammeters converges point to point without gmin stepping and gives the old currents, so the LED bench keeps it. The trim and pixel benches set their codes on the pins' gains with alter, and the command benches refuse ngspice's transient fallback. Whether the start-up circuits rule the starved state out is not shown by any bench, and it stands in signoff/pending.

## Enabling bypass moved the line run's currents
`.options bypass=1` took the line run at tt from 500 to 399 s, but the channels' DC currents read 3.53 mA in place of 2.45 mA, so the option is not used. Gear integration took the same run to 706 s, with more rejected points.

## A level-1 pulse follows the break before it
The first pulse bench that held both LED sources ran one copy of the analog top level and stepped its LED source between two lines. Its 1.7 V level-1 charge read -2.79 % and -1.58 % in the two orders, against -2.31 % from a settled dump state, because the charge depends on a break 200 to 300 ns earlier. The bench now holds two copies, one at each LED source, each from its settled dump state.

## OUT rests at 0 V behind a real LED

The pulse bench models each LED as 200 ohm to a source, so between pulses OUT sits at the source and the pad holds its charge. With a plain diode in series with each LED (runs/pulse_diode.md, commit 785a7a0, outsw before the dump level tracked OUT), OUT rested at 0.000 V before the level-1 pulse at every corner: outsw's OUT bleed, which sinks the charge that the VDDA ramp couples into OUT, pulls it down, and the diode blocks the current that held it up. Every make edge then charges the 5 pF pad from 0 V (7.1 to 11.3 pC against 1.1 to 2.8 pC with the plain LED), and the level-1 charge fell to -8.93 % at tt and -9.65 % at slow in the low range, against +1.14 and -2.32 % with the plain LED. Level 16 moved by less than 0.2 %. The specification's LED model has no diode, so no row of signoff/ sees this. It stands in signoff/pending until OUT is held near the LED's knee between pulses.

## A held dump level pulled below VSS by its own follower

The first dump-level tracker placed a PMOS follower in series with the dump switch, with the tracked level held on a capacitor at the follower's gate. When the switch opened at the make edge, the follower's source fell toward the level plus a threshold. Its gate-source capacitance then pulled the held gate below VSS, to -0.36 V during the pulse and -0.64 V at the break, where the tracker's drain junctions leaked the held charge away. After the break, ID parked at 2.49 V, about 1 V above its target, for several hundred ns. This was seen in a deck of the mirror and eight channels at tt, low range, LED source 1.2 V. In the next cut, XSWD itself is the follower. Its gate is lifted through a MIM capacitor from the dump driver, and the held level joins the gate only after the gate has come back down, so the hold node sees no net charge at either edge. That cut has not landed, because its operating point needs seeds of the dump state (runs/attempts/level1_edge-1.md).
