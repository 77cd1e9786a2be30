* CleanDot V-to-I converter
.subckt vtoi VDDA VSS VBG RANGE IREF0

* range complement
* RANGE is static, so minimum devices serve.
XMINVP RANGEB RANGE VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMINVN RANGEB RANGE VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* loop amplifier and pass device
XOPAMP VDDA VSS VBG SENSE GATE opamp
* wide for a low Vgs, which leaves the op-amp output stage 0.25 V at ss 3.0 V
* It carries the PTAT sinks' current as well as the chain's, so it is 80 um wide to stay 58 mV above Vdsat
* at ss, 0 C and 3.0 V with low resistors in the high range.
XMPASS D GATE TOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58

* resistor chain, upper segment
* Eight equal 2.85 um pieces. Their length was set to centre ss with low resistors at 3.6 V and 0 C against
* ff with high resistors at 3.0 V and 85 C. With the present PTAT core the two read +13.82 and -13.96 %.
XRU1 TOP RU1 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRU2 RU1 RU2 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRU3 RU2 RU3 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRU4 RU3 MID VSS sky130_fd_pr__res_high_po_2p85 l=174.6

* resistor chain, lower segment
XRL1 MID RL1 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRL2 RL1 RL2 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRL3 RL2 RL3 VSS sky130_fd_pr__res_high_po_2p85 l=174.6
XRL4 RL3 VSS VSS sky130_fd_pr__res_high_po_2p85 l=174.6

* range switches, force and sense
* The sense switches carry no current, so their resistance never enters IR.
* The force switch carries IR inside the loop, so its 4 um width only keeps its drop out of the pass device's headroom.
XMFORCE TOP RANGE MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSENSEH SENSE RANGE MID VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMSENSEL SENSE RANGEB TOP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* turnaround, diode side
* W/L of 5 at the longest bin's L holds the copy to about 0.23 % sigma in the low range.
* VCP keeps Vsd at least 0.14 V above Vdsat. The larger Vdsat of this W/L costs no headroom, since IREF0 sits near 1 V.
XMPD S1 D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
* L of 4 keeps impact ionisation in the copy cascode under 0.05 % at ff 3.6 V
XMPDC D VCP S1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* turnaround, output copy
XMPO S2 D VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=100 l=20 ad=29 as=29 pd=200.58 ps=200.58
XMPOC IREF0 VCP S2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=40 l=4 ad=11.6 as=11.6 pd=80.58 ps=80.58

* cascode bias
* Long narrow diode at one PTAT unit. Its L splits the window between the diode's Vdsat
* (tightest at slow in the high range) and the cascode's (tightest at fast in the low range).
XMPB VCP VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNV VCP VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58

* PTAT core
* IPTAT = kT/q ln 8 / RP, about 1.55 uA at tt. Every MOS is a self-cascoded pair
* (long lower device, short upper device on the same gate), and the lower devices run in triode by design.
* The self-cascodes alone let the core move 0.62 % over 3.0 to 3.6 V, because each side has one drain on a
* ground-referenced node and one on a VDDA-referenced node. XMNBX and XMQAX are true cascodes on separate
* biases, which bring the core to 0.015 % and IREF to 0.014 %.
* The NMOS pair is 800 um2 a side (40/20, W/L 2), which holds its offset near 0.4 mV, 0.75 % of kT/q ln 8.
* Each PMOS lower device is three 12/20 in series, W/L 0.2 at 720 um2. The upper devices keep their
* W/L (32 and 8) at the longer L.
* Keep the core at this area. At two by two 32/16 a side with these PMOS, start-up reached 21.6 us at fast.
XMQA1 WA VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQA2 WA2 VPP WA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQA3 YA VPP WA2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQAX NA VPC NAD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQAC NAD VPP YA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQB1 WB VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQB2 WB2 VPP WB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQB3 YB VPP WB2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=20 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMQBC VPP VPP YB VDDA sky130_fd_pr__pfet_g5v0d10v5 w=12 l=1.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMNAC NA NA XA VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNA XA NA EA VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNBX VPP VNCB NBD VSS sky130_fd_pr__nfet_g5v0d10v5 w=32 l=1 ad=9.28 as=9.28 pd=64.58 ps=64.58
XMNBC NBD NA XB VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1.25 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMNB XB NA RB VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 ad=11.6 as=11.6 pd=80.58 ps=80.58
* About 35 kohm of 5 V n+ diffusion. Its sheet moves ±10 % between the resistor corners, where res_high_po
* moves -14.8 and +13.8 %, so the PTAT share pulls both ends of the untrimmed window in. The 6 um width holds
* its share of the transistor corner (active CD) to about 0.1 %.
XRP RB EB VSS sky130_fd_pr__res_generic_nd__hv w=6 l=1840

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
* Three long PMOS in series hold the pull-up near 1 uA. XMSU2 is a sink unit, so it beats the pull-up
* only once the core carries a good share of its current. A stronger XMSU2 lets go of the larger core too early.
XMSU0 SUP0 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSUM SUP VSS SUP0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU1 SU VSS SUP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU2 SU VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMSTART VPP SU NA VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* PTAT copy and sinks on the pass source
* One unit always, a second unit in the high range, so the share follows RANGE.
* The copy runs at twice the core current into a 16/20 diode, which halves its share of the chain's mismatch.
* Each sink is 10.8/8 of the core current, which makes the PTAT share 22 % of IREF0 at tt. The diffusion
* resistor's tc1 of 1.4e-3 calls for that share, and it leaves the channel current within 0.29 % over 0 to 85 C
* at tt (0.25 % at slow, 0.41 % at fast).
* The sinks draw from TOP, which sits at VBG. On the pass drain they saw the full VDDA step and moved 0.25 %.
* XMQCX holds the copy's drain at a VDDA-referenced level, like the core's B side.
* Keep the copy, its diode and the sinks at this size. At four times their area start-up took 25 us at slow.
XMQC1 WC VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQC2 YC VPP WC VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQCX VNP VPC NCD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMQCC NCD VPP YC VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNCC VNP VNP XC VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNC XC VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=16 l=20 ad=4.64 as=4.64 pd=32.58 ps=32.58
XMNS1C TOP VNP X1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.8 l=1 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMNS1 X1 VNP VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.8 l=20 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMNS2C TOP GS2 X2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.8 l=1 ad=3.13 as=3.13 pd=22.18 ps=22.18
XMNS2 X2 GS2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=10.8 l=20 ad=3.13 as=3.13 pd=22.18 ps=22.18

* cascode bias for XMNBX
* A PTAT copy into two NMOS diodes puts VNCB near 2.1 V, which leaves XMNBX and XMNBC at least 140 mV above
* Vdsat at 3.0 V. A pull-up from VDDA in place of the copy let VNCB move 100 mV with the supply.
XMQD1 WD VPP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQD2 YD VPP WD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=20 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMQDC VNCB VPP YD VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNK1 VNCB VNCB K1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMNK2 K1 K1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode bias for XMQAX and XMQCX, a copy of VCP
* It runs from the XMNBX bias, which is up as soon as VPP falls. Gated from VCP, the two cascodes and the
* VNP copy formed a loop that held at zero current through start-up.
XMNKS VPC K1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMPC VPC VPC VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=11 ad=0.29 as=0.29 pd=2.58 ps=2.58

* high-range unit gate switch
XMNG VNP RANGE GS2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNOFF GS2 RANGEB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
.ends vtoi
