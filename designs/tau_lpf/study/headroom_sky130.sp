tau_lpf interstage headroom on SKY130 at ss, -40 C, VDD 1.62 V, input 6.4 uA

* load the kit models at ss
.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40

* set the supply to its minimum
VDD vdd 0 1.62

* bias the interstage PMOS diodes
IP50 p50 0 6.4u
XP50 p50 p50 vdd vdd sky130_fd_pr__pfet_01v8 w=50 l=1
IP35 p35 0 6.4u
XP35 p35 p35 vdd vdd sky130_fd_pr__pfet_01v8 w=35 l=0.35

* set each NMOS gate with a diode
IM4S vdd g4s 6.4u
XM4S g4s g4s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
IM4W vdd g4w 6.4u
XM4W g4w g4w 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
ISNK vdd gsnk 4u
XSNK gsnk gsnk 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5
ICAS vdd gcas 4u
XCAS gcas gcas 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1

* hold copies at those gates and free the drains
VH4S h4s 0 0
VD4S d4s 0 0
XT4S d4s h4s 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1
VH4W h4w 0 0
VD4W d4w 0 0
XT4W d4w h4w 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1
VHSNK hsnk 0 0
VDSNK dsnk 0 0
XTSNK dsnk hsnk 0 0 sky130_fd_pr__nfet_01v8 w=10 l=5
VHCAS hcas 0 0
VDCAS dcas 0 0
XTCAS dcas hcas 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1

.control
set num_threads=1

* solve the diodes
op
let vdd_min = 1.62
let limit = vdd_min - 0.1
let vsg_p50 = v(vdd) - v(p50)
let vsg_p35 = v(vdd) - v(p35)
let vgs_m4s = v(g4s)
let vgs_m4w = v(g4w)
let vgs_sink = v(gsnk)
let vgs_cascode = v(gcas)
let vdsat_model_m4s = @m.xm4s.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_model_m4w = @m.xm4w.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_model_sink = @m.xsnk.msky130_fd_pr__nfet_01v8[vdsat]
let vdsat_model_cascode = @m.xcas.msky130_fd_pr__nfet_01v8[vdsat]

* hold each copy at its diode's VGS
alter VH4S dc = vgs_m4s
alter VH4W dc = vgs_m4w
alter VHSNK dc = vgs_sink
alter VHCAS dc = vgs_cascode

* The current at VDS = VGS is the diode's own, so 95 % of it gives the
* droop from the partner's drain voltage. The second figure is the droop
* from the saturation line fitted between VDS = 0.5 V and 0.9 V, which
* leaves channel-length modulation out.

* sweep M4 at 2/1
dc VD4S 0 1 0.5m
let id = -i(VD4S)
let vds = v(d4s)
let line = id[1800] + (id[1800] - id[1000]) / 0.4 * (vds - 0.9)
let ratio = id / line
meas dc droop_gate when id=6.08u
meas dc droop_line when ratio=0.95
set gate_m4s = "$&droop_gate"
set line_m4s = "$&droop_line"

* sweep M4 at 4/1
dc VD4W 0 1 0.5m
let id = -i(VD4W)
let vds = v(d4w)
let line = id[1800] + (id[1800] - id[1000]) / 0.4 * (vds - 0.9)
let ratio = id / line
meas dc droop_gate when id=6.08u
meas dc droop_line when ratio=0.95
set gate_m4w = "$&droop_gate"
set line_m4w = "$&droop_line"

* sweep the sink
dc VDSNK 0 1 0.5m
let id = -i(VDSNK)
let vds = v(dsnk)
let line = id[1800] + (id[1800] - id[1000]) / 0.4 * (vds - 0.9)
let ratio = id / line
meas dc droop_gate when id=3.8u
meas dc droop_line when ratio=0.95
set gate_sink = "$&droop_gate"
set line_sink = "$&droop_line"

