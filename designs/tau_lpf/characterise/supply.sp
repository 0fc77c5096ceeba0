* Tau Cell low-pass: supply current at the nine input steps of the dcin bench, 1 MHz setting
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

.control
* step the input DC as the dcin bench does, counting VDD with IBIAS and IREF
let step = 0
foreach input 47n 100n 200n 400n 800n 1.6u 3.2u 5u 6.4u
  set tag = $&step
  alter Iin dc = $input
  op
  let idd = -i(Vdd) * 1e6
  let idd_output = idd - i(Vload) * 1e6
  let current = @iin[dc]
  echo "supply_in_{$tag} = $&current"
  echo "supply_idd_ua_{$tag} = $&idd"
  echo "supply_idd_with_output_ua_{$tag} = $&idd_output"
  let step = step + 1
end
.endc
.end
