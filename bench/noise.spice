* cusp-exg noise: input-referred noise from 0.5 Hz to 10 kHz
.include bench/fixture.spice
* The electrode resistors are noiseless here, so the figure is the channel's own.
.param electrode_noise=0 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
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
  ac lin 1 1k 1k
  let midband = mag(v(out))
  set midband = "$&midband"
  noise v(out) vsig_p dec 20 0.5 10k 1
  setplot noise2
  let vn_uvrms = 1e6 * onoise_total / $midband
  let midband_gain = $midband
  set filetype=ascii
  write noise_devices.raw
  echo "vn_uvrms = $&vn_uvrms"
  setplot noise1
  set wr_singlescale
  set wr_vecnames
  let input_density = onoise_spectrum / $midband
  wrdata noise_spectrum.txt input_density
else
  echo "operating point out of place: no figure"
end
.endc
.end
