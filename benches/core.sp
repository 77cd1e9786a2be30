CleanDot core: channel current over IREF at pixel code 8
.param iref_ua=80
Vvdda VDDA 0 {vdd}
Iref iref_s 0 {iref_ua*1e-6}
Viref IREF iref_s 0
Vid0 ID0 0 2.0
Vid1 ID1 0 2.0

* pixel code 8 on both channels
Vpt0 PT0_3 0 {vdd}
Vpt1 PT1_3 0 {vdd}
Vlow0 PT0_0 0 0
Vlow1 PT0_1 0 0
Vlow2 PT0_2 0 0
Vlow3 PT1_0 0 0
Vlow4 PT1_1 0 0
Vlow5 PT1_2 0 0

Xcore VDDA 0 IREF VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 PT1_0 PT1_1 PT1_2 PT1_3 ID0 ID1 cleandot_core

.control
set num_threads=1
op
let ratio0 = i(vid0)/i(viref)
let ratio1 = i(vid1)/i(viref)
let err0 = 100*(ratio0/31.25 - 1)
let err1 = 100*(ratio1/31.25 - 1)
print i(viref) ratio0 ratio1 v(vgp) v(vcp)
echo "ratio_err_pct = $&err0"
echo "ratio_err_pct = $&err1"
shell sh $ROOT/benches/cpu.sh
.endc
.end
