CleanDot reference chain: IREF0, IREF and device headroom over VDDA
.include $ROOT/benches/fixture/pins.spice

* supplies and the chain at chip and pixel codes 8
Vvdda VDDA 0 {vdd}
Xvtoi VDDA 0 VBG RANGE IREF0 vtoi
Xchipdac VDDA 0 IREF0 IREF CT0 CT1 CT2 CT3 chipdac
Xmirror VDDA 0 IREF VGP VCP mirror

* one channel as the load, its output held near the LED-side level
Xchannel VDDA 0 VGP VCP PT0_0 PT0_1 PT0_2 PT0_3 ID chsrc
Vid ID 0 2.0

.control
set num_threads=1
let worst = 1e3
let master = vector(3)
let ratio = vector(3)
let step = 0
foreach vdda 3.0 3.6 3.3
  alterparam vdd = $vdda
  reset
  op
  let iref = abs(@m.xmirror.xmaster.msky130_fd_pr__pfet_g5v0d10v5[id])
  let const.master[step] = iref
  let iref0 = abs(@m.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[id])
  let channel = i(vid)
  let const.ratio[step] = channel/iref
  let offset = 1000*(v(xvtoi.sense) - v(vbg))
  echo "VDDA $vdda V: IREF0 $&iref0 A, IREF $&iref A, channel $&channel A, op-amp offset $&offset mV"

  * Vds above Vdsat of every saturated device in the chain
  foreach device xvtoi.xmpd xvtoi.xmpdc xvtoi.xmpo xvtoi.xmpoc xvtoi.xopamp.xm5 xvtoi.xopamp.xm7 xmirror.xmaster xmirror.xmcasc
    let margin = 1000*(abs(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.{$device}.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
    echo "$device vds-vdsat $&margin mV"
    if margin < const.worst
      let const.worst = margin
    end
  end
  foreach device xvtoi.xmpass xvtoi.xopamp.xm6 xchipdac.xdiode xchipdac.xdiodec xchipdac.xfixed xchipdac.xfixedc xchipdac.xbit3 xchipdac.xbit3c
    let margin = 1000*(abs(@m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.{$device}.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
    echo "$device vds-vdsat $&margin mV"
    if margin < const.worst
      let const.worst = margin
    end
  end
  let step = step + 1
end
setplot const

* change against 3.3 V
let change = 100*vecmax(abs(master/master[2] - 1))
echo "supply_pct = $&change"

* spans over 3.0 to 3.6 V against 3.3 V
let iref_span = 100*(vecmax(master) - vecmin(master))/master[2]
let channel_span = 100*(vecmax(ratio) - vecmin(ratio))/ratio[2]
echo "iref_span_pct = $&iref_span"
echo "channel_span_pct = $&channel_span"
echo "vds_margin_mv = $&worst"
shell sh $ROOT/benches/cpu.sh
.endc
.end
