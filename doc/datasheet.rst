cusp-exg datasheet
==================

cusp-exg is one channel of the analog front end of a wearable ECG patch: a capacitively
coupled amplifier in IHP SG13G2 with sg13_lv devices. It gives 21.1 dB of midband gain from
below 0.7 Hz up to at least 34 kHz, with 7.3 uVrms of input noise from 0.5 Hz to 10 kHz, draws
10.4 uW from 1.2 V, and drives the patch ADC's 2 pF sampling capacitor directly.

Design
------

::

   inp ──┤Cin├──┬── xp ──(+)┐
                │           │  cusp_ota ──┬── out ──┬── 2 pF ADC (switched)
   vcm ──┬──────┼──Cf───────┤             │         └── Co
         └─ Rps ┘           │             │
   inn ──┤Cin├──┬── xm ──(−)┘             │
                ├──Cf─────────────────────┤
                └─ Rps ───────────────────┘
   cusp_ref ── ibias, vcasc ──> cusp_ota
   cusp_ref ── vtune, vfollow ──> both Rps
   settle_n ── PMOS switch across each Rps

The input capacitors Cin (24 cap_cmim units of 3.33 pF) and the feedback capacitors Cf
(two units) set the gain to the unit ratio of 12, less the finite loop gain of the OTA. The
OTA is a symmetrical single stage: a cascoded NMOS pair on a mirrored tail, PMOS diode loads
mirrored 1:2 and an NMOS output mirror, biased by a constant-gm beta-multiplier reference.
The cascodes hold the pair's drains down only at fast process, high temperature and high
supply, where the drains' overlap tunnelling would otherwise dominate the input current.
Each pseudo-resistor Rps is four stages in series. A stage is two PMOS back to back on a
common node, in an n-well of their own on that node, and an NMOS source follower with its body
on its source holds their gates vtune below the node, so the stage's conductance stays fixed
under signal and the odd-symmetric stage does not rectify the output swing. Rps holds the OTA
inputs at DC, carries the pair's gate current, and with Cf sets the lower band edge. A servo in
the reference sets vtune from a replica device at 0.1 nA, less an off device's leakage that
matters only at fast and hot, so that each chain is about 55 Gohm at tt; vtune runs from
0.024 V at ff_hot to 0.25 V at ss_cold. A 97 fF Miller capacitor across the servo amplifier
makes the replica node the servo's dominant pole.
The settle switch across each Rps (1.0 to 2.6 Mohm) is closed while settle_n is low, so the
inputs settle within the 500 us hold after power-up instead of over the seconds that Rps
alone would take. Every block is drawn and extracted (figures 4 to 7).

Sources and runs
----------------

Every figure below names its source and its run:

- **extracted**: all four blocks from their drawn layouts, extracted by Magic (capacitance
  only), with the junction capacitance of cusp_pseudo's wells added from its layout script
  (``make extract``), because Magic extracts none.
- **schematic**: all four blocks from their schematics, without the wiring inside them.
- **model**: the behavioural model, with parameters from block simulations at the corner.

============ ===========================================================================
Run          Command
============ ===========================================================================
sign-off     ``signoff run signoff/channel.toml``, every row at every corner (extracted)
schematic    ``signoff sim signoff/channel.toml ac noise thd tran loop startup power dc``
             ``cmrr release --schematic --samples 20``
datasheet    ``make datasheet``: ``signoff sim signoff/channel.toml ac track ecg`` at the
             three corners and ``noise`` at tt (extracted), then ``make model``
model        ``make model``: the model bench at tt, then the model on the 8 s ECG-like record
============ ===========================================================================

============ ========= ======== ======== ====================
Corner       Process   Supply   Temp.    Resistors, capacitors
============ ========= ======== ======== ====================
tt           tt        1.20 V   27 C     typical
ss_cold      ss        1.08 V   0 C      wcs
ff_hot       ff        1.32 V   70 C     bcs
============ ========= ======== ======== ====================

Ports
-----

