CleanDot reference chain: IREF0, IREF and device headroom over VDDA
.include $ROOT/cells/cleandot_analog.spice
.include $ROOT/benches/fixture/pins.spice
.include $ROOT/benches/fixture/leds.spice
.include $ROOT/benches/fixture/dc.spice

.control
set num_threads=1
let worst = 1e3
let master = vector(3)
let supply = vector(3)
let step = 0
foreach vdda 3.0 3.6 3.3
  alterparam vdd = $vdda
  reset
  op
  let const.supply[step] = $vdda
  let iref = abs(@m.xdut.xcore.xmirror.xmaster.msky130_fd_pr__pfet_g5v0d10v5[id])
  let const.master[step] = iref
  let iref0 = abs(@m.xdut.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[id])
  echo "VDDA $vdda V: IREF0 $&iref0 A, IREF $&iref A"
  let margin = 1000*(abs(@m.xdut.xvtoi.xmpass.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xmpass.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xmpass vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xmpd.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xmpd vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xmpdc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xmpdc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xmpdc vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xmpo.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xmpo vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xmpoc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xmpoc vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xopamp.xm5.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xopamp.xm5.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xopamp.xm5 vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xopamp.xm6.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xopamp.xm6.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xopamp.xm6 vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xvtoi.xopamp.xm7.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xvtoi.xopamp.xm7.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xvtoi.xopamp.xm7 vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xdiode.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xdiode.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xdiode vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xdiodec.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xdiodec.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xdiodec vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xfixed.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xfixed.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xfixed vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xfixedc.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xfixedc.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xfixedc vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xbit3.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xbit3.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xbit3 vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xchipdac.xbit3c.msky130_fd_pr__nfet_g5v0d10v5[vds]) - abs(@m.xdut.xchipdac.xbit3c.msky130_fd_pr__nfet_g5v0d10v5[vdsat]))
  echo "xdut.xchipdac.xbit3c vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xcore.xmirror.xmaster.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xmaster.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xcore.xmirror.xmaster vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let margin = 1000*(abs(@m.xdut.xcore.xmirror.xmcasc.msky130_fd_pr__pfet_g5v0d10v5[vds]) - abs(@m.xdut.xcore.xmirror.xmcasc.msky130_fd_pr__pfet_g5v0d10v5[vdsat]))
  echo "xdut.xcore.xmirror.xmcasc vds-vdsat $&margin mV"
  if margin < const.worst
    let const.worst = margin
  end
  let step = step + 1
end
setplot const

* change against 3.3 V
let change = 100*vecmax(abs(master/master[2] - 1))
echo "supply_pct = $&change"
echo "vds_margin_mv = $&worst"
.endc
.end
