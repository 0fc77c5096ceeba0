* Tau Cell low-pass: headroom margins, with VDSsat from device replicas
* written by margin_deck.py
.param i0_set = {i0_1mhz}

* supply, input, references and load
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Iin sig iin dc {iin_dc}
Bbias vdd ibias I = {i0_set} * (temper + 273.15) / 300.15
Iref vdd iref dc {iref}
Vload vload 0 {vdd}
Xload load vload out_load
Vout load iout 0

Xdut vdd 0 iin iout ibias iref tau_lpf
Vcascoded cascoded 0 {stage_cascoded}

* one replica a unit kind, from the kit's replica file, biased from the filter's operating point and swept in VDS
Xrep_quad rd_quad rg_quad rs_quad 0 quad_replica
Vrs_quad rs_quad 0 0
Vrg_quad rg_quad rs_quad 0
Vrd_quad rd_quad rs_quad 0
Xrep_cascode rd_cascode rg_cascode rs_cascode 0 cascode_replica
Vrs_cascode rs_cascode 0 0
Vrg_cascode rg_cascode rs_cascode 0
Vrd_cascode rd_cascode rs_cascode 0
Xrep_sink rd_sink rg_sink rs_sink 0 sink_replica
Vrs_sink rs_sink 0 0
Vrg_sink rg_sink rs_sink 0
Vrd_sink rd_sink rs_sink 0
Xrep_source rd_source rg_source rs_source vdd source_replica
Vrs_source rs_source 0 0
Vrg_source rg_source rs_source 0
Vrd_source rd_source rs_source 0
Xrep_stage rd_stage rg_stage rs_stage vdd stage_replica
Vrs_stage rs_stage 0 0
Vrg_stage rg_stage rs_stage 0
Vrd_stage rd_stage rs_stage 0
Xrep_stagecas rd_stagecas rg_stagecas rs_stagecas vdd stage_cascode_replica
Vrs_stagecas rs_stagecas 0 0
Vrg_stagecas rg_stagecas rs_stagecas 0
Vrd_stagecas rd_stagecas rs_stagecas 0

.control
set wr_singlescale
set wr_vecnames

* record the supply and the interstage kind
op
let flag = v(cascoded)
set cascoded = $&flag
echo "vdd = $&v(vdd)" > margin_op.txt
echo "stage_cascoded = $&v(cascoded)" >> margin_op.txt

