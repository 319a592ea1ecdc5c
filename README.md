# cusp-exg

cusp-exg is one capacitively coupled ECG amplifier channel for the analog front end of a
wearable patch chip, in IHP SG13G2 with sg13_lv devices. It gives about 21 dB of midband gain,
AC-couples away the electrodes' DC offset, and drives the patch ADC's 2 pF sampling capacitor
directly from a 1.08 to 1.32 V supply over 0 to 70 C.

```
 inp ──┤Cin├──┬── xp ──(+)┐
             │           │  cusp_ota ──┬── out ──┬── 2 pF ADC (switched)
 vcm ──┬─────┼──Cf───────┤             │         └── Co
       └─ Rps┘           │             │
 inn ──┤Cin├──┬── xm ──(−)┘            │
             ├──Cf─────────────────────┤
             └─ Rps ───────────────────┘
 cusp_ref ── ibias ──> cusp_ota
 settle_n ── PMOS switch across each Rps
```

Cin is 12 cap_cmim units and Cf one, so the gain is set by a unit ratio of 12 (21.58 dB) less
the finite loop gain. The pseudo-resistors Rps hold the OTA inputs at DC. The input pair's gate
tunnelling current is a designed quantity here: the pair is sized where its flicker noise
meets its gate current, and that current biases the pseudo-resistors, so their forward drop is
part of the headroom plan and their incremental resistance n·UT/Ig sets the lower band edge.

| Block | File | Contents |
|---|---|---|
| cusp_ref | xschem/cusp_ref.sch | beta-multiplier constant-gm reference, rhigh, start-up branch, PMOS output mirror |
| cusp_ota | xschem/cusp_ota.sch | symmetrical OTA: NMOS pair on a mirrored tail, PMOS loads mirrored 1:2, NMOS output mirror |
| cusp_caps | xschem/cusp_caps.sch | Cin and Cf as 3.33 pF cmim units, output load Co of 5 pF (typed out by xschem/cusp_caps.sh) |
| cusp_pseudo | xschem/cusp_pseudo.sch | anti-parallel diode-connected PMOS pair and the settle switch |
| cusp_exg | netlist/cusp_exg.spice | hand-written top level with estimated wire loads |

## Results

Every figure below is from the schematic (no block is drawn yet), every block as transistors,
in the `signoff run signoff/channel.toml` that `make test` runs, at tt, ss_cold and ff_hot.
Where a row holds at every corner, the worst corner is named.

| Row | Limit | Result | Where |
|---|---|---|---|
| Midband gain at 1 kHz | 20.0 to 22.0 dB | 21.19 to 21.26 dB | every corner |
| Upper -3 dB frequency into 2 pF | at least 10 kHz | 62.7 kHz | ss_cold |
| Input-referred noise, 0.5 Hz to 10 kHz | at most 8 uVrms | 10.2 uVrms, **open** | tt |
| THD, 20 mVpp at 1 kHz | at most -50 dBc | -50.6 dBc | ff_hot |
| Loop phase margin | at least 55 deg | 55.6 deg | ff_hot, settle_n low, ADC open |
| Reference settling 50 us after the ramp | within 2 % | below 1e-5 % | every corner |
| Supply power | at most 12 uW | 10.46 uW | tt |
| Transient gain of the whole channel | 20.0 to 22.0 dB | 21.19 to 21.25 dB | every corner |
| Gain over 20 mismatch samples | 20.0 to 22.0 dB | 21.23 to 21.24 dB | tt |
| Gain just after settle_n release | 20.0 to 22.0 dB | 21.15 dB | ff_hot |
| Output excursion at the 20 mVpp peaks | at most 150 mV | 163 mV, **open** | ss_cold |
| Model against transistors | within 0.3 dB | not built, **open** | |
| Lower -3 dB frequency (stretch) | at most 1 Hz | 0.024 to 14.6 Hz | ff_hot |
| Output offset, 3 sigma over mismatch (stretch) | none | -28 to +11 mV | tt |
| CMRR at 50 Hz, 3 sigma over mismatch (stretch) | none | 73 dB least | tt |

## Use

On a fresh machine with the tools of the chip image (ngspice, xschem, signoff and the IHP kit
under $PDK_ROOT):

    make sim     # every channel bench at tt, through signoff sim
    make test    # the project's own tests, then signoff run on each configuration, then the open items

`make corners CORNER=ss_cold VDD=1.32 TEMP=70` runs every bench at a crossing, and `make char`
runs the device and block characterisation decks of bench/char at the three corners. The
targets layout, drc, lvs, pex, model and datasheet are not built yet and say so.

The sign-off is the `signoff` command, which this project needs as a tool and does not
contain. Only its last line SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN
and every unmet row or unbuilt part stands in signoff/pending, which `make test` prints. The
locked limits of the specification are in signoff/channel.limits.toml, an unedited copy.

## Documents

- doc/error_budget.rst: noise, gain error and power, budget against simulation.
- doc/design_review.rst: the review of the plan and what covers each finding.
- doc/design_notes.rst: the failures met in the design, with cause and fix.
