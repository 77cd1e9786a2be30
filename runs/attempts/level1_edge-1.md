# level1_edge, attempt 1

## Design
outsw with a dump level that tracks OUT. XSWD is a 400 um follower in its own n-well (body on ID), draining into a 1000 um NMOS diode (SENSE) that carries the whole dump current. Its gate is lifted by a MIM capacitor from the dump driver (DRIVE) and, while ON is low, switched onto a held level (LEVEL, 0.8 pF). A differential stage, biased from VGP (a new port) and starved while ON is high, compares OUT with ID less the on-current's drop, made by a 1/125 copy of XSWO and 125 x 200 ohm of n-diffusion carrying 1/125 of the channel's own dump current. A stack of three long PMOS diodes clamps LEVEL, and DET parks LEVEL at VSS and turns the stage off while VDDL is absent. The netlist is below. The top level passes VGP to each outsw, and the model bench's instance gains the port.

## Run
`signoff sim signoff/cleandot.toml pulse --corner tt`, then `--corner slow` and `--corner fast`, in a working copy of 772f425 with this outsw, seeds from that commit (build/signoff/pulse_tt, pulse_slow and pulse_fast of that copy, not kept).

## Figure

| Corner | Range | q1_err_pct | q1_spread_pct | q16_err_pct | cpu_s |
|---|---|---|---|---|---|
| tt | low | -1.4493 | 0.1689 | -0.9132 | 256.72 |
| tt | high | 0.3669 | 0.307 | 0.0186 | 104.68 |
| slow | low | 1.1487 | 0.3196 | 0.6394 | 169.16 |
| slow | high | 1.9049 | 0.4309 | 0.9252 | 181.67 |
| fast | low | 0.2518 | 0.1258 | 0.1668 | 258.29 |
| fast | high | 0.3405 | 0.2568 | 0.021 | 98.09 |

The old switch in the same bench read spreads of 3.46 % (tt, low range) to 3.69 % (slow, low range) (runs/signoff.md, commit 0a530c8).

## Analysis
The spread meets its 2 % budget at every corner run, and the level-1 error is within ±2 %. The run is not a pass, for two reasons:
- In four of the six runs (tt low, slow low, slow high, fast low), the operating point from the committed seeds, which hold the ON-high state, failed gmin and source stepping. ngspice then fell back on its transient operating point, and the run started about 1 mV off on VGP and drifted over 2.5 us. That drift is the q16 error of up to 0.93 %, and it is in q1 too.
- The fallback costs 100 to 260 CPU s a run, against 30 s for the old switch. The pulse allotment is 300 s for all six runs.

Hand reruns of the same decks, seeded from their own dump state, converged directly: q1_err_pct -0.155 % (tt low), 0.367 % (tt high), 0.251 % (slow low), -0.131 % (fast low) and 0.341 % (fast high). q16 was within 0.03 % and each run took 34 to 87 CPU s. From those seeds the slow high-range operating point fell into a zero-current state, twice.

Edge figures at tt, channel 2, hand runs:

| Figure | Budget | Low 1.2 V | Low 1.7 V | High 1.2 V | High 1.7 V |
|---|---|---|---|---|---|
| Overlap at make | at most 0.5 ns | 0.21 ns | 0.30 ns | 0.33 ns | 0.29 ns |
| Overlap at break | at most 0.5 ns | 0.45 ns | 0.89 ns | 0.84 ns | 1.35 ns |
| ID dip at make | at most 50 mV | 173 mV | 266 mV | 184 mV | 402 mV |
| ID swing | at most 0.1 V | 6.8 mV | 2.7 mV | 17.7 mV | 13.5 mV |
| Width error, LED current | at most 0.5 ns | 0.54 ns | 1.06 ns | 0.60 ns | 1.08 ns |

- **Dip at the make edge.** Most of it is ID sharing charge with the 5 pF pad as XSWO closes, so the dip and the break overlap still miss.
- **Tracker current.** 1.9 to 4.5 uA a channel while dumping.
- **Clamp.** The clamp holds ID at VDDA - 0.58 to - 0.61 V in the high range, short of the planned VDDA - 0.65 V.
- **Other benches at tt.** led, startup, sequencing and typ met their rows. typ.iq_ma rose from 0.1785 to 0.1975 mA.

Before this switch can land, three things are needed:
- the transient decks need seeds of the dump state for outsw, ID and OUT, with the reference chain still seeded from its running state;
- the slow high-range false state must be ruled out;
- the edge misses need a fix.

## Netlist