* set input DC 6.4u and I0 at i0_1mhz
alterparam i0_set = {i0_1mhz}
reset
alter Iin dc = 6.4u
op
echo "in_high.vr = $&v(xdut.r)" >> margin_op.txt
echo "in_high.a1 = $&v(iin)" >> margin_op.txt
echo "in_high.a2 = $&v(xdut.a2)" >> margin_op.txt
echo "in_high.b1 = $&v(xdut.b1)" >> margin_op.txt
echo "in_high.b2 = $&v(xdut.b2)" >> margin_op.txt
echo "in_high.x1 = $&v(xdut.x1)" >> margin_op.txt
echo "in_high.x2 = $&v(xdut.x2)" >> margin_op.txt
echo "in_high.o1 = $&v(xdut.o1)" >> margin_op.txt
if $cascoded > 0.5
echo "in_high.p2 = $&v(xdut.xinterstage.p2)" >> margin_op.txt
end
echo "in_high.d2_1 = $&v(xdut.xcell1.d2)" >> margin_op.txt
echo "in_high.d3_1 = $&v(xdut.xcell1.d3)" >> margin_op.txt
echo "in_high.d4_1 = $&v(xdut.xcell1.d4)" >> margin_op.txt
echo "in_high.d2_2 = $&v(xdut.xcell2.d2)" >> margin_op.txt
echo "in_high.d3_2 = $&v(xdut.xcell2.d3)" >> margin_op.txt
echo "in_high.d4_2 = $&v(xdut.xcell2.d4)" >> margin_op.txt
let vs = v(xdut.r)
let vg = v(xdut.b1) - v(xdut.r)
let vd = v(xdut.xcell1.d4) - v(xdut.r)
set vs_m4_1 = $&vs
set vg_m4_1 = $&vg
echo "in_high.m4_1.vds = $&vd" >> margin_op.txt
let vs = v(xdut.xcell1.d4)
let vg = v(iin) - v(xdut.xcell1.d4)
let vd = v(xdut.o1) - v(xdut.xcell1.d4)
set vs_mc4_1 = $&vs
set vg_mc4_1 = $&vg
echo "in_high.mc4_1.vds = $&vd" >> margin_op.txt
let vs = v(xdut.r)
let vg = v(xdut.b2) - v(xdut.r)
let vd = v(xdut.xcell2.d4) - v(xdut.r)
set vs_m4_2 = $&vs
set vg_m4_2 = $&vg
echo "in_high.m4_2.vds = $&vd" >> margin_op.txt
let vs = v(xdut.xcell2.d4)
let vg = v(xdut.a2) - v(xdut.xcell2.d4)
let vd = v(iout) - v(xdut.xcell2.d4)
set vs_mc4_2 = $&vs
set vg_mc4_2 = $&vg
echo "in_high.mc4_2.vds = $&vd" >> margin_op.txt
if $cascoded > 0.5
let vs = v(vdd)
let vg = v(xdut.o1) - v(vdd)
let vd = v(xdut.xinterstage.p2) - v(vdd)
set vs_mpo = $&vs
set vg_mpo = $&vg
echo "in_high.mpo.vds = $&vd" >> margin_op.txt
else
let vs = v(vdd)
let vg = v(xdut.o1) - v(vdd)
let vd = v(xdut.a2) - v(vdd)
set vs_mpo = $&vs
set vg_mpo = $&vg
echo "in_high.mpo.vds = $&vd" >> margin_op.txt
end
if $cascoded > 0.5
let vs = v(xdut.xinterstage.p2)
let vg = v(xdut.o1) - v(xdut.xinterstage.p2)
let vd = v(xdut.a2) - v(xdut.xinterstage.p2)
set vs_mpco = $&vs
set vg_mpco = $&vg
echo "in_high.mpco.vds = $&vd" >> margin_op.txt
end
let vs = v(vdd)
let vg = v(xdut.pb) - v(vdd)
let vd = v(xdut.b1) - v(vdd)
set vs_src_1 = $&vs
set vg_src_1 = $&vg
echo "in_high.src_1.vds = $&vd" >> margin_op.txt
let vs = v(vdd)
let vg = v(xdut.pb) - v(vdd)
let vd = v(xdut.b2) - v(vdd)
set vs_src_2 = $&vs
set vg_src_2 = $&vg
echo "in_high.src_2.vds = $&vd" >> margin_op.txt
* sweep each replica at the device's VGS
alter Vrs_quad dc = $vs_m4_1
alter Vrg_quad dc = $vg_m4_1
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_in_high_m4_1.txt id
alter Vrs_cascode dc = $vs_mc4_1
alter Vrg_cascode dc = $vg_mc4_1
dc Vrd_cascode 0 0.6 0.02
let id = i(Vrd_cascode)
wrdata margin_in_high_mc4_1.txt id
alter Vrs_quad dc = $vs_m4_2
alter Vrg_quad dc = $vg_m4_2
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_in_high_m4_2.txt id
alter Vrs_cascode dc = $vs_mc4_2
alter Vrg_cascode dc = $vg_mc4_2
dc Vrd_cascode 0 0.6 0.02
let id = i(Vrd_cascode)
wrdata margin_in_high_mc4_2.txt id
alter Vrs_stage dc = $vs_mpo
alter Vrg_stage dc = $vg_mpo
dc Vrd_stage 0 -0.6 -0.02
let id = i(Vrd_stage)
wrdata margin_in_high_mpo.txt id
if $cascoded > 0.5
alter Vrs_stagecas dc = $vs_mpco
alter Vrg_stagecas dc = $vg_mpco
dc Vrd_stagecas 0 -0.6 -0.02
let id = i(Vrd_stagecas)
wrdata margin_in_high_mpco.txt id
end
alter Vrs_source dc = $vs_src_1
alter Vrg_source dc = $vg_src_1
dc Vrd_source 0 -0.6 -0.02
let id = i(Vrd_source)
wrdata margin_in_high_src_1.txt id
alter Vrs_source dc = $vs_src_2
alter Vrg_source dc = $vg_src_2
dc Vrd_source 0 -0.6 -0.02
let id = i(Vrd_source)
wrdata margin_in_high_src_2.txt id

