* cusp-exg tran: 2 mVpp at 1 kHz through the electrodes, gain of the whole channel
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
* 2 mVpp differential on top of the electrode offsets
vsig_p psig body dc 0 sin(0 0.5m 1k)
vsig_n nsig body dc 0 sin(0 -0.5m 1k)

.nodeset v(xdut.xp)=0.48 v(xdut.xm)=0.48 v(out)=0.50 v(xdut.xref.nbias)=0.2 v(xdut.xref.pbias)={vdd-0.4}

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
  tran 2u 5m 2.9m 2u
  set wr_singlescale
  set wr_vecnames
  wrdata tone.txt v(psig) v(nsig) v(out)
else
  echo "operating point out of place: no figure"
end
.endc
.end
