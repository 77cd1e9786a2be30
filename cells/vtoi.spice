* CleanDot V-to-I converter
.subckt vtoi VDDA VSS VBG RANGE IREF0

* range complement
* RANGE is static, so minimum devices serve.
XMINVP RANGEB RANGE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop amplifier and pass device
XOPAMP VDDA VSS VBG SENSE GATE opamp
* wide for a low Vgs, which leaves the op-amp output stage 0.25 V at ss 3.0 V
XMPASS D GATE TOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* resistor chain, upper segment
* Eight equal 2.85 um pieces. The lower four set IR = VBG / 75.4 kohm at tt, which puts IREF0 at 19.48 uA.
XRU1 TOP RU1 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRU2 RU1 RU2 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRU3 RU2 RU3 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRU4 RU3 MID VSS sky130_fd_pr__res_high_po_2p85 l=163.4

* resistor chain, lower segment
XRL1 MID RL1 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_2p85 l=163.4
XRL4 RL3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=163.4

* range switches, force and sense
* The sense switches carry no current, so their resistance never enters IR.
* The force switch carries IR inside the loop, so its 4 um width only keeps its drop out of the pass device's headroom.
XMFORCE TOP RANGE MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSENSEH SENSE RANGE MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSENSEL SENSE RANGEB TOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turnaround, diode side
* Vdsat 0.19 V at 17 uA (ss), Vsd held at about 0.4 V by VCP
XMPD S1 D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
* L of 4 keeps impact ionisation in the copy cascode under 0.05 % at ff 3.6 V
XMPDC D VCP S1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* turnaround, output copy
XMPO S2 D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=4 ad=23.2 as=23.2 pd=160.6 ps=160.6
XMPOC IREF0 VCP S2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias
* narrow diode at one PTAT unit, VCP sits 0.4 V plus a cascode Vsg below VDDA
XMPB VCP VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV VCP VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* PTAT core
* IPTAT = kT/q ln 8 / RP, about 1.6 uA at tt. Every MOS is a self-cascoded pair
* (long lower device, short upper device on the same gate), so the unit moves
* under 0.9 % from 3.0 to 3.6 V. The lower devices run in triode by design.
XMQA YA VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQAC NA VPP YA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQB YB VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQBC VPP VPP YB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNAC NA NA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNA XA NA EA VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNBC VPP NA XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNB XB NA RB VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=8 ad=4.64 as=4.64 pd=32.58 ps=32.58
* 34.9 kohm, same res_high_po as the chain so the PTAT share tracks the sheet
XRP RB EB VSS sky130_fd_pr__res_high_po_2p85 l=310

* PTAT bipolars, N = 8
* The kit pnp ignores mult, so the eight emitters are separate instances.
XQ1 VSS VSS EA sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2A VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2B VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2C VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2D VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2E VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2F VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2G VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2H VSS VSS EB sky130_fd_pr__pnp_05v5_W3p40L3p40

* PTAT start-up
* Without XMSTART the core stays at zero current in every corner.
* Three long PMOS in series hold the pull-up near 1 uA, XMSU2 is wide enough to beat it, and XMSTART only has to inject a little.
XMSU0 SUP0 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSUM SUP VSS SUP0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU1 SU VSS SUP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU2 SU VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSTART VPP SU NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT copy and sinks on the pass drain
* One unit always, a second unit in the high range, so the share follows RANGE.
XMQC YC VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQCC VNP VPP YC VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNCC VNP VNP XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNC XC VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS1C D VNP X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS1 X1 VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS2C D GS2 X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNS2 X2 GS2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high-range unit gate switch
XMNG VNP RANGE GS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOFF GS2 RANGEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vtoi
