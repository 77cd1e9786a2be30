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
     - ``line`` bench prints ``vcp_step_mv`` and ``vgp_step_mv``, ``spec:gray1_charge``. The run at 1.2 V and 1.7 V LED voltage is case S2.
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
     - Pending: the crossing runs (ss with low resistors, ff with high resistors) are not run yet (``crossings`` in signoff/pending).
   * - R7
     - The function rows are normalised to the run's own DC current, so a wrong current passes them.
     - Blocks the function rows from failing on a wrong current
     - ``line`` prints each channel's DC current against the nominal of its range.
     - ``spec:function_current``, and the fault ``ct_bus_reversed`` must fail it
   * - R8
     - A start-up measured against the run's own final value reads a stuck cell as settled.
     - Blocks start-up from failing
     - ``startup`` measures against the operating point solved with the running state as nodeset, and prints no value when the channel never comes within 1 %.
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
     - The unit is 20 uA. The master is 1 unit, a pixel step 2 and the main source 109.
     - Unit count of the layout script: pending (``layout``). Device count of the whole-driver netlist: README.
   * - R12
     - The headroom line used 2.78 mA, where the fast corner may reach 2.875 mA.
     - Cosmetic
     - Headroom is taken at 2.875 mA, with OUT at 2.275 V.
     - ``spec:led_regulation`` (3.0 V, 0 and 85 C, every corner)
   * - R13
     - Trim quantization is a 2.5 % step of a code-8 current that is 14 % high at the fast corner.
     - Degrades margin
     - The trimmed budget uses 1.44 % quantization.
     - ``spec:trimmed`` at every corner
   * - S1
     - Mismatch of the one-unit master moves all channels together and can push a slow chip past the trim range.
     - Degrades margin
     - The unit is W = 30 um, L = 2.5 um, which puts the master's sigma near 1 %.
     - ``spec:trimmed_mismatch`` (30 samples at the slow corner, both ranges). It misses in 2 of 60 runs and stands in signoff/pending with its best figure.
   * - S2
     - The pulse charge is checked only with the LED source at 1.45 V, which hides the turn-on kick at 1.7 V.
     - Blocks gray level 1
     - The dump device parks ID near the LED-side level, and the decoupling does not rely on the dump bias.
     - Pending: the ``line`` run at 1.2 V and 1.7 V (``led_voltage_line`` in signoff/pending).
   * - S3
     - The VGP decoupling cannot charge on IREF alone within 20 us in the low range.
     - Blocks start-up
     - The mirror pulls VGP and VCP down until a detector unit sees current, then releases.
     - ``spec:startup`` at the slow corner in the low range