========== ========= ==============================================================
Port       Type      Description
========== ========= ==============================================================
vdd        supply    1.08 to 1.32 V
vss        ground
inp, inn   input     differential input from the electrodes, AC-coupled through Cin
vcm        input     common-mode reference, 0.50 V; the tune replica and the follower
                     drain supply draw about 0.1 nA from it
settle_n   input     low closes the settle switches; high in normal operation
out        output    amplified signal about vcm, into the ADC's sampling capacitor
========== ========= ==============================================================

Operating conditions
--------------------

==================================== ===================================================
Condition                            Value
==================================== ===================================================
Supply                               1.08 to 1.32 V
Temperature                          0 to 70 C
vcm                                  0.50 V, from a source of up to 10 kohm
Electrodes                           51 kohm in parallel with 47 nF each, with half-cell
                                     offsets of up to 0.3 V
Load                                 the ADC's 2 pF behind its sampling switch
settle_n                             low for 500 us from the end of the supply ramp; the
                                     tune is then within 0.02 mV of its final value.
                                     After an electrode offset step or an overload that
                                     rails out, out returns through Rps alone only after
                                     seconds; holding settle_n low again for the
                                     power-up hold time brings it back
Signal                               up to 20 mVpp differential for -50 dBc THD
==================================== ===================================================

Results
-------

================================== ======================= ========== ========= ============
Parameter                          Value                   Source     Run       Corner
================================== ======================= ========== ========= ============
Midband gain at 1 kHz              21.08 to 21.21 dB       extracted  sign-off  every corner
Gain over 20 mismatch samples      21.140 to 21.163 dB     extracted  sign-off  tt, 3 sigma
Upper -3 dB frequency into 2 pF    34.9 kHz least          extracted  sign-off  ss_cold
Lower -3 dB frequency              0.40 Hz                 extracted  sign-off  ss_cold
                                   0.44 Hz                 extracted  sign-off  tt
                                   0.69 Hz                 extracted  sign-off  ff_hot
Input noise, 0.5 Hz to 10 kHz      7.29 uVrms              extracted  sign-off  tt
THD, 20 mVpp at 1 kHz              -53.6 dBc worst         extracted  sign-off  ff_hot
Loop phase margin                  62.1 deg least          extracted  sign-off  ff_hot
Tune servo phase margin            75.4 deg least          extracted  sign-off  ss_cold
Reference settling, 50 us after    within 2.4e-2 %         extracted  sign-off  every corner
the supply ramp
Supply power                       10.38 uW                extracted  sign-off  tt
Output excursion, 20 mVpp          117 mV from vcm         extracted  sign-off  ff_hot
Mean shift under the 20 mVpp test  -3.2, 1.5, -2.8 mV      extracted  sign-off  tt, ss_cold,
                                                                                ff_hot
Output offset                      -14.5 to +7.7 mV        extracted  sign-off  tt, 3 sigma
CMRR at 50 Hz                      68.8 dB least           extracted  sign-off  tt, 3 sigma
Input node current                 +0.35, -0.32, -0.23 pA  extracted  sign-off  ss_cold, tt,
                                                                                ff_hot
ECG-like record, correlation with  0.896, 0.909, 0.862     extracted  sign-off  tt, ss_cold,
12 times the input                                                              ff_hot
Model gain against transistors     within 0.008 dB         model      sign-off  every corner
Layout rules LU.b and wide-line    0 violations            layout     sign-off  four blocks
spacing
================================== ======================= ========== ========= ============

The lower band edge stays within 0.40 to 0.69 Hz over the three corners, because the tune
moves every stage's source-to-gate voltage with the corner. The thd bench starts from the
operating point and runs for 2.4 s; the mean of out moves by a few millivolts under the test
signal and has settled to within 0.07 mV/s by the end. On the ECG-like record the channel's
high-pass removes the 0.3 Hz baseline wander, which the correlation counts against it, so the
correlation is 0.862 to 0.909 against the 0.95 of the ecg_shape row, which is open
(signoff/pending).

