* Tau Cell low-pass: cutoff at the lowest and highest setting of I0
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

.control
set wr_singlescale
set wr_vecnames

* write the 1 MHz setting as the reference
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata tune_ref.txt gain

* write the lowest setting
alterparam i0_set = {i0_low}
reset
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata tune_low.txt gain

* write the highest setting
alterparam i0_set = {i0_high}
reset
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata tune_high.txt gain
.endc
.end
