* Example mirror: output current over input current, the output held at the diode's voltage
.param iref = 2u
.csparam iref = {iref}

Vdd vdd 0 {vdd}
Iin vdd in {iref}
Xmirror in out 0 my_mirror
Ehold hold 0 in 0 1
Vout hold out 0

.control
op
let ratio = i(Vout) / iref
echo "ratio = $&ratio"
.endc
.end
