* cusp-exg thd: 20 mVpp at 1 kHz, distortion and output range at the settled mean
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0
.param signal=0 out_start=0.5 xm_start=0.5 swing=0 inner1_start=0.5 inner2_start=0.5 well_start=0.5

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
vsig_p psig body dc 0 sin(0 {5m*signal} 1k) ac 0.5
vsig_n nsig body dc 0 sin(0 {-5m*signal} 1k) ac -0.5

* REPLICAS
* The replicas' wells follow the channel's vtune through a bench buffer, which keeps their
* junctions off the tune generator's output.
ereplica_tune replica_tune 0 xdut.vtune 0 1
* Idle copies of the pseudo-resistor, off the channel, each with a held at xm's level and
* b swinging as out does about centres a few millivolts apart. Their mean currents give
* the centre at which the feedback pseudo-resistor passes the input current under signal.
* They run in a transient, because at ss_cold the inner nodes of the series chain are too
* slow to follow 1 kHz and a dc curve predicts the wrong centre.
vreplica_a0 replica_a0 0 dc {xm_start}
vreplica_b0 replica_b0 0 dc {out_start-0.07} sin({out_start-0.07} {swing} 1k)
xreplica0 replica_a0 replica_b0 vdd vdd replica_tune cusp_pseudo
vreplica_a1 replica_a1 0 dc {xm_start}
vreplica_b1 replica_b1 0 dc {out_start-0.05} sin({out_start-0.05} {swing} 1k)
xreplica1 replica_a1 replica_b1 vdd vdd replica_tune cusp_pseudo
vreplica_a2 replica_a2 0 dc {xm_start}
vreplica_b2 replica_b2 0 dc {out_start-0.035} sin({out_start-0.035} {swing} 1k)
xreplica2 replica_a2 replica_b2 vdd vdd replica_tune cusp_pseudo
vreplica_a3 replica_a3 0 dc {xm_start}
vreplica_b3 replica_b3 0 dc {out_start-0.02} sin({out_start-0.02} {swing} 1k)
xreplica3 replica_a3 replica_b3 vdd vdd replica_tune cusp_pseudo
vreplica_a4 replica_a4 0 dc {xm_start}
vreplica_b4 replica_b4 0 dc {out_start-0.01} sin({out_start-0.01} {swing} 1k)
xreplica4 replica_a4 replica_b4 vdd vdd replica_tune cusp_pseudo
vreplica_a5 replica_a5 0 dc {xm_start}
vreplica_b5 replica_b5 0 dc {out_start} sin({out_start} {swing} 1k)
xreplica5 replica_a5 replica_b5 vdd vdd replica_tune cusp_pseudo
vreplica_a6 replica_a6 0 dc {xm_start}
vreplica_b6 replica_b6 0 dc {out_start+0.01} sin({out_start+0.01} {swing} 1k)
xreplica6 replica_a6 replica_b6 vdd vdd replica_tune cusp_pseudo
vreplica_a7 replica_a7 0 dc {xm_start}
vreplica_b7 replica_b7 0 dc {out_start+0.02} sin({out_start+0.02} {swing} 1k)
xreplica7 replica_a7 replica_b7 vdd vdd replica_tune cusp_pseudo
vreplica_a8 replica_a8 0 dc {xm_start}
vreplica_b8 replica_b8 0 dc {out_start+0.04} sin({out_start+0.04} {swing} 1k)
xreplica8 replica_a8 replica_b8 vdd vdd replica_tune cusp_pseudo

