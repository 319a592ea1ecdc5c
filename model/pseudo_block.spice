* cusp_pseudo, current-voltage law about b = vcm and current noise at its bias
.param vcm=0.50 vbias=0.50 span=0.35

vsupply vdd 0 {vdd}
vsettle settle_n 0 {vdd}
vb b 0 {vcm}
va a 0 {vbias}
* REFERENCE FOR THE TUNE
* The channel's reference gives vtune, with vcm at b.
xref vdd 0 ibias vcasc vtune b cusp_ref
xbias_load ibias ibias 0 0 sg13_lv_nmos w=2u l=4u ng=2 m=1
xpseudo a b settle_n vdd vtune cusp_pseudo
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
