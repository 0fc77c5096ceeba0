* Tau Cell low-pass: supply current at input DC 6.4 uA and the highest setting of I0
.param i0_set = {i0_high}

* supply, input, references and load
Vdd vdd 0 {vdd}
Vsig sig 0 {vdd}
Iin sig iin dc 6.4u
Bbias vdd ibias I = {i0_set} * (temper + 273.15) / 300.15
Iref vdd iref dc {iref}
Vload vload 0 {vdd}
Xload load vload out_load
Vout load iout 0

Xdut vdd 0 iin iout ibias iref tau_lpf

.control
* count the supply with IBIAS and IREF, which it feeds, but not the input or the load
op
let idd = -i(Vdd) * 1e6
echo "idd_ua = $&idd"

* count the output current as well, which the load draws from its own source
let idd_output = idd - i(Vload) * 1e6
echo "idd_with_output_ua = $&idd_output"
.endc
.end
