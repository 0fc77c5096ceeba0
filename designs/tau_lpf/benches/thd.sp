* Tau Cell low-pass: distortion at 11.5 % signal-to-DC ratio, input DC 0.5 uA, 100 kHz
.param i0_set = {i0_1mhz}
.param f0 = 100k

* supply, input, references and load
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Iin sig iin dc {iin_dc} sin({iin_dc} {0.115 * iin_dc} {f0})
Bbias vdd ibias I = {i0_set} * (temper + 273.15) / 300.15
Iref vdd iref dc {iref}
Vload vload 0 {vdd}
Xload load vload out_load
Vout load iout 0

Xdut vdd 0 iin iout ibias iref tau_lpf

.control
set wr_singlescale
set wr_vecnames

* settle five periods, then keep five on a uniform 10 ns grid
tran 10n 100u 0 10n
linearize
let iout = -i(Vout)
wrdata thd.txt iout
.endc
.end