.. figure:: gain.png

   Figure 1. Gain into the 2 pF load at the three corners (extracted, datasheet run).

.. figure:: noise.png

   Figure 2. Input-referred noise density (extracted, datasheet run, tt).

ADC interface
-------------

The ADC samples out directly onto its 2 pF capacitor. When the sampling switch closes, the
capacitor shares its charge with the 16 pF on out, and the channel's own loop restores out.
The track time is counted from the switch's edge until the capacitor stays within 0.1 % of
its step. The capacitor is reset to either rail before each sample, and the switches are
drawn from the kit's devices (a transmission gate of about 1 kohm at tt).

============ =================== =================== =======================
Corner       Reset to 0 V        Reset to vdd        Source, run
============ =================== =================== =======================
tt           12.02 us            12.01 us            extracted, datasheet
ss_cold      21.90 us            21.88 us            extracted, datasheet
ff_hot       5.19 us             5.21 us             extracted, datasheet
============ =================== =================== =======================

The ADC must track for at least 21.9 us. It must accept 0.35 to 0.65 V, vcm +- 150 mV, which
the output excursion row bounds for the 20 mVpp test signal. Beyond that range out stays
linear, with the OTA's open-loop gain within 6 dB of its value at vcm, between the levels
below (model, from the OTA block at each corner):

============ ================== ======================
Corner       Linear range       Source, run
============ ================== ======================
tt           0.255 to 1.005 V   model bench, sign-off
ss_cold      0.200 to 0.920 V   model bench, sign-off
ff_hot       0.350 to 1.070 V   model bench, sign-off
============ ================== ======================

Behavioural model
-----------------

model/cusp_exg.sv is a real-number SystemVerilog model of the channel, stepped at a fixed
time step. Its parameters come from simulations of the blocks at the same corner, made by
the model bench (model/model_bench.py): the capacitors and their parasitics from cusp_caps
and the fixture's ADC capacitor; the OTA's transconductance and its equivalent second pole,
output resistance, input and output capacitance, source and sink currents, linear output
range and input noise from the extracted cusp_ota with its reference; the pseudo-resistor's
current law and current noise from cusp_pseudo; and the pair's gate current, which sets the
pseudo-resistors' operating point. The model holds:

- the midband gain with the OTA's finite transconductance, output resistance and load;
- both band edges, the upper with the OTA's second pole and the lower from the
  pseudo-resistor's law, I = I_SAT tanh(V / V_SCALE) + I_LEAK, at its operating point;
- the DC drop from the gate current and the element's own leakage, which the same law gives;
- slewing at the OTA's source and sink currents, and clipping at the linear output range;
- the OTA's white and flicker input noise and the pseudo-resistors' current noise.

It leaves out the OTA's gradual transconductance curve (THD comes from the transistors), the
common-mode input and CMRR, mismatch, the reference, the settle switches, the ADC's switched
sampling (its 2 pF is a fixed load) and the voltage coefficients of the capacitors.

It runs on Icarus Verilog, which compiles the model in 0.01 s with no C++ build and reads and
writes the records directly. A step takes about 40 us of CPU, so the bench's 20 ms tone takes
about 2 s and the 8 s record about three minutes at a 2 us step. Verilator runs the same
files about 50 times faster after a 12 s build; at these lengths that is not needed.

============ =========== =========== ============ ============ ============ ============
Corner       Gain model  Gain trans. f_high model f_high trans f_low model  f_low trans.
============ =========== =========== ============ ============ ============ ============
tt           21.148 dB   21.153 dB   63.8 kHz     62.5 kHz     0.439 Hz     0.442 Hz
ss_cold      21.078 dB   21.081 dB   36.1 kHz     34.9 kHz     0.408 Hz     0.397 Hz
ff_hot       21.198 dB   21.206 dB   120.0 kHz    124.3 kHz    0.661 Hz     0.687 Hz
============ =========== =========== ============ ============ ============ ============

