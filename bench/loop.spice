* cusp-exg loop: loop gain at the OTA output by double injection, in every loop state
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 settle_high=1 probe_v=1 probe_i=0

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {settle_high*vdd}

* SIGNAL
vsig_p psig body dc 0
vsig_n nsig body dc 0

* PROBE
* The fixture's vprobe injects voltage in series with the OTA output and iprobe
* injects current into its driving side; the two runs give the return ratio.
iprobe 0 ota_out dc 0 ac {probe_i}
.nodeset v(xdut.xp)=0.48 v(xdut.xm)=0.48 v(out)=0.50 v(xdut.xref.nbias)=0.2 v(xdut.xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
* States: ADC connected or open, with settle_n high and low.
foreach state adc open settle settle_open
  strcmp open_adc $state open
  strcmp open_settle $state settle_open
  if $open_adc = 0 | $open_settle = 0
    alterparam adc_r=1e9
  else
    alterparam adc_r=1k
  end
  strcmp low_settle $state settle
  if $low_settle = 0 | $open_settle = 0
    alterparam settle_high=0
  else
    alterparam settle_high=1
  end
  alterparam probe_v=1
  alterparam probe_i=0
  reset
  op
  let ref_v = v(xdut.xref.nres)
  let guard = (ref_v gt 36m) & (abs(v(xdut.xm) - v(xdut.xp)) lt 5m) & (abs(v(out) - v(vcm)) lt 0.15)
  echo "op_guard_detail $state ref_v $&ref_v xp $&v(xdut.xp) xm $&v(xdut.xm) out $&v(out) vcm $&v(vcm)"
  if guard
    ac dec 20 1 100meg
    wrdata loop_{$state}_v.txt v(ota_out) v(out)
    alterparam probe_v=0
    alterparam probe_i=1
    reset
    ac dec 20 1 100meg
    let i_forward = -i(vprobe)
    wrdata loop_{$state}_i.txt i_forward
  else
    echo "operating point out of place in state $state: no data"
  end
end
.endc
.end
