* Current ratio of the library mirrors, each output held at its diode's voltage
.param iref = 2u
.csparam iref = {iref}

Vdd vdd 0 {vdd}

* NMOS 2:1, the diode two units and the output one
Iin21 vdd in21 {iref}
Xm21 in21 out21 0 nmirror_21
Eout21 hold21 0 in21 0 1
Vout21 hold21 out21 0

* NMOS 1:3 of minimum units
Iinmin vdd inmin {iref}
Xmmin inmin outmin 0 nmirror_min
Eoutmin holdmin 0 inmin 0 1
Voutmin holdmin outmin 0

* PMOS 1:1 of wide units
Iinwide inwide 0 {iref}
Xmwide inwide outwide vdd pmirror_wide
Eoutwide holdwide 0 inwide 0 1
Voutwide outwide holdwide 0

.control
op
let ratio21 = i(Vout21) / iref
let ratiomin = i(Voutmin) / iref
let ratiowide = i(Voutwide) / iref
echo "ratio_21 = $&ratio21"
echo "ratio_min = $&ratiomin"
echo "ratio_wide = $&ratiowide"
.endc
.end