```
* outsw output steering switch
.subckt outsw VDDA VDDL VSS VGP ON ID OUT

* steering pair
XSWO OUT GOUT ID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=880 l=0.5 nf=22 ad=255.2 as=255.2 pd=1772.8 ps=1772.8 $ 26 ohm at slow, 74 mV drop at 2.875 mA and VDDA 3.0 V
XSWD SENSE GDUMP ID ID sky130_fd_pr__pfet_g5v0d10v5 w=400 l=0.5 nf=16 ad=116 as=116 pd=808 ps=808 $ follower in its own well, parks ID 0.3 V below the lowest on-level with its gate at VSS

* dump gate, lifted from its driver through a capacitor and held at the tracked level while dumping
* The coupling returns GDUMP to the held level at every break, so the gate charge never kicks the hold node.
XCOUPLE DRIVE GDUMP sky130_fd_pr__cap_mim_m3_1 w=19 l=19 $ lifts GDUMP by 0.6 of the drive swing, which cuts XSWD off at 3.0 V and keeps GDUMP below VDDA
XKEEPS KEEP GOUT VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ keeper enabled while ON is high
XKEEPD GDUMP GDUMP KEEP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ a threshold below VDDA, which holds XSWD off in an operating point with ON high and stays off above the lifted level
XHOLDN GDUMP GOUT LEVEL VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ opens before the lift and closes after GDUMP has come back
XHOLDP GDUMP DRIVE LEVEL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ weak, keeps a DC path while both gates are low
XCHOLD LEVEL VSS sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ holds the level through a pulse and sets the tracker's bandwidth

* dump current sense and the drop of the LED and switch
XSENSE SENSE SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1000 l=1 nf=40 ad=290 as=290 pd=2023 ps=2023 $ takes the whole dump current at about 1 V, XSWD stays saturated
XSHARE DROP SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ 1/125 of the channel's own current
XREPLICA REPLICA VSS ID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=7 l=0.5 ad=2.03 as=2.03 pd=14.58 ps=14.58 $ XSWO at 1/125, same gate and body, so its drop follows the switch's
XRDROP REPLICA DROP VSS sky130_fd_pr__res_generic_nd w=1 l=208 $ 125 x 200 ohm, the LED's series resistance at 1/125 of the current

* tracker, active while GOUT is high
XTAIL TAIL VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=2.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ a tenth of a source unit, 2 uA in the high range
XTAILOFF VSS GOUT TAIL VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steals the tail while ON is high, so the level holds
XPAIRA MIRROR OUT TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ wide for a low gate voltage, keeps the tail saturated with OUT at 1.7 V and VDDA 3.0 V
XPAIRB LEVEL DROP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ matches XPAIRA
XLOADA MIRROR MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
XLOADB LEVEL MIRROR VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* level clamp
XSTACK1 STACK1 STACK1 VDDA STACK1 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ three thresholds below VDDA at 1/2000 of the dump current
XSTACK2 STACK2 STACK2 STACK1 STACK2 sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
XSTACK3 CLAMPG CLAMPG STACK2 CLAMPG sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
XSTACKN CLAMPG SENSE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ 1/2000 of the dump current
XLIMIT VSS CLAMPG LEVEL LEVEL sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ stops the level where ID would pass about VDDA - 0.6 V

* tracker off without VDDL
XPARKL LEVEL DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ parks XSWD's gate at VSS
XPARKT TAIL DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ steals the tail

* VDDL inverter for the complement
XINVN ONB ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small input load on the flop
XINVP ONB ON VDDL VDDL sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rise time under 1 ns at 1.62 V

* level shifter
XLSNA LSA ON VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ overpowers the cross pair at 1.62 V
XLSNB LSB ONB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ matches XLSNA
XLSPA LSA LSB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross pair
XLSPB LSB LSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak cross pair

* hold to the dump without VDDL
XHOLD LSB DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ flips the cross pair against its 1 um PMOS
XDETD DETS DETS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ drops a threshold, nA when VDDL is up
XDETP DET VDDL DETS VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ off once VDDL is above VDDA minus two thresholds
XDETN DET VDDL VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds DET low against the long pull-up
XCLAMP OUT DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ holds OUT down while VDDL is absent, tens of uA at most

* OUT bleed while the switch is off
* The VDDA ramp couples about 0.5 pF of the switch's gate overlap and drain junction into OUT, 1.2 pC into the LED
* at fast with VDDL already up. GOUT follows VDDA whenever the switch is off, so the stack sinks that charge in
* either supply order and turns off with the switch.
XBLD1 OUT GOUT BLD1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ four in series sink about 1 uA while off, 0.1 % of a low-range level-1 window
XBLD2 BLD1 GOUT BLD2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
XBLD3 BLD2 GOUT BLD3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same
XBLD4 BLD3 GOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=20 ad=0.12 as=0.12 pd=1.42 ps=1.42 $ same, 0.1 pF on GOUT in all

* shifter output inverters
XIANA XA LSA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the 40 um NOR inputs
XIAPA XA LSA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ fast rise sets the make edge
XIBNB XB LSB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same as the A side to load LSA and LSB alike
XIBPB XB LSB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same as the A side

* OUT gate driver, NOR of XA and DRIVE
XNON1 GOUT XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ pulls the 1 pF switch gate down in about 1 ns
XNON2 GOUT DRIVE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static keeper only
XNOP1 NOM XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ series pair, break edge
XNOP2 GOUT DRIVE NOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ rises only after DRIVE is low

* dump gate driver, NOR of XB and GOUT
XNDN1 DRIVE XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ half of XNON1, so the dump takes over just before GOUT rises
XNDN2 DRIVE GOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static keeper only
XNDP1 NDM XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ series pair, make edge, as strong as XNOP
XNDP2 DRIVE GOUT NDM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ rises only after GOUT is low

.ends outsw
```