* set input DC 47n and I0 at i0_1mhz
alterparam i0_set = {i0_1mhz}
reset
alter Iin dc = 47n
op
echo "in_low.vr = $&v(xdut.r)" >> margin_op.txt
echo "in_low.a1 = $&v(iin)" >> margin_op.txt
echo "in_low.a2 = $&v(xdut.a2)" >> margin_op.txt
echo "in_low.b1 = $&v(xdut.b1)" >> margin_op.txt
echo "in_low.b2 = $&v(xdut.b2)" >> margin_op.txt
echo "in_low.x1 = $&v(xdut.x1)" >> margin_op.txt
echo "in_low.x2 = $&v(xdut.x2)" >> margin_op.txt
echo "in_low.o1 = $&v(xdut.o1)" >> margin_op.txt
if $cascoded > 0.5
echo "in_low.p2 = $&v(xdut.xinterstage.p2)" >> margin_op.txt
end
echo "in_low.d2_1 = $&v(xdut.xcell1.d2)" >> margin_op.txt
echo "in_low.d3_1 = $&v(xdut.xcell1.d3)" >> margin_op.txt
echo "in_low.d4_1 = $&v(xdut.xcell1.d4)" >> margin_op.txt
echo "in_low.d2_2 = $&v(xdut.xcell2.d2)" >> margin_op.txt
echo "in_low.d3_2 = $&v(xdut.xcell2.d3)" >> margin_op.txt
echo "in_low.d4_2 = $&v(xdut.xcell2.d4)" >> margin_op.txt
let vs = 0
let vg = v(ibias)
let vd = v(xdut.x1)
set vs_sink_1 = $&vs
set vg_sink_1 = $&vg
echo "in_low.sink_1.vds = $&vd" >> margin_op.txt
let vs = 0
let vg = v(ibias)
let vd = v(xdut.x2)
set vs_sink_2 = $&vs
set vg_sink_2 = $&vg
echo "in_low.sink_2.vds = $&vd" >> margin_op.txt
* sweep each replica at the device's VGS
alter Vrs_sink dc = $vs_sink_1
alter Vrg_sink dc = $vg_sink_1
dc Vrd_sink 0 0.6 0.02
let id = i(Vrd_sink)
wrdata margin_in_low_sink_1.txt id
alter Vrs_sink dc = $vs_sink_2
alter Vrg_sink dc = $vg_sink_2
dc Vrd_sink 0 0.6 0.02
let id = i(Vrd_sink)
wrdata margin_in_low_sink_2.txt id

