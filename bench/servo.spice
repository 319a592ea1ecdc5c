* cusp-exg servo: loop gain of the tune servo by double injection at the replica follower's sink
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0 probe_i=0 servo_v=1 servo_i=0

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
vsig_p psig body dc 0
vsig_n nsig body dc 0

* PROBE
* The command that runs this deck moves the gates of cusp_ref's replica sink from vtune to
* vtune_sink. vservo injects voltage in series with them and iservo injects current into vtune.
vservo xdut.xref.vtune_sink xdut.vtune dc 0 ac {servo_v}
iservo 0 xdut.vtune dc 0 ac {servo_i}
.nodeset v(xdut.xp)=0.48 v(xdut.xm)=0.48 v(out)=0.50 v(xdut.xref.nbias)=0.2 v(xdut.xref.pbias)={vdd-0.4}

.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
set wr_singlescale
set wr_vecnames
op
let ref_v = v(xdut.xref.nres)
let guard = (ref_v gt 36m) & (abs(v(xdut.xm) - v(xdut.xp)) lt 5m) & (abs(v(out) - v(vcm)) lt 0.15)
echo "op_guard_detail ref_v $&ref_v xp $&v(xdut.xp) xm $&v(xdut.xm) out $&v(out) vtune $&v(xdut.vtune)"
if guard
  let vtune_mv = 1e3 * v(xdut.vtune)
  echo "vtune_mv = $&vtune_mv"
  ac dec 20 1 10meg
  wrdata loop_servo_v.txt v(xdut.vtune) v(xdut.xref.vtune_sink)
  alterparam servo_v=0
  alterparam servo_i=1
  reset
  ac dec 20 1 10meg
  let i_forward = -i(vservo)
  wrdata loop_servo_i.txt i_forward
else
  echo "operating point out of place: no data"
end
.endc
.end
