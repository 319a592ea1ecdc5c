* CHANNEL
* The probed copy of the top netlist: the OTA output is the port ota_out, joined to out
* here by the loop probe's voltage source.
.include build/netlist/cusp_exg_probed.spice
xdut vdd 0 inp inn vcm settle_n out ota_out cusp_exg_probed
vprobe out ota_out dc 0 ac {probe_v}

* ELECTRODES
* Each lead is 51 kohm in parallel with 47 nF behind a 300 mV half-cell offset.
* The leads carry opposite offsets, so inp sits near 0.80 V and inn near 0.20 V.
voffset_p lead_p psig dc 0.3
relectrode_p lead_p inp 51k noisy={electrode_noise}
celectrode_p lead_p inp 47n
voffset_n lead_n nsig dc -0.3
relectrode_n lead_n inn 51k noisy={electrode_noise}
celectrode_n lead_n inn 47n

* BODY
* Right-leg drive at 0.80 V behind its electrode's -300 mV offset holds the body at 0.50 V.
voffset_b lead_b body_src dc -0.3
relectrode_b lead_b body 51k noisy={electrode_noise}
celectrode_b lead_b body 47n

* REFERENCE AND CONTROL FEEDS
vbody body_src 0 dc 0.80 ac {body_ac}
.param vcm_level=0.50
vvcm vcm_src 0 dc {vcm_level}
rvcm vcm_src vcm 10k
rsettle settle_src settle_n 10k

* ADC SAMPLING CAPACITOR
* 2 pF cmim behind its switch, 1 kohm when connected.
radc out adc_top {adc_r}
xadc adc_top 0 cap_cmim w=36.5u l=36.5u