* set input DC 0.5u and I0 at i0_low
alterparam i0_set = {i0_low}
reset
alter Iin dc = 0.5u
op
echo "i0_low.vr = $&v(xdut.r)" >> margin_op.txt
echo "i0_low.a1 = $&v(iin)" >> margin_op.txt
echo "i0_low.a2 = $&v(xdut.a2)" >> margin_op.txt
echo "i0_low.b1 = $&v(xdut.b1)" >> margin_op.txt
echo "i0_low.b2 = $&v(xdut.b2)" >> margin_op.txt
echo "i0_low.x1 = $&v(xdut.x1)" >> margin_op.txt
echo "i0_low.x2 = $&v(xdut.x2)" >> margin_op.txt
echo "i0_low.o1 = $&v(xdut.o1)" >> margin_op.txt
if $cascoded > 0.5
echo "i0_low.p2 = $&v(xdut.xinterstage.p2)" >> margin_op.txt
end
echo "i0_low.d2_1 = $&v(xdut.xcell1.d2)" >> margin_op.txt
echo "i0_low.d3_1 = $&v(xdut.xcell1.d3)" >> margin_op.txt
echo "i0_low.d4_1 = $&v(xdut.xcell1.d4)" >> margin_op.txt
echo "i0_low.d2_2 = $&v(xdut.xcell2.d2)" >> margin_op.txt
echo "i0_low.d3_2 = $&v(xdut.xcell2.d3)" >> margin_op.txt
echo "i0_low.d4_2 = $&v(xdut.xcell2.d4)" >> margin_op.txt
let vs = v(xdut.x1)
let vg = v(iin) - v(xdut.x1)
let vd = v(xdut.xcell1.d2) - v(xdut.x1)
set vs_m2_1 = $&vs
set vg_m2_1 = $&vg
echo "i0_low.m2_1.vds = $&vd" >> margin_op.txt
let vs = v(xdut.x2)
let vg = v(xdut.a2) - v(xdut.x2)
let vd = v(xdut.xcell2.d2) - v(xdut.x2)
set vs_m2_2 = $&vs
set vg_m2_2 = $&vg
echo "i0_low.m2_2.vds = $&vd" >> margin_op.txt
* sweep each replica at the device's VGS
alter Vrs_quad dc = $vs_m2_1
alter Vrg_quad dc = $vg_m2_1
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_low_m2_1.txt id
alter Vrs_quad dc = $vs_m2_2
alter Vrg_quad dc = $vg_m2_2
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_low_m2_2.txt id

* set input DC 0.5u and I0 at i0_1mhz
alterparam i0_set = {i0_1mhz}
reset
alter Iin dc = 0.5u
op
echo "i0_mid.vr = $&v(xdut.r)" >> margin_op.txt
echo "i0_mid.a1 = $&v(iin)" >> margin_op.txt
echo "i0_mid.a2 = $&v(xdut.a2)" >> margin_op.txt
echo "i0_mid.b1 = $&v(xdut.b1)" >> margin_op.txt
echo "i0_mid.b2 = $&v(xdut.b2)" >> margin_op.txt
echo "i0_mid.x1 = $&v(xdut.x1)" >> margin_op.txt
echo "i0_mid.x2 = $&v(xdut.x2)" >> margin_op.txt
echo "i0_mid.o1 = $&v(xdut.o1)" >> margin_op.txt
if $cascoded > 0.5
echo "i0_mid.p2 = $&v(xdut.xinterstage.p2)" >> margin_op.txt
end
echo "i0_mid.d2_1 = $&v(xdut.xcell1.d2)" >> margin_op.txt
echo "i0_mid.d3_1 = $&v(xdut.xcell1.d3)" >> margin_op.txt
echo "i0_mid.d4_1 = $&v(xdut.xcell1.d4)" >> margin_op.txt
echo "i0_mid.d2_2 = $&v(xdut.xcell2.d2)" >> margin_op.txt
echo "i0_mid.d3_2 = $&v(xdut.xcell2.d3)" >> margin_op.txt
echo "i0_mid.d4_2 = $&v(xdut.xcell2.d4)" >> margin_op.txt
let vs = v(xdut.x1)
let vg = v(iin) - v(xdut.x1)
let vd = v(xdut.xcell1.d2) - v(xdut.x1)
set vs_m2_1 = $&vs
set vg_m2_1 = $&vg
echo "i0_mid.m2_1.vds = $&vd" >> margin_op.txt
let vs = v(xdut.x2)
let vg = v(xdut.a2) - v(xdut.x2)
let vd = v(xdut.xcell2.d2) - v(xdut.x2)
set vs_m2_2 = $&vs
set vg_m2_2 = $&vg
echo "i0_mid.m2_2.vds = $&vd" >> margin_op.txt
* sweep each replica at the device's VGS
alter Vrs_quad dc = $vs_m2_1
alter Vrg_quad dc = $vg_m2_1
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_mid_m2_1.txt id
alter Vrs_quad dc = $vs_m2_2
alter Vrg_quad dc = $vg_m2_2
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_mid_m2_2.txt id

