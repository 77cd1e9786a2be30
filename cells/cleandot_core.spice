* CleanDot core, mirror and channels 0 and 1
* The layout feeds the master and both channels from one VDDA mesh, whose drop scripts/layout_core.py estimates.
.subckt cleandot_core VDDA VSS IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1

XMIRROR VDDA VSS IREF VGP VCP mirror
XCH0 VDDA VSS VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 ID0 chsrc
XCH1 VDDA VSS VGP VCP PT1_0 PT1_1 PT1_2 PT1_3 ID1 chsrc
.ends cleandot_core
