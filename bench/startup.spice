* cusp-exg startup: supply ramp, reference settling and output settling after settle_n
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
* vdd ramps from 0 in 10 us through 1 ohm; settle_n is held low until 500 us
* and then follows vdd with a 1 us edge.
vsupply vdd_src 0 dc 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vsettle settle_src 0 dc 0 pwl(0 0 500u 0 501u {vdd})

* SIGNAL
vsig_p psig body dc 0
vsig_n nsig body dc 0

* ZERO-CURRENT HOLD
* In the second case nbias is held at vss and pbias at vdd until the ramp ends, through a
* conductance of v(hold) siemens on each, which is exactly zero while vhold is at 0 V.
* An .ic would hold the core only in the operating point at t = 0, before the supply rises,
* and a slow ramp leaves the start to the corner's leakage, so neither would keep the core
* at zero for the whole ramp. The sources reach the core's nets by their flattened names.
vhold hold 0 dc 0 pwl(0 0)
bhold_n xdut.xref.nbias 0 i = v(hold) * v(xdut.xref.nbias)
bhold_p vdd xdut.xref.pbias i = v(hold) * (v(vdd) - v(xdut.xref.pbias))


.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
option method=gear
save v(xdut.xref.nres) v(out) v(vcm) v(xdut.vtune) i(v.xdut.vmeter_p)
set wr_singlescale
set wr_vecnames

* RAMP
* Every node starts at 0 V, the channel unpowered and discharged, and the electrodes, vcm and
* the body drive come on at t = 0. An operating point of the unpowered channel with vcm
* already up fails to converge at ss_cold on the extracted core.
tran 0.1u 2.5m 0 1u uic
let ref_v = v(xdut.xref.nres)

* TUNE AT RELEASE
* vtune just before settle_n rises, against its value 2 ms later. The current into xp is
* read 100 us after the release, once the settle switch's gate no longer draws on xp. A
* failed measure keeps its start value, -1 V or 1 A, which the test below rejects.
let vtune_release = -1
let vtune_end = -1
let node_after = 1
let node_end = 1
meas tran vtune_release find v(xdut.vtune) at=499u
meas tran vtune_end find v(xdut.vtune) at=2.5m
meas tran node_after find i(v.xdut.vmeter_p) at=600u
meas tran node_end find i(v.xdut.vmeter_p) at=2.5m
if (vtune_release > 0) & (vtune_end > 0) & (abs(node_after) < 0.5) & (abs(node_end) < 0.5)
  let vtune_error_mv = 1e3 * abs(vtune_release - vtune_end)
  let node_after_pa = 1e12 * node_after
  let node_end_pa = 1e12 * node_end
  echo "vtune_error_mv = $&vtune_error_mv"
  echo "node_after_pa = $&node_after_pa"
  echo "node_end_pa = $&node_end_pa"
else
  echo "vtune or the input current at release: measure failed, no figure"
end

linearize
wrdata startup.txt ref_v v(out) v(vcm)

* FROM ZERO CURRENT
* The hold is released over 100 ns at the end of the ramp. The record keeps the simulator's
* own time points, because the start takes about 1 us and the ramp's 0.1 us grid is too coarse.
alter @vhold[dc] = 1
alter @vhold[pwl] = [ 0 1 10u 1 10.1u 0 ]
tran 0.1u 2.5m 0 1u uic
let ref_v = v(xdut.xref.nres)
wrdata startup_zero.txt ref_v
.endc
.end
