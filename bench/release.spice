* cusp-exg release: gain just after settle_n is released, inputs still at vcm
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
* settle_n starts low, so the operating point has xp at vcm and xm at out, and
* rises at 200 us; the pseudo-resistors then take seconds to move the inputs.
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc 0 pwl(0 0 200u 0 201u {vdd})

* SIGNAL
vsig_p psig body dc 0 sin(0 0.5m 1k)
vsig_n nsig body dc 0 sin(0 -0.5m 1k)

.nodeset v(xdut.xp)=0.50 v(xdut.xm)=0.50 v(out)=0.50 v(xdut.xref.nbias)=0.2 v(xdut.xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
option method=gear
op
let ref_v = v(xdut.xref.nres)
let guard = (ref_v gt 36m) & (abs(v(xdut.xm) - v(xdut.xp)) lt 5m) & (abs(v(out) - v(vcm)) lt 0.15)
echo "op_guard_detail ref_v $&ref_v xp $&v(xdut.xp) xm $&v(xdut.xm) out $&v(out) vcm $&v(vcm)"
if guard
  tran 2u 4m 0.9m 2u
  set wr_singlescale
  set wr_vecnames
  wrdata tone.txt v(psig) v(nsig) v(out)
else
  echo "operating point out of place: no figure"
end
.endc
.end
