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
