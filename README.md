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
 cusp_ref ── ibias, vcasc ──> cusp_ota
 cusp_ref ── vtune, vfollow ──> both Rps
 settle_n ── PMOS switch across each Rps
```

Cin is 24 cap_cmim units and Cf two, so the gain is set by a unit ratio of 12 (21.58 dB) less
the finite loop gain. vcm sits at 0.50 V. The pseudo-resistors Rps hold the OTA inputs at DC.
The input pair's gate tunnelling current is a designed quantity here: the pair is sized where
its flicker noise meets its gate current, and that current flows through the pseudo-resistors,
so their drop is part of the headroom plan. A cascode on the pair holds its drain down at fast
process and high temperature and supply, where the drain's overlap tunnelling would otherwise
put 14 pA on each input. Each pseudo-resistor is four stages in series, each two PMOS back to
back on a common node in an n-well of their own, with their gates held vtune below that node
by a source follower. The stage is odd-symmetric, so it does not rectify the output swing, and
a servo in cusp_ref sets vtune from a replica so that each chain is about 55 Gohm at tt.

| Block | File | Contents |
|---|---|---|
| cusp_ref | xschem/cusp_ref.sch, layout/cusp_ref.py | beta-multiplier constant-gm reference, rhigh as eight unit segments, start-up branch, PMOS output mirror, the cascode bias (three NMOS diodes) and the tune generator (divider, 32-finger replica device with its follower, off-device leak, servo with its Miller capacitor, follower drain supply); drawn |
| cusp_ota | xschem/cusp_ota.sch, layout/cusp_ota.py | symmetrical OTA: cascoded NMOS pair on a mirrored tail, PMOS loads mirrored 1:2, NMOS output mirror; drawn |
| cusp_caps | xschem/cusp_caps.sch, layout/cusp_caps.py | Cin and Cf as 3.33 pF cmim units, output load Co as three more units; drawn |
| cusp_pseudo | xschem/cusp_pseudo.sch, layout/cusp_pseudo.py | four gate-tuned back-to-back PMOS stages, each in its own n-well with a body-tied NMOS follower on its gates, a grading MIM from each stage's common node to b, and the settle switch; drawn |
| cusp_exg | netlist/cusp_exg.spice | hand-written top level with estimated loads of the wires between blocks |

The schematics are drawn by hand in xschem, with wires along the signal path and labels only
for ports, supplies and far-apart nets. Each internal net carries its name on a wire label,
because the benches probe nodes such as nbias and tail by name.

Every block is drawn by a short script of its own in layout/, which places the kit's PCells and
draws its own wiring; the pictures in doc/ are written by those scripts.

| Block | Size | Plan |
|---|---|---|
| cusp_ota | 228.48 x 58.60 um | three common-centroid rows in one guard ring: M7/M8 as one ABBA row of 40 um fingers, the pair and its cascodes as 10 um fingers, each row evened by the length of its end dummy |
| cusp_caps | 597.86 x 307.64 um | 55 units in a 5 x 11 core with a ring of dummy strips; both Cf groups in a plus at the centre around one Co unit, xp and xm top plates on TopMetal1 in alternate row gaps to mirrored trunks, bottom plates on the driven side |
| cusp_ref | 313.84 x 105.22 um | the 1:8 pair in common centroid with end dummies, R1 as eight straight rhigh units with a dummy at each end, the PMOS mirror as single fingers about one centroid, the tune generator beside its replica, the servo's Miller capacitor past the end of the servo's row, MFR in an isolated p-well |
| cusp_pseudo | 116.64 x 28.23 um | the settle switch and four stages in one row, each stage in its own n-well on its common node, the followers in p-well windows over nBuLay, the grading MIMs above the row |

Magic extracts no well junction, so `make extract` adds the junction capacitance of
cusp_pseudo's wells, listed by its layout script, to Magic's netlist of that block; the
channel simulates that netlist.

## Results

Every figure is from `signoff run signoff/channel.toml` (what `make test` runs) on revision 4,
with all four blocks simulated from their extracted layouts, at tt, ss_cold and ff_hot; where
a row holds at every corner, the worst corner is named.

| Row | Limit | Extracted | Where |
|---|---|---|---|
| Midband gain at 1 kHz | 20.0 to 22.0 dB | 21.08 to 21.21 dB | every corner |
| Upper -3 dB frequency into 2 pF | at least 10 kHz | 34.9 kHz | ss_cold |
| Input-referred noise, 0.5 Hz to 10 kHz | at most 8 uVrms | 7.29 uVrms | tt |
| THD, 20 mVpp at 1 kHz | at most -50 dBc | -53.6 dBc | ff_hot |
| Loop phase margin | at least 55 deg | 62.1 deg | ff_hot, settle_n low, ADC open |
| Phase margin of the tune servo in cusp_ref | at least 55 deg | 75.4 deg | ss_cold |
| Reference settling 50 us after the ramp | within 2 % | 2.4e-2 % | ss_cold, both start-up cases |
| Reference settling at ss, 1.08 V, 70 C | within 2 % | 2.2e-3 % | ss_cold at 1.08 V, 70 C |
| Supply power | at most 12 uW | 10.38 uW | tt |
| Transient gain of the whole channel | 20.0 to 22.0 dB | 21.08 to 21.21 dB | every corner |
| Gain over 20 mismatch samples | 20.0 to 22.0 dB | 21.15 to 21.16 dB | tt |
| Gain just after settle_n release | 20.0 to 22.0 dB | 21.07 dB | ss_cold |
| Output excursion at the 20 mVpp peaks | at most 150 mV | 117.2 mV | ff_hot |
| Drift of the mean in the thd bench, 2.2 to 2.4 s | at most 1 mV/s | 0.064 mV/s | ff_hot |
| Lowest output at the peaks | at least 0.32 V | 0.383 V | ff_hot |
| Pair VDS | at least 120 mV | 192 mV | ff_hot |
| Pair VDS at ff, 1.08 V, 70 C | at least 120 mV | 171 mV | ff_hot at 1.08 V, 70 C |
| Tail VDS | at least 100 mV | 293 mV | ss_cold |
| Largest input shift | at most 250 mV | 42.2 mV | ss_cold |
| Drop of xp and xm at ss_cold | at most 120 mV | 42.2 mV | ss_cold |
| Shift of xp and xm at ff, 1.08 V, 70 C | at most 70 mV | 9.9 mV | ff_hot at 1.08 V, 70 C |
| ECG-like record, correlation with 12 times the input | at least 0.95 | 0.862, **missed** | ff_hot (0.896 tt, 0.909 ss_cold) |
| Model against transistors | within 0.3 dB | 0.008 dB | ff_hot |
| Layout rules LU.b and wide-line spacing (own script) | no violation | 0 | four drawn blocks |
| Lower -3 dB frequency (stretch) | at most 1 Hz | 0.40 to 0.69 Hz | ff_hot |
| Lower -3 dB frequency at tt (stretch) | at most 0.5 Hz | 0.44 Hz | tt |
| Lower -3 dB frequency at ff, 1.08 V, 70 C (stretch) | at most 1 Hz | 0.67 Hz | ff_hot at 1.08 V, 70 C |
| Noise (stretch) | at most 6.5 uVrms | 7.29 uVrms, **missed** | tt |
| Output offset, 3 sigma over mismatch (stretch) | none | -14.5 to +7.7 mV | tt |
| CMRR at 50 Hz, 3 sigma over mismatch (stretch) | none | 68.8 dB least | tt |

The current into the input node, read by the dc bench, is +0.35 pA at ss_cold, -0.32 pA at tt
and -0.23 pA at ff_hot, and the gate-tuned chains shift the inputs by 42, 12 and 14 mV there.
vtune, which sets every stage's source-to-gate voltage, is 0.25, 0.15 and 0.024 V.

Each drawn block is signed off on its own as well, with zero DRC errors, an LVS match and one
row on the block alone at the three corners:

| Configuration | Row | Limit | Figure |
|---|---|---|---|
| signoff/ota.toml | open-loop gain at 1 kHz into the channel's load | at least 45.4 dB | 45.85 dB (ss_cold) |
| signoff/caps.toml | Cin/Cf of each side as a gain | 21.48 to 21.68 dB | 21.557 to 21.566 dB |
| signoff/ref.toml | reference current into the OTA's bias diode | 0.32 to 1.10 uA | 0.355 (ss_cold) to 0.999 uA (ff_hot) |
| signoff/pseudo.toml | chain resistance at zero bias | 29 to 66 Gohm | 37.2 Gohm least (ff_hot) |

The datasheet, [doc/datasheet.rst](doc/datasheet.rst), gives the ports, operating conditions
and results with the source and run of each figure, the ADC interface (a track time of at
most 21.9 us into the 2 pF, at ss_cold) and the behavioural model.

## Use

On a fresh machine with the tools of the chip image (ngspice, xschem, KLayout, Magic, Netgen,
signoff and the IHP kit under $PDK_ROOT), the Python packages that the benches, tests, model and
plots import (numpy, pytest and matplotlib, listed in requirements.txt) are installed first:

    make setup    # pip install -r requirements.txt, as CI does
    make sim      # every channel bench at tt, through signoff sim, on the extracted blocks
    make test     # the project's own tests, then signoff run on each configuration, then the open items

`make layout`, `make drc` and `make lvs` draw the four blocks, run the kit's KLayout deck on one
thread with our rule script (LU.b and the wide-line spacing) on each, and match each against its
schematic; `make pex` extracts them and runs every channel bench at tt with them.
`make corners CORNER=ss_cold VDD=1.32 TEMP=70` runs every bench at one crossing, `make
crossings` runs them once at every crossing the ranges allow (outside CI), and `make char`
runs the device and block characterisation decks of bench/char at the three corners and at
ss and ff with 1.08 V and 70 C.

`make model` takes the model's parameters from the blocks at tt (the model bench) and runs
the real-number model, model/cusp_exg.sv on Icarus Verilog, on the 8 s ECG-like record of
tests/cases; the output record and its spectrum go to build/model. `make datasheet` runs the
ac, track and ecg benches at the three corners, the noise bench at tt and `make model`, and
redraws the plots of doc/ with doc/plots.py. It returns an error while the ecg_shape row is
open, after the plots are drawn.

The sign-off is the `signoff` command, which this project needs as a tool and does not
contain. Only its last line SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN
and every unmet row or unbuilt part stands in signoff/pending, which `make test` prints. A
missed stretch row stands there under a key of the project's own (stretch_ROW), because signoff
holds a channel:spec:ROW entry only while that row fails, and a stretch row gates nothing. The
locked limits of the specification are in signoff/channel.limits.toml, an unedited copy.

## Documents

- doc/datasheet.rst: the channel's datasheet.
- doc/error_budget.rst: gate current, noise, gain, output range and power, budget against
  simulation.
- doc/design_review.rst: the reviews of the plan and what covers each finding.
- doc/design_notes.rst: the failures met in the design, with cause and fix, and the crossings.
