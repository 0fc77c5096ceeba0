wrdata format probe
* two buffered RC poles at 5 kHz, and a current into a 0 V source
vin in 0 dc 0 ac 1 sin(0 1 100k)
r1 in n1 10k
c1 n1 0 3.1831n
e1 b1 0 n1 0 1
r2 b1 n2 10k
c2 n2 0 3.1831n
e2 b2 0 n2 0 1
rout b2 load 1k
vload load 0 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* write a real AC response in dB
ac dec 10 10 1meg
let gain = db(i(vload))
let phase = ph(i(vload))
wrdata ac.txt gain phase

* write a complex vector, which repeats its name
wrdata complex.txt gain i(vload)

* write without a single scale, which repeats the frequency
unset wr_singlescale
wrdata unscaled.txt gain phase
set wr_singlescale

* write without the header
unset wr_vecnames
wrdata unnamed.txt gain
set wr_vecnames

* write a short transient on a uniform grid
tran 1u 20u
linearize i(vload)
let iout = i(vload)
wrdata tran.txt iout
.endc
.end
