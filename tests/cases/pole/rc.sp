pole study stand-in: 10 uS and 1 pF at x1, a pole at 1.5915 MHz
.param i0_set = 250n
.temp 85

* bias, scaled PTAT as the benches scale I0
Bbias 0 ibias I = {i0_set} * (temper + 273.15) / 300.15
Rbias ibias 0 1k

* drive x1 from the input through a transconductance
Iin 0 a dc 0 ac 1
Ra a 0 100k
Xdut a cell
.subckt cell a
Gin 0 x1 a 0 10u
Rx x1 0 100k
Rr r 0 1k
Cx x1 0 1p
.ends

* inject into x1, without DC
Ix 0 xdut.x1 dc 0 ac 0

* hold the input and r at AC while x1 is driven
Chold_a a 0 1f
Chold_r xdut.r 0 1f

* drive four 125 fF units alone, top plate to ground
.subckt tau_caps_unit top bottom
C0 top bottom 125f
.ends
Vmim mim 0 dc 0 ac 0
Xmim_1 mim 0 tau_caps_unit
Xmim_2 mim 0 tau_caps_unit
Xmim_3 mim 0 tau_caps_unit
Xmim_4 mim 0 tau_caps_unit

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* record I0 and the temperature of the run
op
let i0 = @bbias[i] * 1e6
echo "i0_ua = $&i0" > pole_op.txt
echo "temp_c = $&@bbias[temp]" >> pole_op.txt
echo "x1_dc_v = $&v(xdut.x1)"

* write x1 against the input current
ac dec 50 10 100meg
let gain = db(v(xdut.x1))
wrdata pole_x.txt gain

* write the admittance at x1 from 1 A injected there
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

* write the susceptance of the units at 1 V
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