* set input DC 0.5u and I0 at i0_high
alterparam i0_set = {i0_high}
reset
alter Iin dc = 0.5u
op
echo "i0_top.vr = $&v(xdut.r)" >> margin_op.txt
echo "i0_top.a1 = $&v(iin)" >> margin_op.txt
echo "i0_top.a2 = $&v(xdut.a2)" >> margin_op.txt
echo "i0_top.b1 = $&v(xdut.b1)" >> margin_op.txt
echo "i0_top.b2 = $&v(xdut.b2)" >> margin_op.txt
echo "i0_top.x1 = $&v(xdut.x1)" >> margin_op.txt
echo "i0_top.x2 = $&v(xdut.x2)" >> margin_op.txt
echo "i0_top.o1 = $&v(xdut.o1)" >> margin_op.txt
if $cascoded > 0.5
echo "i0_top.p2 = $&v(xdut.xinterstage.p2)" >> margin_op.txt
end
echo "i0_top.d2_1 = $&v(xdut.xcell1.d2)" >> margin_op.txt
echo "i0_top.d3_1 = $&v(xdut.xcell1.d3)" >> margin_op.txt
echo "i0_top.d4_1 = $&v(xdut.xcell1.d4)" >> margin_op.txt
echo "i0_top.d2_2 = $&v(xdut.xcell2.d2)" >> margin_op.txt
echo "i0_top.d3_2 = $&v(xdut.xcell2.d3)" >> margin_op.txt
echo "i0_top.d4_2 = $&v(xdut.xcell2.d4)" >> margin_op.txt
let vs = v(xdut.x1)
let vg = v(iin) - v(xdut.x1)
let vd = v(xdut.xcell1.d2) - v(xdut.x1)
set vs_m2_1 = $&vs
set vg_m2_1 = $&vg
echo "i0_top.m2_1.vds = $&vd" >> margin_op.txt
let vs = v(xdut.x2)
let vg = v(xdut.a2) - v(xdut.x2)
let vd = v(xdut.xcell2.d2) - v(xdut.x2)
set vs_m2_2 = $&vs
set vg_m2_2 = $&vg
echo "i0_top.m2_2.vds = $&vd" >> margin_op.txt
let vs = v(xdut.xcell1.d2)
let vg = v(xdut.b1) - v(xdut.xcell1.d2)
let vd = v(vdd) - v(xdut.xcell1.d2)
set vs_mc2_1 = $&vs
set vg_mc2_1 = $&vg
echo "i0_top.mc2_1.vds = $&vd" >> margin_op.txt
let vs = 0
let vg = v(ibias)
let vd = v(xdut.x1)
set vs_sink_1 = $&vs
set vg_sink_1 = $&vg
echo "i0_top.sink_1.vds = $&vd" >> margin_op.txt
let vs = 0
let vg = v(ibias)
let vd = v(xdut.x2)
set vs_sink_2 = $&vs
set vg_sink_2 = $&vg
echo "i0_top.sink_2.vds = $&vd" >> margin_op.txt
* sweep each replica at the device's VGS
alter Vrs_quad dc = $vs_m2_1
alter Vrg_quad dc = $vg_m2_1
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_top_m2_1.txt id
alter Vrs_quad dc = $vs_m2_2
alter Vrg_quad dc = $vg_m2_2
dc Vrd_quad 0 0.6 0.02
let id = i(Vrd_quad)
wrdata margin_i0_top_m2_2.txt id
alter Vrs_cascode dc = $vs_mc2_1
alter Vrg_cascode dc = $vg_mc2_1
dc Vrd_cascode 0 0.6 0.02
let id = i(Vrd_cascode)
wrdata margin_i0_top_mc2_1.txt id
alter Vrs_sink dc = $vs_sink_1
alter Vrg_sink dc = $vg_sink_1
dc Vrd_sink 0 0.6 0.02
let id = i(Vrd_sink)
wrdata margin_i0_top_sink_1.txt id
alter Vrs_sink dc = $vs_sink_2
alter Vrg_sink dc = $vg_sink_2
dc Vrd_sink 0 0.6 0.02
let id = i(Vrd_sink)
wrdata margin_i0_top_sink_2.txt id
.endc
.end
