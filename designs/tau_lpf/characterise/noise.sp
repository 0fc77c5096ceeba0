* Tau Cell low-pass: output noise current at the 1 MHz setting, input DC 0.5 uA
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

* ngspice takes the noise output as a node voltage, so a noiseless 1 ohm CCVS turns the current in Vout into
* v(sense), and every density below in V^2/Hz is that of the output current in A^2/Hz
Hsense sense 0 Vout 1

* keep the drain current of every device for the operating point
.options savecurrents

.control
set wr_singlescale
set wr_vecnames
set sqrnoise

* write the operating point
op
print all > noise_op.txt

* write the response for the cutoff
ac dec 50 10 100meg
let gain = db(i(Vout))
wrdata noise_ac.txt gain

* write the output noise density
noise v(sense) Iin dec 50 10 100meg
setplot noise1
wrdata noise.txt onoise_spectrum

* write the share of every device at 100 kHz
noise v(sense) Iin lin 1 100k 100k 1
setplot noise3
print all > noise_devices.txt
.endc
.end
