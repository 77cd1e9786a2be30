* CleanDot core, mirror and channels 0 and 1
.subckt cleandot_core VDDA VSS IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1

* Estimated met5 straps from the VDDA entry beside the master
* Every channel strap is 0.0825 ohm, the same as in the analog top level, so the channels see equal drops.
RSTRAPM VDDA VDDA_M sky130_fd_pr__res_generic_m5 w=8.33 l=10
RSTRAP0 VDDA VDDA_0 sky130_fd_pr__res_generic_m5 w=8.33 l=25
RSTRAP1 VDDA VDDA_1 sky130_fd_pr__res_generic_m5 w=8.33 l=25

XMIRROR VDDA_M VSS IREF VGP VCP mirror
XCH0 VDDA_0 VSS VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 ID0 chsrc
XCH1 VDDA_1 VSS VGP VCP PT1_0 PT1_1 PT1_2 PT1_3 ID1 chsrc
.ends cleandot_core
