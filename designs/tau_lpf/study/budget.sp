* Tau Cell low-pass: cutoff at the 1 MHz and the extreme settings of I0 with capacitance added on O1, A2 and IIN
.param i0_set = {i0_1mhz}

* added capacitance in fF
.param c_o1 = 0
.param c_a2 = 0
.param c_iin = 0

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

* wiring of the nets whose poles follow the input DC
* A misspelt inner node becomes a new node of its own, so the control section prints the DC of O1 and A2.
Cadd_o1 xdut.o1 0 {c_o1 * 1e-15}
Cadd_a2 xdut.a2 0 {c_a2 * 1e-15}
Cadd_iin iin 0 {c_iin * 1e-15}

.control
set wr_singlescale
set wr_vecnames

* print the added capacitance and the DC of the nets
op
let added_o1 = @cadd_o1[capacitance] * 1e15
let added_a2 = @cadd_a2[capacitance] * 1e15
let added_iin = @cadd_iin[capacitance] * 1e15
echo "added_o1_ff = $&added_o1"
echo "added_a2_ff = $&added_a2"
echo "added_iin_ff = $&added_iin"
echo "o1_dc_v = $&v(xdut.o1)"
echo "a2_dc_v = $&v(xdut.a2)"

* write the 1 MHz setting as the reference, also as ac.txt for the ac post
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata tune_ref.txt gain
wrdata ac.txt gain

* write the lowest setting, which the tune post reads as well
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
