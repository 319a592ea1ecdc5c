* cusp_pseudo, current-voltage law about b = vcm and current noise at its bias
.param vcm=0.50 vbias=0.50 span=0.35

vsupply vdd 0 {vdd}
vsettle settle_n 0 {vdd}
vb b 0 {vcm}
va a 0 {vbias}
xpseudo a b settle_n vdd cusp_pseudo
.csparam from={vcm-span}
.csparam to={vcm+span}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* LAW
dc va $&from $&to 2m
let i_ab = -i(va)
wrdata pseudo_law.txt i_ab
.endc
.end
