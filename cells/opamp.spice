* CleanDot op-amp
.subckt opamp VDDA VSS INP INN OUT

* bias core
* Beta multiplier at about 1.3 uA a branch. XRB sets the current, 4:1 NMOS ratio.
XMBP1 NB1 VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBP2 VBP VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=4 l=4 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMBN1 NB1 NB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMBN2 VBP NB1 NBR VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
XRB NBR VSS VSS sky130_fd_pr__res_high_po_2p85 l=650

* bias start-up
* Three long PMOS in series keep the pull-up near 1 uA at the fast corner.
XMSU0 SUP0 VSS VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSUM SUP VSS SUP0 VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMSU1 SU VSS SUP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=0.5 l=20 ad=0.145 as=0.145 pd=1.58 ps=1.58
* pulls SU low once NB1 is biased, sized to beat the pull-up
XMSU2 SU NB1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMSTART VBP SU NB1 VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* input stage
* tail is 2 bias units
* The 40/10 pair and the 4/16 load hold the input offset near 1 mV sigma.
XM5 TAIL VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* Pair bodies tie to TAIL, which keeps the 1.23 V common mode clear of the tail at ss 0 C.
XM1 N1 INN TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM2 N2 INP TAIL TAIL sky130_fd_pr__pfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XM3 N1 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 N2 N1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output stage
* XM6 carries four times the XM3 current at 8/4, which keeps the systematic offset within -0.3 to -0.55 mV.
* A 16/16 device at the XM3 density would cost 19 degrees of phase margin.
XM6 OUT N2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=8 l=4 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 4 bias units
XM7 OUT VBP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=16 l=4 ad=4.64 as=4.64 pd=32.58 ps=32.58

* Miller compensation
* 1.25 pF with about 27 kohm nulling, above 1/gm of XM6, so the zero lies in the left half plane
* (65 degrees or more in the V-to-I loop)
XCC N2 NZ sky130_fd_pr__cap_mim_m3_1 w=25 l=25
XRZ NZ OUT VSS sky130_fd_pr__res_high_po_2p85 l=200
.ends opamp
