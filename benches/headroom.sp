scrim-preamp headroom at codes 0 and 15
.include cells/scrim_core.spice
.include cells/scrim_preamp.spice
.include benches/fixture.spice

vdd vdd 0 {vdd}
vsquid squid 0 dc 0

.control
foreach code 0 15
  alterparam code=$code
  reset
  op
  echo "code $code: node levels"
  print v(out) v(bypass) v(xdut.xcore.fold) v(xdut.mirror) v(xdut.casc) v(xdut.xgate)

  * saturation margins, |vds| less |vdsat|
  let input = abs(@m.xdut.xcore.xinput.xin.msky130_fd_pr__pfet_01v8[vds]) - abs(@m.xdut.xcore.xinput.xin.msky130_fd_pr__pfet_01v8[vdsat])
  let sink = abs(@m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[vdsat])
  let cascode = abs(@m.xdut.xcore.xfold.xcascode.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xcore.xfold.xcascode.msky130_fd_pr__nfet_01v8[vdsat])
  let output_finger = abs(@m.xdut.xcore.xload.xoutput.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xload.xoutput.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let source_finger = abs(@m.xdut.xcore.xload.xsource.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xcore.xload.xsource.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let tail = abs(@m.xdut.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vds]) - abs(@m.xdut.xbias.xtail.msky130_fd_pr__pfet_01v8_lvt[vdsat])
  let servo_tail = abs(@m.xdut.xbias.xsl.msky130_fd_pr__nfet_01v8[vds]) - abs(@m.xdut.xbias.xsl.msky130_fd_pr__nfet_01v8[vdsat])
  echo "code $code: saturation margins in V"
  print input sink cascode output_finger source_finger tail servo_tail

  * current split at fold
  * The sink's output conductance is its gds divided down by the 180 ohm degeneration.
  let gms = @m.xdut.xcore.xfold.xcascode.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xfold.xcascode.msky130_fd_pr__nfet_01v8[gmbs]
  let degeneration = v(xdut.xcore.xfold.sink_source)/@m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[id]
  let sink_gm = @m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[gm] + @m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[gmbs]
  let sink_gds = @m.xdut.xcore.xfold.xsink.msky130_fd_pr__nfet_01v8[gds]
  let sink_out = sink_gds/(1 + (sink_gm + sink_gds)*degeneration)
  let split = gms/(gms + @m.xdut.xcore.xinput.xin.msky130_fd_pr__pfet_01v8[gds] + sink_out)
  echo "code $code: current split s"
  print split
end
.endc
.end
