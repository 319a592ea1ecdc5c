* cusp-exg cmrr: common-mode rejection at 50 Hz, body against differential drive
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0 differential_ac=1

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
vsig_p psig body dc 0 ac {differential_ac/2}
vsig_n nsig body dc 0 ac {-differential_ac/2}

.nodeset v(xdut.xp)=0.48 v(xdut.xm)=0.48 v(out)=0.50 v(xdut.xref.nbias)=0.2 v(xdut.xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
op
let ref_v = v(xdut.xref.nres)
let guard = (ref_v gt 36m) & (abs(v(xdut.xm) - v(xdut.xp)) lt 5m) & (abs(v(out) - v(vcm)) lt 0.15)
echo "op_guard_detail ref_v $&ref_v xp $&v(xdut.xp) xm $&v(xdut.xm) out $&v(out) vcm $&v(vcm)"
if guard
  ac lin 1 50 50
  let differential = mag(v(out))
  set differential = "$&differential"
  alterparam differential_ac=0
  alterparam body_ac=1
  reset
  ac lin 1 50 50
  let common = mag(v(out))
  let cmrr_db = 20 * log10($differential / common)
  echo "cmrr_db = $&cmrr_db"
else
  echo "operating point out of place: no figure"
end
.endc
.end
