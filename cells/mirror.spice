* CleanDot mirror master and cascode bias
.subckt mirror VDDA VSS IREF VGP VCP

* Master, four source units of two 15 um fingers at 20 uA each, as drawn
* Four units halve the master's mismatch, which moves all eight channels together.
XMASTER XM VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2.5 nf=8 ad=48 as=48 pd=126.4 ps=126.4
* Four cascode units, the current density of a channel cascode at code 8
* L = 1 for the output resistance that holds the channel against the master over 3.0 to 3.6 V
XMCASC IREF VCP XM VDDA sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 nf=4 ad=28 as=28 pd=82.8 ps=82.8

* Diode tie from the cascode drain to VGP, a two-square met1 link of 0.25 ohm
* A kit resistor joins the two ports, because a subcircuit cannot join them by a plain wire.
RTIE IREF VGP sky130_fd_pr__res_generic_m1 w=0.5 l=1

* Cascode bias current, half a unit copied from VGP (10 uA)
XBIASP NB VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=15 l=2.5 nf=1 ad=4.35 as=4.35 pd=30.58 ps=30.58
XBIASN NB NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XBIASM VCP NB VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Cascode bias, three source-type devices in triode under a cascode-unit diode
* Their drop tracks the master's Vdsat over corners. At L = 4.4 they leave the master 70 to 160 mV above Vdsat.
* They were 2.6 um long with 0.5 um cascodes, which left the master in triode once the cascodes grew to 1 um.
XVCPA1 VY1 VCP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4.4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVCPA2 VY2 VCP VY1 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4.4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVCPA3 VY VCP VY2 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=4.4 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XVCPB VCP VCP VY VDDA sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Start-up detector, one unit against a weak sink of about 3 uA
* DET rises once the sense unit outruns the sink, which releases the pull-downs short of the operating point.
XSENSE DET VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=30 l=2.5 nf=1 ad=8.7 as=8.7 pd=60.58 ps=60.58
XWEAK1 DET VDDA W1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWEAK2 W1 VDDA W2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWEAK3 W2 VDDA W3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWEAK4 W3 VDDA VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=20 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Start-up pull-downs, on while DET is low
* They bring VGP and VCP down from VDDA at power-up, so VGP does not slew on IREF alone.
XKICKP KICK DET VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XKICKN KICK DET VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPULLG VGP KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPULLC VCP KICK VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Decoupling to VDDA, 10 pF and 38 pF
* Eight channels add about 150 pF of gate on VGP and 13 pF on VCP.
XCVGP VGP VDDA sky130_fd_pr__cap_mim_m3_1 w=70.7 l=70.7
XCVCP VCP VDDA sky130_fd_pr__cap_mim_m3_1 w=137.8 l=137.8

.ends mirror
