* CleanDot channel current source
.subckt chsrc VDDA VSS VGP VCP PT0 PT1 PT2 PT3 ID

* Main source, 109 units of W=30 L=2.5 (20 uA each), each drawn as two 15 um fingers
* The unit holds the master's sigma to about 1 % and Vdsat to 0.25 to 0.29 V for headroom.
* The group is split in four because the model bins end at W=1010 um. The four draws add up to the mismatch of one 109-unit device.
XMAIN0 X VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=840 l=2.5 nf=56 ad=336 as=336 pd=884.8 ps=884.8
XMAIN1 X VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=810 l=2.5 nf=54 ad=324 as=324 pd=853.2 ps=853.2
XMAIN2 X VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=810 l=2.5 nf=54 ad=324 as=324 pd=853.2 ps=853.2
XMAIN3 X VGP VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=810 l=2.5 nf=54 ad=324 as=324 pd=853.2 ps=853.2

* Trim sources, 2, 4, 8 and 16 units (1.6 % a step)
XTRIM0 X GATE0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=60 l=2.5 nf=4 ad=24 as=24 pd=63.2 ps=63.2
XTRIM1 X GATE1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=120 l=2.5 nf=8 ad=48 as=48 pd=126.4 ps=126.4
XTRIM2 X GATE2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=240 l=2.5 nf=16 ad=96 as=96 pd=252.8 ps=252.8
XTRIM3 X GATE3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=480 l=2.5 nf=32 ad=192 as=192 pd=505.6 ps=505.6

* Shared cascode, 125 units of W=20 L=1 in five parts, one 20 um finger a unit
* The master's current density at code 8. L = 1 holds the channel within 0.08 % of the master over 3.0 to 3.6 V,
* where 0.5 um gave 0.22 %. Longer would no longer fit the headroom at 3.0 V.
XCASC0 ID VCP X VDDA sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=25 ad=175 as=175 pd=517.5 ps=517.5
XCASC1 ID VCP X VDDA sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=25 ad=175 as=175 pd=517.5 ps=517.5
XCASC2 ID VCP X VDDA sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=25 ad=175 as=175 pd=517.5 ps=517.5
XCASC3 ID VCP X VDDA sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=25 ad=175 as=175 pd=517.5 ps=517.5
XCASC4 ID VCP X VDDA sky130_fd_pr__pfet_g5v0d10v5 w=500 l=1 nf=25 ad=175 as=175 pd=517.5 ps=517.5

* Trim gate switches, minimum size because they carry no DC current
* A transmission gate ties the gate to VGP and a PMOS parks it at VDDA.
XINV0P PTB0 PT0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV0N PTB0 PT0 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS0P GATE0 PTB0 VGP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS0N GATE0 PT0 VGP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARK0 GATE0 PT0 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV1P PTB1 PT1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV1N PTB1 PT1 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS1P GATE1 PTB1 VGP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS1N GATE1 PT1 VGP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARK1 GATE1 PT1 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV2P PTB2 PT2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV2N PTB2 PT2 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS2P GATE2 PTB2 VGP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS2N GATE2 PT2 VGP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARK2 GATE2 PT2 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

XINV3P PTB3 PT3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XINV3N PTB3 PT3 VSS VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS3P GATE3 PTB3 VGP VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPASS3N GATE3 PT3 VGP VSS sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPARK3 GATE3 PT3 VDDA VDDA sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends chsrc
