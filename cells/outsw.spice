* outsw output steering switch
.subckt outsw VDDA VDDL VSS ON ID OUT

* steering pair
XSWO OUT GOUT ID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=880 l=0.5 nf=22 ad=255.2 as=255.2 pd=1772.8 ps=1772.8 $ 26 ohm at slow, 74 mV drop at 2.875 mA and VDDA 3.0 V
XSWD VSS GDUMP ID VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=0.5 nf=4 ad=29 as=29 pd=202.3 ps=202.3 $ saturated with body effect, parks ID near the LED-side level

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

* OUT gate driver, NOR of XA and GDUMP
XNON1 GOUT XA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=0.5 nf=2 ad=4.64 as=4.64 pd=33.16 ps=33.16 $ pulls the 1 pF switch gate down in about 1 ns
XNON2 GOUT GDUMP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ static keeper only
XNOP1 NOM XA VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ series pair, break edge
XNOP2 GOUT GDUMP NOM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=24 l=0.5 nf=2 ad=6.96 as=6.96 pd=49.16 ps=49.16 $ rises only after GDUMP is low

* dump gate driver, NOR of XB and GOUT
XNDN1 GDUMP XB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one eighth of XNON1 for an eighth of the gate load
XNDN2 GDUMP GOUT VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ static keeper only
XNDP1 NDM XB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ series pair, break edge
XNDP2 GDUMP GOUT NDM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ rises only after GOUT is low

.ends outsw
