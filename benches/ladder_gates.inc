* switch gate levels of the swept code

* A plain binary sweep converges here, because no inverter sits between the
* code and the gates.
Vindex index 0 0
.func bit(x, k) = floor((x + 0.5)/pow(2, k)) - 2*floor((x + 0.5)/pow(2, k + 1))
Bs0 s0 0 V={vdd}*bit(v(index), 0)
Bs1 s1 0 V={vdd}*bit(v(index), 1)
Bs2 s2 0 V={vdd}*bit(v(index), 2)
Bs3 s3 0 V={vdd}*bit(v(index), 3)
Bs4 s4 0 V={vdd}*bit(v(index), 4)
Bs5 s5 0 V={vdd}*bit(v(index), 5)
Bs6 s6 0 V={vdd}*bit(v(index), 6)
Bs7 s7 0 V={vdd}*bit(v(index), 7)
Bsb0 sb0 0 V={vdd}*(1 - bit(v(index), 0))
Bsb1 sb1 0 V={vdd}*(1 - bit(v(index), 1))
Bsb2 sb2 0 V={vdd}*(1 - bit(v(index), 2))
Bsb3 sb3 0 V={vdd}*(1 - bit(v(index), 3))
Bsb4 sb4 0 V={vdd}*(1 - bit(v(index), 4))
Bsb5 sb5 0 V={vdd}*(1 - bit(v(index), 5))
Bsb6 sb6 0 V={vdd}*(1 - bit(v(index), 6))
Bsb7 sb7 0 V={vdd}*(1 - bit(v(index), 7))
