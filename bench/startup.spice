* cusp-exg startup: supply ramp, reference settling and output settling after settle_n
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 probe_v=0

* SUPPLIES AND FEEDS
* vdd ramps from 0 in 10 us through 1 ohm; settle_n is held low until 100 us
* and then follows vdd with a 1 us edge.
vsupply vdd_src 0 dc 0 pwl(0 0 10u {vdd})
rsupply vdd_src vdd 1
vsettle settle_src 0 dc 0 pwl(0 0 100u 0 101u {vdd})

* SIGNAL
vsig_p psig body dc 0
vsig_n nsig body dc 0


.control
set num_threads=1
* A transient operating point need not be a DC solution here, so it is switched off.
optran 1 1 1 0 0 0
option method=gear
* The operating point at t = 0 is the unpowered channel with the electrodes on.
tran 0.1u 2m 0 1u
let ref_v = v(xdut.xref.nres)
meas tran ref_end find ref_v at=2m
echo "reference at the end $&ref_end"
set wr_singlescale
set wr_vecnames
linearize
wrdata startup.txt ref_v v(out) v(vcm)
.endc
.end
