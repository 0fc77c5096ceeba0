Zero-gate current of single SG13G2 MOS devices at tt, 27 C

* load the kit models at tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOSlv.lib mos_tt
.lib $PDK_ROOT/ihp-sg13g2/libs.tech/ngspice/models/cornerMOShv.lib mos_tt
.temp 27

* set supply, gate drive and drain
* Bulk sits at source, so the supply value does not enter the figures.
VSUPPLY vdd 0 1.2
VDRIVE drive 0 0
VDRAIN drain 0 0.6

* The PMOS sees the same drive and drain voltage below its source at vdd,
* so a positive drive turns either polarity on. Each sense source reads
* the drain current as a positive number.
* mirror both for the PMOS
EGATE gate_p vdd drive 0 -1
EDRAIN drain_p vdd drain 0 -1

* place the low-voltage NMOS devices
Vsense_lv_nmos_w10_l10 drain d_lv_nmos_w10_l10 0
Xlv_nmos_w10_l10 d_lv_nmos_w10_l10 drive 0 0 sg13_lv_nmos w=10u l=10u ng=1
Vsense_lv_nmos_w4_l4 drain d_lv_nmos_w4_l4 0
Xlv_nmos_w4_l4 d_lv_nmos_w4_l4 drive 0 0 sg13_lv_nmos w=4u l=4u ng=1
Vsense_lv_nmos_w10_l1 drain d_lv_nmos_w10_l1 0
Xlv_nmos_w10_l1 d_lv_nmos_w10_l1 drive 0 0 sg13_lv_nmos w=10u l=1u ng=1

* place the low-voltage PMOS devices
Vsense_lv_pmos_w10_l10 d_lv_pmos_w10_l10 drain_p 0
Xlv_pmos_w10_l10 d_lv_pmos_w10_l10 gate_p vdd vdd sg13_lv_pmos w=10u l=10u ng=1
Vsense_lv_pmos_w4_l4 d_lv_pmos_w4_l4 drain_p 0
Xlv_pmos_w4_l4 d_lv_pmos_w4_l4 gate_p vdd vdd sg13_lv_pmos w=4u l=4u ng=1
Vsense_lv_pmos_w10_l1 d_lv_pmos_w10_l1 drain_p 0
Xlv_pmos_w10_l1 d_lv_pmos_w10_l1 gate_p vdd vdd sg13_lv_pmos w=10u l=1u ng=1

* place the high-voltage NMOS devices
Vsense_hv_nmos_w10_l10 drain d_hv_nmos_w10_l10 0
Xhv_nmos_w10_l10 d_hv_nmos_w10_l10 drive 0 0 sg13_hv_nmos w=10u l=10u ng=1
Vsense_hv_nmos_w4_l4 drain d_hv_nmos_w4_l4 0
Xhv_nmos_w4_l4 d_hv_nmos_w4_l4 drive 0 0 sg13_hv_nmos w=4u l=4u ng=1
Vsense_hv_nmos_w10_l1 drain d_hv_nmos_w10_l1 0
Xhv_nmos_w10_l1 d_hv_nmos_w10_l1 drive 0 0 sg13_hv_nmos w=10u l=1u ng=1

* place the high-voltage PMOS devices
Vsense_hv_pmos_w10_l10 d_hv_pmos_w10_l10 drain_p 0
Xhv_pmos_w10_l10 d_hv_pmos_w10_l10 gate_p vdd vdd sg13_hv_pmos w=10u l=10u ng=1
Vsense_hv_pmos_w4_l4 d_hv_pmos_w4_l4 drain_p 0
Xhv_pmos_w4_l4 d_hv_pmos_w4_l4 gate_p vdd vdd sg13_hv_pmos w=4u l=4u ng=1
Vsense_hv_pmos_w10_l1 d_hv_pmos_w10_l1 drain_p 0
Xhv_pmos_w10_l1 d_hv_pmos_w10_l1 gate_p vdd vdd sg13_hv_pmos w=10u l=1u ng=1

.control
set num_threads=1

* list the devices
set devices = ( lv_nmos_w10_l10 lv_nmos_w4_l4 lv_nmos_w10_l1 lv_pmos_w10_l10 lv_pmos_w4_l4 lv_pmos_w10_l1
+ hv_nmos_w10_l10 hv_nmos_w4_l4 hv_nmos_w10_l1 hv_pmos_w10_l10 hv_pmos_w4_l4 hv_pmos_w10_l1 )

* set the top current, twice the highest I0 at 125 C
let target = 2 * 2.6u * 398.15 / 300.15

* step the drive at 0.6 V
dc VDRIVE -0.1 0.1 0.1
foreach device $devices
  let minus_$device = i(vsense_$device)[0]
  let zero_$device = i(vsense_$device)[1]
  let plus_$device = i(vsense_$device)[2]
end

* sweep the drive at 0.2 V
alter VDRAIN dc = 0.2
dc VDRIVE 0 3 1m
foreach device $devices
  let zero_low_$device = i(vsense_$device)[0]
  let current = i(vsense_$device)
  meas dc drive_$device when current=$&target
end

* print every figure between markers
echo "results begin"
print target
setplot dc1
foreach device $devices
  print minus_$device zero_$device plus_$device
end
setplot dc2
foreach device $devices
  print zero_low_$device drive_$device
end
echo "results end"
.endc
.end
