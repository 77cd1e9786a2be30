* CleanDot chip trim DAC
.subckt chipdac VDDA VSS IREF0 IREF CT0 CT1 CT2 CT3

* Diode, 9 units of W=20 L=20 (2.2 uA each in the high range)
* The longest bin's L keeps the ratio error near 0.15 % sigma in the low range.
* Every group is at least 20 um wide because the model bins on total width. A narrower bit lands in another bin and loses 15 % of its weight.
* Each branch has a cascode of the same unit count, so every bottom drain sits at the diode's A0.
* The cascodes are 2 um long, which holds IREF over IREF0 within 0.01 % over 3.0 to 3.6 V (0.02 % at 1 um).
XDIODE A0 IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=20 nf=9 ad=52.2 as=52.2 pd=365.22 ps=365.22
XDIODEC IREF0 VNC A0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=180 l=2 nf=9 ad=52.2 as=52.2 pd=365.22 ps=365.22

* Fixed branch, 28 units, so code 8 is 36 units (IREF = 4 IREF0) and a code is 1/36 of it
XFIXED AF IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=560 l=20 nf=28 ad=162.4 as=162.4 pd=1136.24 ps=1136.24
XFIXEDC IREF VNC AF VSS sky130_fd_pr__nfet_g5v0d10v5 w=560 l=2 nf=28 ad=162.4 as=162.4 pd=1136.24 ps=1136.24

* Binary branches, 1, 2, 4 and 8 units
XBIT0 AB0 IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBIT0C IREF GC0 AB0 VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=2 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XBIT1 AB1 IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=20 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XBIT1C IREF GC1 AB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=40 l=2 nf=2 ad=11.6 as=11.6 pd=81.16 ps=81.16
XBIT2 AB2 IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=20 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XBIT2C IREF GC2 AB2 VSS sky130_fd_pr__nfet_g5v0d10v5 w=80 l=2 nf=4 ad=23.2 as=23.2 pd=162.32 ps=162.32
XBIT3 AB3 IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=20 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64
XBIT3C IREF GC3 AB3 VSS sky130_fd_pr__nfet_g5v0d10v5 w=160 l=2 nf=8 ad=46.4 as=46.4 pd=324.64 ps=324.64

* Bit switches on the cascode gates, VNC when CTk is high and VSS when low
XINV0P CTB0 CT0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV0N CTB0 CT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON0 GC0 CT0 VNC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF0 GC0 CTB0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV1P CTB1 CT1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1N CTB1 CT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON1 GC1 CT1 VNC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF1 GC1 CTB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV2P CTB2 CT2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2N CTB2 CT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON2 GC2 CT2 VNC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF2 GC2 CTB2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV3P CTB3 CT3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV3N CTB3 CT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XON3 GC3 CT3 VNC VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XOFF3 GC3 CTB3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Cascode bias, one unit copied from the diode into a PMOS mirror and a weak NMOS diode
* The long narrow diode sets VNC so that A0 sits at least 0.12 V above the units' Vdsat.
XNBIAS PB IREF0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=20 l=20 nf=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XPBIAS PB PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XPBIASM VNC PB VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=10 l=2 nf=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
XNCAS VNC VNC VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=8 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends chipdac
