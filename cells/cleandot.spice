* CleanDot macro
.subckt cleandot VDDA VSS VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3 PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ CLK RST_N DIN0 DIN1 DIN2 DIN3 DEN STB DOUT0 DOUT1 DOUT2 DOUT3 BUSY
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7

* analog
Xanalog VDDA VSS VDDL VBG RANGE CT0 CT1 CT2 CT3
+ PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 PT2_0 PT2_1 PT2_2 PT2_3 PT3_0 PT3_1 PT3_2 PT3_3 PT4_0 PT4_1 PT4_2 PT4_3 PT5_0 PT5_1 PT5_2 PT5_3 PT6_0 PT6_1 PT6_2 PT6_3 PT7_0 PT7_1 PT7_2 PT7_3
+ ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7
+ OUT0 OUT1 OUT2 OUT3 OUT4 OUT5 OUT6 OUT7 cleandot_analog

* exposure sequencer on VDDL
Xseq VDDL VSS CLK RST_N DIN0 DIN1 DIN2 DIN3 DEN STB ON0 ON1 ON2 ON3 ON4 ON5 ON6 ON7
+ DOUT0 DOUT1 DOUT2 DOUT3 BUSY seq
.ends cleandot