* SETTLED START
* The feedback pseudo-resistor rectifies the output swing, and the mean output then
* moves with a time constant of seconds at ss_cold. The measured transient starts with
* out at the predicted centre and the feedback chain's inner nodes at the replicas' mean
* levels, and its drift shows how well that settled. The inner nodes rectify too and
* settle over seconds, and the well behind its 1 pF over tens of milliseconds at
* ss_cold, so all three are started at the replicas' means.
.ic v(out)={out_start} v(xdut.xm)={xm_start} v(xdut.xpseudo_m.n1)={inner1_start} v(xdut.xpseudo_m.n2)={inner2_start} v(xdut.xpseudo_m.well)={well_start}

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
  let xm_dc = v(xdut.xm)
  let out_dc = v(out)
  let input_current = i(v.xdut.vmeter_m)
  set xm_text = "$&xm_dc"
  set out_text = "$&out_dc"
  set input_text = "$&input_current"
  let inner1_dc = v(xdut.xpseudo_m.n1)
  let inner2_dc = v(xdut.xpseudo_m.n2)
  let well_dc = v(xdut.xpseudo_m.well)
  set inner1_text = "$&inner1_dc"
  set inner2_text = "$&inner2_dc"
  set well_text = "$&well_dc"

  * SWING ACROSS THE FEEDBACK PSEUDO-RESISTOR
  ac lin 1 1k 1k
  let swing_amplitude = 0.01 * mag(v(out) - v(xdut.xm))
  set swing_text = "$&swing_amplitude"

  * REPLICA MEANS
  alterparam out_start = $out_text
  alterparam xm_start = $xm_text
  alterparam swing = $swing_text
  alterparam inner1_start = $inner1_text
  alterparam inner2_start = $inner2_text
  alterparam well_start = $well_text
  reset
  save i(vreplica_a0) i(vreplica_a1) i(vreplica_a2) i(vreplica_a3) i(vreplica_a4) i(vreplica_a5) i(vreplica_a6) i(vreplica_a7) i(vreplica_a8) v(xreplica0.n1) v(xreplica0.n2) v(xreplica1.n1) v(xreplica1.n2) v(xreplica2.n1) v(xreplica2.n2) v(xreplica3.n1) v(xreplica3.n2) v(xreplica4.n1) v(xreplica4.n2) v(xreplica5.n1) v(xreplica5.n2) v(xreplica6.n1) v(xreplica6.n2) v(xreplica7.n1) v(xreplica7.n2) v(xreplica8.n1) v(xreplica8.n2) v(xreplica0.well) v(xreplica1.well) v(xreplica2.well) v(xreplica3.well) v(xreplica4.well) v(xreplica5.well) v(xreplica6.well) v(xreplica7.well) v(xreplica8.well)
  * A failed measure keeps its old value, so each starts at 1 A, which no replica carries.
  let replica_mean0 = 1
  let replica_mean1 = 1
  let replica_mean2 = 1
  let replica_mean3 = 1
  let replica_mean4 = 1
  let replica_mean5 = 1
  let replica_mean6 = 1
  let replica_mean7 = 1
  let replica_mean8 = 1
  tran 20u 100m 0 20u
  meas tran replica_mean0 avg i(vreplica_a0) from=80m to=100m
  meas tran replica_mean1 avg i(vreplica_a1) from=80m to=100m
  meas tran replica_mean2 avg i(vreplica_a2) from=80m to=100m
  meas tran replica_mean3 avg i(vreplica_a3) from=80m to=100m
  meas tran replica_mean4 avg i(vreplica_a4) from=80m to=100m
  meas tran replica_mean5 avg i(vreplica_a5) from=80m to=100m
  meas tran replica_mean6 avg i(vreplica_a6) from=80m to=100m
  meas tran replica_mean7 avg i(vreplica_a7) from=80m to=100m
  meas tran replica_mean8 avg i(vreplica_a8) from=80m to=100m
  meas tran inner1_mean0 avg v(xreplica0.n1) from=80m to=100m
  meas tran inner2_mean0 avg v(xreplica0.n2) from=80m to=100m
  meas tran inner1_mean1 avg v(xreplica1.n1) from=80m to=100m
  meas tran inner2_mean1 avg v(xreplica1.n2) from=80m to=100m
  meas tran inner1_mean2 avg v(xreplica2.n1) from=80m to=100m
  meas tran inner2_mean2 avg v(xreplica2.n2) from=80m to=100m
  meas tran inner1_mean3 avg v(xreplica3.n1) from=80m to=100m
  meas tran inner2_mean3 avg v(xreplica3.n2) from=80m to=100m
  meas tran inner1_mean4 avg v(xreplica4.n1) from=80m to=100m
  meas tran inner2_mean4 avg v(xreplica4.n2) from=80m to=100m
  meas tran inner1_mean5 avg v(xreplica5.n1) from=80m to=100m
  meas tran inner2_mean5 avg v(xreplica5.n2) from=80m to=100m
  meas tran inner1_mean6 avg v(xreplica6.n1) from=80m to=100m
  meas tran inner2_mean6 avg v(xreplica6.n2) from=80m to=100m
  meas tran inner1_mean7 avg v(xreplica7.n1) from=80m to=100m
  meas tran inner2_mean7 avg v(xreplica7.n2) from=80m to=100m
  meas tran inner1_mean8 avg v(xreplica8.n1) from=80m to=100m
  meas tran inner2_mean8 avg v(xreplica8.n2) from=80m to=100m
  meas tran well_mean0 avg v(xreplica0.well) from=80m to=100m
  meas tran well_mean1 avg v(xreplica1.well) from=80m to=100m
  meas tran well_mean2 avg v(xreplica2.well) from=80m to=100m
  meas tran well_mean3 avg v(xreplica3.well) from=80m to=100m
  meas tran well_mean4 avg v(xreplica4.well) from=80m to=100m
  meas tran well_mean5 avg v(xreplica5.well) from=80m to=100m
  meas tran well_mean6 avg v(xreplica6.well) from=80m to=100m
  meas tran well_mean7 avg v(xreplica7.well) from=80m to=100m
  meas tran well_mean8 avg v(xreplica8.well) from=80m to=100m
  let offsets = vector(9)
  let offsets[0] = -0.07
  let offsets[1] = -0.05
  let offsets[2] = -0.035
  let offsets[3] = -0.02
  let offsets[4] = -0.01
  let offsets[5] = 0.0
  let offsets[6] = 0.01
  let offsets[7] = 0.02
  let offsets[8] = 0.04
  let means = vector(9)
  let means[0] = replica_mean0
  let means[1] = replica_mean1
  let means[2] = replica_mean2
  let means[3] = replica_mean3
  let means[4] = replica_mean4
  let means[5] = replica_mean5
  let means[6] = replica_mean6
  let means[7] = replica_mean7
  let means[8] = replica_mean8
  let inner1 = vector(9)
  let inner2 = vector(9)
  let inner1[0] = inner1_mean0
  let inner2[0] = inner2_mean0
  let inner1[1] = inner1_mean1
  let inner2[1] = inner2_mean1
  let inner1[2] = inner1_mean2
  let inner2[2] = inner2_mean2
  let inner1[3] = inner1_mean3
  let inner2[3] = inner2_mean3
  let inner1[4] = inner1_mean4
  let inner2[4] = inner2_mean4
  let inner1[5] = inner1_mean5
  let inner2[5] = inner2_mean5
  let inner1[6] = inner1_mean6
  let inner2[6] = inner2_mean6
  let inner1[7] = inner1_mean7
  let inner2[7] = inner2_mean7
  let inner1[8] = inner1_mean8
  let inner2[8] = inner2_mean8
  let wells = vector(9)
  let wells[0] = well_mean0
  let wells[1] = well_mean1
  let wells[2] = well_mean2
  let wells[3] = well_mean3
  let wells[4] = well_mean4
  let wells[5] = well_mean5
  let wells[6] = well_mean6
  let wells[7] = well_mean7
  let wells[8] = well_mean8

  let measured = 1
  let index = 0
  while index < 9
    if abs(means[index]) ge 0.5
      let measured = 0
    end
    let index = index + 1
  end

  * SETTLED CENTRE
  * The mean current rises with the centre; the input current is bracketed and the
  * centre interpolated between the two replicas on either side.
  let input_current = $input_text
  let found = 0
  let index = 0
  while index < 8
    let next = index + 1
    if (measured eq 1) & (found eq 0) & (means[index] le input_current) & (means[next] gt input_current)
      let share = (input_current - means[index]) / (means[next] - means[index])
      let shift = offsets[index] + share * (offsets[next] - offsets[index])
      let conductance = (means[next] - means[index]) / (offsets[next] - offsets[index])
      let inner1_centre = inner1[index] + share * (inner1[next] - inner1[index])
      let inner2_centre = inner2[index] + share * (inner2[next] - inner2[index])
      let well_centre = wells[index] + share * (wells[next] - wells[index])
      let found = 1
    end
    let index = index + 1
  end
  if found
    let out_predicted_shift_mv = 1e3 * shift
    let centre = $out_text + shift
    set centre_text = "$&centre"
    set conductance_text = "$&conductance"
    echo "out_predicted_shift_mv = $&out_predicted_shift_mv"
    alterparam out_start = $centre_text
    alterparam inner1_start = $&inner1_centre
    alterparam inner2_start = $&inner2_centre
    alterparam well_start = $&well_centre
    alterparam signal = 1
    alterparam swing = 0
    reset

    * CORRECTION
    * Shifting out moves the OTA's balance and with it the input current, so the
    * first start is off by a little. The drift of a short run, times the time
    * constant of the two 3.33 pF feedback units against the replicas' slope,
    * gives a first step. With the coupled well that slope misses the settling rate by
    * a few tens of percent at tt, so a second run from the corrected centre and a
    * secant through the two drifts give the centre where the drift vanishes.
    set centre_first_text = "$centre_text"
    save v(out)
    tran 10u 0.2 0 10u
    meas tran first_early avg v(out) from=0.09 to=0.1
    meas tran first_late avg v(out) from=0.19 to=0.2
    let drift_first = (first_late - first_early) / 0.1
    let centre_second = $centre_first_text + drift_first * 6.67p / $conductance_text
    set drift_first_text = "$&drift_first"
    set centre_second_text = "$&centre_second"
    alterparam out_start = $centre_second_text
    reset
    save v(out)
    tran 10u 0.2 0 10u
    meas tran second_early avg v(out) from=0.09 to=0.1
    meas tran second_late avg v(out) from=0.19 to=0.2
    let drift_second = (second_late - second_early) / 0.1
    let centre_first = $centre_first_text
    let centre_second = $centre_second_text
    let drift_first = $drift_first_text
    let centre = centre_second
    if abs(drift_second - drift_first) gt 1e-6
      let centre = centre_second - drift_second * (centre_second - centre_first) / (drift_second - drift_first)
    end
    let out_correction_mv = 1e3 * (centre - centre_first)
    echo "out_correction_mv = $&out_correction_mv"
    alterparam out_start = $&centre
    reset

    * DISTORTION
    save v(out) v(vcm)
    tran 10u 0.4 0 10u
    meas tran mean_early avg v(out) from=0.19 to=0.2
    meas tran mean_late avg v(out) from=0.39 to=0.4
    let out_drift_mv_s = abs(mean_late - mean_early) * 1e3 / 0.2
    echo "out_drift_mv_s = $&out_drift_mv_s"
    linearize v(out) v(vcm)
    set wr_singlescale
    set wr_vecnames
    wrdata distortion.txt v(out) v(vcm)
  else
    echo "a replica failed, or the replicas do not bracket the input current: no figure"
  end
else
  echo "operating point out of place: no figure"
end
.endc
.end
