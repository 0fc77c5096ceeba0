* Tau Cell low-pass: response and supply at 21 settings of I0 from the lowest to the highest, input DC 0.5 uA
.param i0_set = {i0_1mhz}
.csparam i0_from = {i0_low}
.csparam i0_to = {i0_high}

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

* step I0 in equal ratios, each setting its 27 C value
let step = 0
while step < 21
  let i0 = i0_from * (i0_to / i0_from) ^ (step / 20)
  set tag = $&step
  alterparam i0_set = $&i0
  reset
  op
  let idd = -i(Vdd) * 1e6
  echo "sweep_i0_{$tag} = $&i0"
  echo "sweep_idd_ua_{$tag} = $&idd"
  ac dec 50 10 100meg
  let gain = db(i(Vout))
  wrdata sweep_{$tag}.txt gain
  let step = step + 1
end
.endc
.end
