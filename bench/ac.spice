* cusp-exg ac: differential gain, upper and lower band edges
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
* 1 V differential, split evenly about the body
vsig_p psig body dc 0 ac 0.5
vsig_n nsig body dc 0 ac -0.5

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
  ac dec 20 0.001 10meg
  meas ac gain_db find vdb(out) at=1k
  let phase = 180 / pi * cph(v(out))
  meas ac phase_deg find phase at=1k
  let cut = gain_db - 3
  meas ac f_high_hz when vdb(out)=cut fall=last
  meas ac f_low_hz when vdb(out)=cut rise=1
  let gain_curve = vdb(out)
  set wr_singlescale
  set wr_vecnames
  wrdata gain_curve.txt gain_curve phase
else
  echo "operating point out of place: no figure"
end
.endc
.end
