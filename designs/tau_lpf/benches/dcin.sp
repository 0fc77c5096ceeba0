* Tau Cell low-pass: gain and cutoff over the input DC, 1 MHz setting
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

* step the input DC from 47 nA to 6.4 uA
alter Iin dc = 47n
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_0.txt gain

alter Iin dc = 100n
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_1.txt gain

alter Iin dc = 200n
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_2.txt gain

alter Iin dc = 400n
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_3.txt gain

alter Iin dc = 800n
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_4.txt gain

alter Iin dc = 1.6u
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_5.txt gain

alter Iin dc = 3.2u
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_6.txt gain

alter Iin dc = 5u
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_7.txt gain

alter Iin dc = 6.4u
op
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata dcin_8.txt gain
.endc
.end
