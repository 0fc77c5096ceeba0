* Tau Cell low-pass: pole of cell 1 against gms and the capacitance at X1, 1 MHz setting, input DC 0.5 uA
.param i0_set = {i0_1mhz}

* supply, input, references and load
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Iin sig iin dc {iin_dc} ac 1
Bbias vdd ibias I = {i0_set} * (temper + 273.15) / 300.15
Iref vdd iref dc {iref}
Vload vload 0 {vdd}
Xload load vload out_load
Vout load iout 0

Xdut vdd 0 iin iout ibias iref tau_lpf

* inject into X1 of the filter, without DC so that the operating point stays
* A misspelt inner node makes a new, unconnected node, which ngspice reads as 1 S with no susceptance, and the post
* refuses its capacitance of zero.
Ix 0 xdut.x1 dc 0 ac 0

* hold A and R at AC while X1 is driven, so that the admittance is that of X1 alone
* They start at 1 fF, far below the capacitance of either node, and become 1 F for that sweep only.
Chold_a iin 0 1f
Chold_r xdut.r 0 1f

* drive four MIM units alone, top plate to ground
Vmim mim 0 dc 0 ac 0
Xmim_1 mim 0 tau_caps_unit
Xmim_2 mim 0 tau_caps_unit
Xmim_3 mim 0 tau_caps_unit
Xmim_4 mim 0 tau_caps_unit

.control
set wr_singlescale
set wr_vecnames

* record I0 and the temperature of the run
op
let i0 = @bbias[i] * 1e6
echo "i0_ua = $&i0" > pole_op.txt
echo "temp_c = $&@bbias[temp]" >> pole_op.txt
echo "x1_dc_v = $&v(xdut.x1)"

* write X1 against the input current
ac dec 50 10 100meg
let gain = db(v(xdut.x1))
wrdata pole_x.txt gain

* write the admittance at X1 from 1 A injected there
alter Iin ac = 0
alter Ix ac = 1
alter Chold_a 1
alter Chold_r 1
op
echo "x1_dc_injected_v = $&v(xdut.x1)"
ac dec 50 10 100meg
let admittance = 1 / v(xdut.x1)
let conductance = real(admittance)
let susceptance = imag(admittance)
wrdata pole_y.txt conductance susceptance

* write the susceptance of the MIM units at 1 V
* ngspice counts a source's current into its + node, so the current into the units is -i(Vmim)
alter Ix ac = 0
alter Chold_a 1f
alter Chold_r 1f
alter Vmim ac = 1
op
ac dec 50 10 100meg
let susceptance = imag(-i(Vmim))
wrdata pole_mim.txt susceptance
.endc
.end
