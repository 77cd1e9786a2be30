* CleanDot analog top level
* Written by scripts/analog_top.py; edit the script, not this file.
.subckt cleandot_analog VDDA VSS VDDL VBG RANGE CT0 CT1 CT2 CT3 PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3 PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3 ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7 OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* reference chain
Xvtoi VDDA VSS VBG RANGE IREF0 vtoi
Xchipdac VDDA VSS IREF0 IREF CT0 CT1 CT2 CT3 chipdac

* master and channels 0 and 1 (their straps are inside the core)
Xcore VDDA VSS IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1 cleandot_core

* channels 2 to 7, each fed by its own estimated met5 strap of equal resistance
Rstrap2 VDDA VDDA_2 sky130_fd_pr__res_generic_m5 w=25.00 l=75.0
Xsource2 VDDA_2 VSS VGP VCP PT2_0 PT2_1 PT2_2 PT2_3 ID2 chsrc
Rstrap3 VDDA VDDA_3 sky130_fd_pr__res_generic_m5 w=25.00 l=75.0
Xsource3 VDDA_3 VSS VGP VCP PT3_0 PT3_1 PT3_2 PT3_3 ID3 chsrc
Rstrap4 VDDA VDDA_4 sky130_fd_pr__res_generic_m5 w=41.67 l=125.0
Xsource4 VDDA_4 VSS VGP VCP PT4_0 PT4_1 PT4_2 PT4_3 ID4 chsrc
Rstrap5 VDDA VDDA_5 sky130_fd_pr__res_generic_m5 w=41.67 l=125.0
Xsource5 VDDA_5 VSS VGP VCP PT5_0 PT5_1 PT5_2 PT5_3 ID5 chsrc
Rstrap6 VDDA VDDA_6 sky130_fd_pr__res_generic_m5 w=58.33 l=175.0
Xsource6 VDDA_6 VSS VGP VCP PT6_0 PT6_1 PT6_2 PT6_3 ID6 chsrc
Rstrap7 VDDA VDDA_7 sky130_fd_pr__res_generic_m5 w=58.33 l=175.0
Xsource7 VDDA_7 VSS VGP VCP PT7_0 PT7_1 PT7_2 PT7_3 ID7 chsrc

* output steering
Xswitch0 VDDA VDDL VSS ON0 ID0 OUT0 outsw
Xswitch1 VDDA VDDL VSS ON1 ID1 OUT1 outsw
Xswitch2 VDDA VDDL VSS ON2 ID2 OUT2 outsw
Xswitch3 VDDA VDDL VSS ON3 ID3 OUT3 outsw
Xswitch4 VDDA VDDL VSS ON4 ID4 OUT4 outsw
Xswitch5 VDDA VDDL VSS ON5 ID5 OUT5 outsw
Xswitch6 VDDA VDDL VSS ON6 ID6 OUT6 outsw
Xswitch7 VDDA VDDL VSS ON7 ID7 OUT7 outsw
.ends cleandot_analog
