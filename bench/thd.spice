* cusp-exg thd: 20 mVpp at 1 kHz, distortion once the output's mean has settled
.include netlist/cusp_exg.spice
.include bench/fixture.spice
.param electrode_noise=1 adc_r=1k body_ac=0 thd_stop=40m

* SUPPLIES AND FEEDS
vsupply vdd_src 0 dc {vdd}
rsupply vdd_src vdd 1
vsettle settle_src 0 dc {vdd}

* SIGNAL
vsig_p psig body dc 0 sin(0 5m 1k)
vsig_n nsig body dc 0 sin(0 -5m 1k)

xdut vdd 0 inp inn vcm settle_n out cusp_exg
.nodeset v(xdut.xp)=0.57 v(xdut.xm)=0.57 v(out)=0.65

.control
set num_threads=1
option method=gear reltol=1e-4
op
let ref_v = v(xdut.xref.nres)
let guard = (ref_v gt 0.05) & (abs(v(xdut.xm) - v(xdut.xp)) lt 5m) & (abs(v(out) - v(vcm)) lt 0.15)
echo "op_guard_detail ref_v $&ref_v xp $&v(xdut.xp) xm $&v(xdut.xm) out $&v(out) vcm $&v(vcm)"
if guard
  tran 4u 40m 35.9m 4u
  set wr_singlescale
  set wr_vecnames
  wrdata distortion.txt v(out) v(vcm)
else
  echo "operating point out of place: no figure"
end
.endc
.end
