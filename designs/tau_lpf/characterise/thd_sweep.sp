* Tau Cell low-pass: distortion against signal amplitude, input DC 0.5 uA, 100 kHz
.param i0_set = {i0_1mhz}
.param f0 = 100k
.csparam iin_dc = {iin_dc}
.csparam f0 = {f0}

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

* step the amplitude from 2 to 98 % of the input DC
compose fractions values 0.02 0.05 0.115 0.2 0.3 0.4 0.5 0.6 0.7 0.8 0.9 0.98
echo "iin_dc = $&iin_dc" > thd_sweep_amplitudes.txt
let step = 0
while step < length(fractions)
  let amplitude = fractions[step] * iin_dc
  alter @Iin[sin] = [ $&iin_dc $&amplitude $&f0 ]

  * settle five periods, then keep five on a uniform 10 ns grid
  tran 10n 100u 0 10n
  linearize
  let iout = -i(Vout)
  set file = thd_sweep_{$&step}.txt
  wrdata $file iout
  echo "amplitude_$&step = $&amplitude" >> thd_sweep_amplitudes.txt
  let step = step + 1
end
.endc
.end
