tau_lpf bias unit inversion on SKY130 at tt, 27 C: one ratio unit of nmirror and pmirror

* load the kit models
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice tt
.temp 27
VDD vdd 0 1.8

* bias one ratio unit of each mirror as a diode (two slots of 2 fingers x 3 um, L 4 um)
IN vdd gn 1u
XN1 gn gn 0 0 sky130_fd_pr__nfet_01v8 w=12 l=4
IP gp 0 1u
XP1 gp gp vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=4

.control
set num_threads=1

* step the current over the planned I0 and 2 I0 range
foreach current 0.5u 1u 2u 4u
  alter IN dc = $current
  alter IP dc = $current
  op
  let gm_id_n = @m.xn1.msky130_fd_pr__nfet_01v8[gm] / @m.xn1.msky130_fd_pr__nfet_01v8[id]
  let vov_n = @m.xn1.msky130_fd_pr__nfet_01v8[vgs] - @m.xn1.msky130_fd_pr__nfet_01v8[vth]
  let gm_id_p = @m.xp1.msky130_fd_pr__pfet_01v8[gm] / abs(@m.xp1.msky130_fd_pr__pfet_01v8[id])
  let vov_p = abs(@m.xp1.msky130_fd_pr__pfet_01v8[vgs]) - abs(@m.xp1.msky130_fd_pr__pfet_01v8[vth])
  echo "current = $current"
  print gm_id_n vov_n gm_id_p vov_p
end
.endc
.end