The model's columns come from the model bench (``signoff sim signoff/channel.toml model`` at
the three corners, on the four extracted blocks), the transistors' from the channel's ac bench
in the same bench. The model's band edges are those of its own equations linearised at the operating
point. The pseudo-resistor's law is fitted over +-0.2 V from a DC sweep of one element with its
tune from the reference, which covers the drop and the output swing; I_SAT is 4.0, 3.8 and
7.4 pA and V_SCALE 210, 190 and 286 mV at tt, ss_cold and ff_hot.

On the 8 s ECG-like record (tests/cases/ecg_beat.txt, 1.5 mV R waves at 72 beats a minute
with 0.2 mV of baseline wander), with its noise on, the model's out has a mean of 0.5002 V and
stays within 0.494 and 0.518 V (model, model run, tt).

.. figure:: ecg.png

   Figure 3. The ECG-like record and the model's out (model, model run, tt).

.. figure:: ecg_corners.png

   Figure 3b. The same record through the channel for 3 s from the operating point: 12 times
   the input and out over the last 2 s, each less its mean (extracted, datasheet run, ecg bench
   at tt, ss_cold and ff_hot).

Layout
------

Each block is drawn by a script of its own in layout/. Every one has no DRC error in the kit's
deck, matches its schematic in LVS, and has no violation of LU.b or of the wide-line spacing
rules in our own rule script (``signoff run`` on signoff/ota.toml, caps.toml, ref.toml and
pseudo.toml, and the channel's layout_rules row).

============ ==================== ===================================================
Block        Size                 Row of its own configuration, worst corner
============ ==================== ===================================================
cusp_ota     228.48 x 58.60 um    open-loop gain at 1 kHz 45.85 dB (at least 45.4)
cusp_caps    597.86 x 307.64 um   Cin/Cf as a gain 21.557 dB (21.48 to 21.68)
cusp_ref     313.84 x 105.22 um   current into the OTA's bias diode 0.355 uA
                                  (0.32 to 1.10 uA)
cusp_pseudo  116.64 x 28.23 um    chain resistance at zero bias 37.2 Gohm (29 to 66)
============ ==================== ===================================================

The OTA's input pair is drawn D-A-B-B-A-D with its cascodes at the row's ends, the output
mirror sits as an ABBA group on the symmetry axis, the tail mirror is split to both outer
ends, and each row is evened to the same width by the length of its end dummy.

The capacitor array holds 55 units of 47.06 um in a 5 by 11 core inside a ring of dummy
strips. The two Cf groups sit in a plus at the centre around one Co unit, and a turn of 180
degrees maps every Cin unit of one side onto one of the other. The xp and xm top plates leave
on TopMetal1 through alternate row gaps to trunks on opposite sides, so no top-plate net runs
over another net's plates, and the bottom plates are on the driven side.

The reference draws the 1:8 pair as D B B A B B | B B A B B D, R1 as eight straight rhigh units
with a dummy at each end, and the PMOS mirror as single fingers about one centroid. The two
halves of the replica MRB face one channel that carries the replica node alone, the servo's
Miller capacitor stands past the end of the servo's row between that channel and vtune's track,
and MFR sits in an isolated p-well.

The pseudo-resistor is one row: the settle switch at the a end, then four stages, each MA, its
n-tap and MB in an n-well on the stage's common node. The followers sit in p-well windows of
one n-well frame over nBuLay, on vfollow, and the sinks beside them in the substrate. The
grading MIMs stand above the row with their top plates on a TopMetal1 bus to b. Every PMOS of
the chain, and the replica in the reference, has its channel length along x.

.. figure:: cusp_ota_layout.png

   Figure 4. The drawn OTA core (layout/cusp_ota.py).

.. figure:: cusp_caps_layout.png

   Figure 5. The capacitor array (layout/cusp_caps.py).

.. figure:: cusp_ref_layout.png

   Figure 6. The reference and tune generator (layout/cusp_ref.py).

.. figure:: cusp_pseudo_layout.png

   Figure 7. The graded pseudo-resistor (layout/cusp_pseudo.py).
