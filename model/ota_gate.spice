* cusp_ota input current against the common mode
.param level=0.50

vsupply vdd 0 {vdd}
vvcm vcm 0 dc {level}
xref vdd 0 ibias vcasc vtune vcm cusp_ref
xota vdd 0 plus minus out ibias vcasc cusp_ota
vout out 0 dc {level}

* A femtoampere current through a voltage source is below the solver's current
* tolerance, so each input is fed through 10 Gohm and its current read as the drop.
vin feed 0 dc 0.5
rplus feed plus 10g
rminus feed minus 10g

.control
set num_threads=1
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
* The sweep starts at the operating level and runs down: from 0.2 V up, the first point's
* operating point fails at ss_cold on the extracted core.
dc vin 0.56 0.2 -5m
let v_minus = v(minus)
let i_minus = (v(feed) - v(minus)) / 10g
let i_plus = (v(feed) - v(plus)) / 10g
wrdata ota_gate.txt v_minus i_minus i_plus
.endc
.end