* sweep the sink cascode
dc VDCAS 0 1 0.5m
let id = -i(VDCAS)
let vds = v(dcas)
let line = id[1800] + (id[1800] - id[1000]) / 0.4 * (vds - 0.9)
let ratio = id / line
meas dc droop_gate when id=3.8u
meas dc droop_line when ratio=0.95
set gate_cascode = "$&droop_gate"
set line_cascode = "$&droop_line"

* gather the droop figures
setplot op1
let droop_gate_m4s = $gate_m4s
let droop_line_m4s = $line_m4s
let droop_gate_m4w = $gate_m4w
let droop_line_m4w = $line_m4w
let droop_gate_sink = $gate_sink
let droop_line_sink = $line_sink
let droop_gate_cascode = $gate_cascode
let droop_line_cascode = $line_cascode

* compute the offset of X below R from the plan, 47 nA against a PTAT I0 at 125 C
let ut_hot = 8.617333e-5 * 398.15
let i0_hot = 0.5u * 398.15 / 300.15
let x_offset = ut_hot * ln(i0_hot / 47n)

* build VR from the X margin, the sink and the offset
let vr_plain = 0.05 + vdsat_model_sink + x_offset
let vr_cascode = vr_plain + vdsat_model_cascode
let vr_plain_line = 0.05 + droop_line_sink + x_offset
let vr_cascode_line = vr_plain_line + droop_line_cascode

* The cascode on M4 is taken as a copy of M4 at the same current.
* add up the 50/1 diode over M4 at 2/1, model vdsat
let sum_a_plain = vsg_p50 + vr_plain + vdsat_model_m4s
let sum_a_m4cas = vsg_p50 + vr_plain + 2 * vdsat_model_m4s
let sum_a_sinkcas = vsg_p50 + vr_cascode + vdsat_model_m4s
let sum_a_both = vsg_p50 + vr_cascode + 2 * vdsat_model_m4s
let sum_a_held = vsg_p50 + vr_plain + vgs_m4s

* add up the 35/0.35 diode over M4 at 4/1, model vdsat
let sum_b_plain = vsg_p35 + vr_plain + vdsat_model_m4w
let sum_b_m4cas = vsg_p35 + vr_plain + 2 * vdsat_model_m4w
let sum_b_sinkcas = vsg_p35 + vr_cascode + vdsat_model_m4w
let sum_b_both = vsg_p35 + vr_cascode + 2 * vdsat_model_m4w
let sum_b_held = vsg_p35 + vr_plain + vgs_m4w

* repeat the sums with the droop from the saturation line
let sum_a_plain_line = vsg_p50 + vr_plain_line + droop_line_m4s
let sum_a_both_line = vsg_p50 + vr_cascode_line + 2 * droop_line_m4s
let sum_b_plain_line = vsg_p35 + vr_plain_line + droop_line_m4w
let sum_b_both_line = vsg_p35 + vr_cascode_line + 2 * droop_line_m4w

* print every figure
print limit
print vsg_p50 vsg_p35 vgs_m4s vgs_m4w vgs_sink vgs_cascode
print vdsat_model_m4s vdsat_model_m4w vdsat_model_sink vdsat_model_cascode
print droop_gate_m4s droop_gate_m4w droop_gate_sink droop_gate_cascode
print droop_line_m4s droop_line_m4w droop_line_sink droop_line_cascode
print x_offset vr_plain vr_cascode vr_plain_line vr_cascode_line
print sum_a_plain sum_a_m4cas sum_a_sinkcas sum_a_both sum_a_held
print sum_b_plain sum_b_m4cas sum_b_sinkcas sum_b_both sum_b_held
print sum_a_plain_line sum_a_both_line sum_b_plain_line sum_b_both_line
* report what each sum leaves
let margin_a_plain = limit - sum_a_plain
let margin_a_both = limit - sum_a_both
let margin_b_plain = limit - sum_b_plain
let margin_b_both = limit - sum_b_both
print margin_a_plain margin_a_both margin_b_plain margin_b_both
.endc
.end
