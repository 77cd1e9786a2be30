Design review
=============

The plan of CleanDot was reviewed before any circuit existed, and a second reading of the plan added three cases.
Each finding below names the run that covers it. Where no run covers it yet, the pending row that keeps it open is named instead.
Rows named ``spec:ROW`` are rows of ``signoff/cleandot.toml`` and its locked limits, judged by ``signoff run``.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - IREF0 is sunk by both the pass device and the chip DAC diode, so nothing sources it and every channel sits at zero.
     - Blocks every current row
     - vtoi holds a cascoded 1:1 PMOS turnaround that sources IREF0 into the chip DAC diode.
     - ``refchain`` bench (IREF0, IREF and every reference-chain device's Vds minus Vdsat, rows ``spec:refchain_headroom``), ``spec:untrimmed_mid``
   * - R2
     - The turnaround copy and the chip DAC branches sit about 1 V from their diodes, so the reference follows VDDA through the Early effect.
     - Blocks untrimmed and trimmed
     - The turnaround and every chip DAC branch are cascoded on both sides.
     - ``spec:refchain_supply`` (IREF over VDDA 3.0 to 3.6 V at every corner, at most 0.3 %), ``spec:trimmed`` (code held at 3.0 and 3.6 V)
   * - R3
     - All eight ID nodes step together at the level-1 edge, and the cascodes' Cgd kick VCP and VGP.
     - Blocks gray level 1
     - VGP carries about 160 pF and VCP about 51 pF to VDDA (MIM plus the gates of eight channels), and the dump device parks ID near the LED-side level.
     - ``line`` bench prints ``vcp_step_mv`` and ``vgp_step_mv``, ``spec:gray1_charge``, and ``spec:pulse_level1`` with the LED source at 1.2 V and 1.7 V (T6).
   * - R4
     - Behavioural logic would hide the flip-flops' rise against fall at VDDL 1.62 V.
     - Blocks gray level 1 and the function rows
     - Every whole-driver deck simulates the synthesised sky130_fd_sc_hd netlist as transistors.
     - ``line``, ``typ`` and ``sequencing`` include ``build/seq/seq.spice``. ``line`` and ``typ`` print ``cpu_s``.
   * - R5
     - Channels fed from one end of a shared VDDA bus see different source voltages.
     - Degrades margin
     - Each channel and the master take VDDA from one point by a strap of their own, each an estimated 0.0825 ohm met5 resistor in the netlist.
     - ``line`` prints every channel's DC current, ``spec:channel_spread`` holds their spread under one pixel step
   * - R6
     - The res_high_po body width follows the transistor corner, which adds to the sheet spread at the crossings.
     - Blocks untrimmed at the crossings
     - Segments are 2.85 um wide, and the mid-code current is centred 2.6 % below nominal.
     - ``untrimmed`` and ``trim`` at ss with low resistors and at ff with high resistors, both ranges, in the crossing run recorded in runs/crossings.md
   * - R7
     - The function rows are normalised to the run's own DC current, so a wrong current passes them.
     - Blocks the function rows from failing on a wrong current
     - ``line`` prints each channel's DC current against the nominal of its range.
     - ``spec:function_current``. The fault ``ct_bus_reversed`` reverses the bus in the analog top level and must fail ``spec:untrimmed_mid`` (T7).
   * - R8
     - A start-up measured against the run's own final value reads a stuck cell as settled.
     - Blocks start-up from failing
     - ``startup`` measures against the DC operating point of the same netlist, solved from the running state's seeds, or off their grid from the intended state (T3), and prints no value when the channel never comes within 1 %.
     - ``spec:startup``, and the fault ``ptat_startup_removed`` must fail it
   * - R9
     - VDDA up while VDDL is absent leaves the level shifters in a random state.
     - Degrades margin (uncommanded exposure)
     - A VDDL-presence detector in each outsw forces the dump while VDDL is absent.
     - ``spec:sequencing_charge`` (``sequencing`` bench, either supply first)
   * - R10
     - The resistor's contact heads were offered to cancel the body's temperature coefficient, which they cannot.
     - Degrades margin
     - vtoi adds a PTAT current of about 16.5 % of IREF0, scaled by RANGE, with a start-up device.
     - ``spec:trimmed`` (held at 0 and 85 C at every corner), ``spec:startup`` in both ranges
   * - R11
     - A 5 uA common unit would need over 4,000 instances.
     - Degrades margin
     - The unit is 20 uA. The master was 1 unit (4 since T1), a pixel step 2 and the main source 109.
     - Unit and device counts printed by ``make layout`` (282 source units in the core, 1,076 MOS in its extraction). Device count of the whole-driver netlist: README.
   * - R12
     - The headroom line used 2.78 mA, where the fast corner may reach 2.875 mA.
     - Cosmetic
     - Headroom is taken at 2.875 mA, with OUT at 2.275 V.
     - ``spec:led_regulation`` (3.0 V, 0 and 85 C, every corner)
   * - R13
     - Trim quantization is half a chip DAC step of a code-8 current that is 14 % high at the fast corner, not half a step of the nominal current.
     - Degrades margin
     - The trimmed budget takes the step at the fast corner's current. The chip DAC steps by 1/36 of the code-8 current (2.78 %) since T1, which at 14 % high gives 1.58 % of nominal quantization.
     - ``spec:trimmed`` at every corner
   * - S1
     - Mismatch of the one-unit master moves all channels together and can push a slow chip past the trim range.
     - Degrades margin
     - The unit is W = 30 um, L = 2.5 um, which puts the master's sigma near 1 %.
     - ``spec:trimmed_mismatch`` (30 samples at the slow corner, both ranges). It missed in 2 of 60 runs with the one-unit master, and T1 repairs it.
   * - S2
     - The pulse charge is checked only with the LED source at 1.45 V, which hides the turn-on kick at 1.7 V.
     - Blocks gray level 1
     - The dump device parks ID near the LED-side level, and the decoupling does not rely on the dump bias.
     - ``spec:pulse_level1`` and ``spec:pulse_level16`` with the LED source at 1.2 V and 1.7 V, both ranges, every corner
   * - S3
     - The VGP decoupling cannot charge on IREF alone within 20 us in the low range.
     - Blocks start-up
     - The mirror pulls VGP and VCP down until a detector unit sees current, then releases.
     - ``spec:startup`` at the slow corner in the low range

Review of the first circuit
---------------------------

The first whole circuit was read cell by cell and bench by bench, run whole on a clean clone, and probed further at the slow corner (line waveforms, the LED sweep at chip and pixel code 15, a 30-sample run of the reference chain at tt). The plan's changes that follow were read once more by a reader who had no part in them. These findings and their fixes are below, in the same form.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - T1
     - The slow chip is 14.6 % low untrimmed and code 15 gave +17.4 %, so a chain more than about 3 % low after drift could not be trimmed, and 2 of 60 trimmed runs at slow missed (worst -4.29 %).
     - Blocks trimmed with mismatch
     - The master is four units at IREF = 80 uA, and the chip DAC steps by 1/36 of the code-8 current (code 15 at +19.4 %).
     - ``spec:trimmed_mismatch`` (30 samples at slow, both ranges), attempts in runs/attempts/
   * - T2
     - The chain's random error was 1.64 % sigma: IREF0 1.05 % (op-amp offset and the 80/4 um turnaround), chip DAC 0.25 %, one-unit master 1.08 %.
     - Degrades margin
     - Larger op-amp input pair and NMOS load, a turnaround of four times the area, four master units.
     - ``spec:chain_sigma`` (at most 0.75 % sigma), ``spec:chain_offset`` (at most 5 mV sigma) and ``spec:chain_turnaround`` (at most 0.35 % sigma), 30 samples at tt in both ranges
   * - T3
     - The start-up target was solved with the running state as nodeset, so a stuck cell was judged against its own stuck current.
     - Blocks start-up from failing
     - The target is solved with a nodeset on three reference-chain nodes at their intended values, and the bench fails when the target lies more than 25 % from nominal.
     - ``spec:startup``, and the fault ``ptat_startup_removed`` must fail it
   * - T4
     - The LED sweep ran at chip and pixel code 8, which at slow is 2.14 mA, not the 2.875 mA of the headroom budget.
     - Degrades margin
     - The sweep runs at the chip code that trims the corner, found in the bench as the trim bench finds it, and at pixel codes 8 and 15.
     - ``spec:led_regulation``
   * - T5
     - The charge rows integrated only inside each pulse's window, so an LED that never fully turns off, or an uncommanded pulse between windows, passed.
     - Blocks the function rows from failing
     - ``line`` and ``typ`` print ``off_charge_pct``, the charge outside the windows over a level-1 charge.
     - ``spec:off_charge_line`` (every corner) and ``spec:off_charge_typ``, each at most 1 %
   * - T6
     - The level-1 charge was checked with the LED source at 1.45 V only.
     - Blocks gray level 1
     - A pulse bench drives every ON of the analog top level from the bench, all eight channels at levels 1 and 16, the LED source at 1.2 and 1.7 V.
     - ``spec:pulse_level1`` and ``spec:pulse_level16``, both ranges, every corner
   * - T7
     - The fault ``ct_bus_reversed`` reran six whole-driver runs, 14 of the 29 minutes of CI.
     - Blocks CI on a small machine
     - The reversed bus is planted in the analog top level and fails ``untrimmed_mid``, a DC run. R7 stays covered by ``spec:function_current``.
     - The fault ``ct_bus_reversed``; CI time in the README
   * - T8
     - The drawn core extracts to about 1,000 MOS against about 90 in the schematic, so every whole-driver run grows, and eight in parallel would exceed the machine's memory.
     - Blocks CI
     - One line run on the extracted core was measured first (3.11 GB resident at its peak), and CI runs as many sign-off simulations at once as 20 GB, or the free memory where less, holds at 3.15 GB each.
     - README (time and memory of one line run on the extracted core), ``.ci/run``
   * - T9
     - ``refchain`` probed devices inside the core by name, which the extracted core no longer has.
     - Blocks two rows
     - ``refchain`` instantiates vtoi, chipdac and the mirror from their schematics with one channel as load.
     - ``spec:refchain_supply``, ``spec:refchain_headroom``
   * - T10
     - A layout fault that moves one main unit to the other channel changes each channel by 0.9 %, inside LVS's 1 % tolerance, so it is not caught.
     - Blocks the layout fault
     - The planted fault puts one channel-1 bit-3 unit's drain on channel 0's drain net, which cannot merge.
     - The fault ``bit3_drain_on_x0`` of signoff/core.toml must fail ``lvs``
   * - T11
     - ``python -m cleandot.trim chip`` printed code 0 for a current in mA typed as A, and code 15 for a current that no code brings within 3 %.
     - Degrades margin (a wrong trim goes unnoticed)
     - The command rejects a current that no code brings within half a step (1/72 of the measured current) with an error and a non-zero exit, and prints the expected residual after the code.
     - tests/test_trim.py (a current in mA typed as A, currents just past each end of the reach, the residual of a known case)
   * - T12
     - The LED charge before the first strobe was 0.98 % of a level-1 charge at fast, against the 1 % row.
     - Degrades margin
     - A weak bleed from OUT to VSS, gated by the switch's own gate, sinks the charge that the VDDA ramp couples into OUT.
     - ``spec:sequencing_charge``, now at most 0.5 %

Review of the drawn core
------------------------

The drawn core and the whole specification were reviewed once more after the core landed. That review ran CI on a clean clone, ran the pixel-trim cases, read every cell, bench and record, rebuilt the core's connectivity from its GDS, estimated the drain wiring's resistance and simulated the core with it as lumped resistors, and ran the untrimmed bench at further crossings of the specification's ranges. Its findings V1 to V9 are below. Figures marked as hand estimates were not simulated.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - On the extracted core, untrimmed reads +15.03 % in the low range at ss with low resistors, VDDA 3.6 V, VDDL 1.62 V and 0 C, and channels 2 to 7 read -14.98 % at ff with high resistors, 3.0 V and 85 C. The two ends lie 30.01 % apart, so moving the centre cannot bring both inside. The channel current moves 0.377 % over 3.0 to 3.6 V at slow, while ``refchain`` judged IREF alone (0.089 %).
     - Blocks untrimmed at a crossing
     - The supply budget is split into 0.05 % for IREF and 0.10 % for channel over master, the channel cascode is at most 1 um long, the PTAT resistor is one of smaller sheet spread, and every crossing must stay within ±14.7 %.
     - Project rows ``refchain_iref_span`` (at most 0.05 %) and ``refchain_channel_span`` (at most 0.10 %). ``untrimmed`` at seven crossings, both ranges, recorded in runs/crossings.md.
   * - V2
     - Each channel's drains reach its cascodes through 0.6 um row tracks, a 2 um spine fed from one side and a 1 um met1 track, which drop 46 and 54 mV against 5 mV for the master (hand estimate). With those drops as lumped resistors, channel over IREF moves by -1.3 and -1.6 % at slow, and each channel sees a 20 mV gradient. The capacitance-only extraction cannot show it (``core_ratio`` at 0.17 %).
     - Blocks core_ratio in silicon
     - The drain paths are sized and fed symmetrically to 3 mV, and the layout script prints each group's drain-path resistance and drop.
     - The printout of ``make layout``. ``core_ratio`` on an extraction with resistance, run once outside CI and recorded in runs/rc.md.
   * - V3
     - The mirror's bias devices and the n-well ring reach VDDA only through 0.5 um of li at the top row's tap, and LVS matched only because of that link.
     - Degrades margin
     - VDDA reaches the bias band and the ring on metal with vias.
     - ``lvs`` of signoff/core.toml, and the printout of ``make layout``
   * - V4
     - The metal-4 straps (24 um at a 27.5 um pitch) leave 3.5 um gaps over some gates. The master is 100 % covered, channel 0's main source 88.7 %, channel 0's bit 2 74 % and channel 1's bit 2 100 %.
     - Degrades matching
     - The straps follow the unit grid (26.4 um pitch, each centred on a source strip), so every matched gate lies under the same metal.
     - The metal cover of each group, printed by ``make layout``
   * - V5
     - Equal trim bits of the two channels sit in different places (channel 0's bit 0 at the edges, channel 1's at the centre columns), so a curved gradient weights them differently, about 0.02 % for a 1 % bowl.
     - Cosmetic
     - Equal bits of the two channels take mirrored places.
     - The centroid and second-moment printout of ``make layout``
   * - V6
     - ``chain_sigma``, ``chain_offset`` and ``chain_turnaround`` were judged at tt only, with the reason that ``trimmed_mismatch`` covers the slow corner, although it measures none of them. ``chain_sigma`` was 0.710 % against 0.75 % at 30 samples, and 0.741 % at 100.
     - Degrades margin
     - The three rows are judged at tt, slow and fast, 30 samples at each in both ranges.
     - ``spec:chain_sigma``, ``spec:chain_offset`` and ``spec:chain_turnaround``. The 100-sample run at tt is recorded in runs/chain.md by ``make chain``.
   * - V7
     - The README's verdict, fault catches and drawn-core figures had no committed record, its CI times differed from the record, and the record said it was made with uncommitted changes while the README called it a clean clone.
     - Degrades trust in every figure
     - ``.ci/run`` keeps every configuration's output and measures its own wall time, CPU sum and peak memory in build/ci/. ``make record`` refuses a tree with changes, and records every configuration's verdict line, checks and faults, the core's run and CI's resources. Every figure in the README and the datasheet names its record.
     - runs/signoff.md and runs/core.md, made by ``make record`` after a CI run. tests/test_record.py (a known answer, and missing or garbled inputs that must fail).
   * - V8
     - The known pixel-trim answer was tested in one order only (the reversed case was committed but never read), the chip trim test accepted any code from 0 to 15, and the uniformity test accepted a halved result.
     - Degrades the tests
     - The reversed case is read, the chip code for 2.31 mA is asserted as 11, and the uniformity record is held to its value from both sides.
     - tests/test_pixels.py, tests/test_spice.py and tests/test_model.py
   * - V9
     - The logic-acting line bench runs with the LED source at 1.45 V only. At ff, 3.0 V and 85 C with high resistors, in the low range with the LED source at 1.7 V, the bench-driven pulse gives -4.63 %, 0.37 % from the 5 % row.
     - Degrades margin
     - That case is kept in the crossing record.
     - ``pulse`` at the crossing ff, 3.0 V, 85 C with high resistors, recorded in runs/crossings.md

Review of CI's cost
-------------------

The repaired core and reference chain were reviewed once more, with a clean CI run on a quiet machine (223 CPU minutes), the line run and the DC decks profiled, and the level-1 edge probed. Its findings on CI's cost are below. W2 to W7, on the level-1 edge, belong to work that is not built yet.

.. list-table::
   :header-rows: 1
   :widths: 5 30 10 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - W1
     - CI took 223 CPU minutes, about 115 of CI's 120 minutes on a 2-core machine, before the power-save benches are added. Every top-level operating point from scratch went through gmin stepping (about 8 s with the extracted core), and the DC benches started every point afresh.
     - Blocks landing on a small machine
     - Each operating point is seeded with the running state at its corner, range, supply, temperature and chip code (``make nodeset``), so it converges directly. The transient benches' step ceilings are raised where the truncation error, not the ceiling, sets the step at every edge, and the pulse bench holds both LED sources in one run. Every bench prints its CPU seconds and has an allotment, and the allotments sum to at most 150 CPU minutes.
     - The CPU sum and the table of CPU by bench in runs/signoff.md, made by ``make record`` (112 CPU minutes and 1,283 s on 8 cores in the clean CI run at 70ede85, with nothing else on the machine); benches/cpu_allotments.toml, whose sum tests/test_record.py holds to 150 CPU minutes; every row's worst value before and after in runs/bench_cost.md
   * - W8
     - The DC levers alone reach only 5,019 of 13,365 CPU s. An ``op`` after ``alter`` may start afresh, and a .dc cannot sweep codes or eight LED sources together.
     - Blocks the CI budget
     - The LED bench sweeps one LED source behind eight 0 V ammeters by .dc. The chip and pixel codes are set on the pins' gains with alter, because codes decoded from one swept source fell into a false state whenever a point fell back on gmin stepping (doc/failures.md). The transient benches were profiled with ``rusage all`` and cut.
     - runs/bench_cost.md; the LED, trim and pixel rows (``spec:led_regulation``, ``spec:trimmed``, ``spec:pixdac_span_low``) with their old figures
