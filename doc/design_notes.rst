Design notes
============

Each entry is a failure met while building the channel, with its cause and the fix.
Figures name the deck and corner that gave them.

Operating point
---------------

- **The default gmin swamped the input nodes.** With ngspice's gmin of 1e-12 S on every
  junction, 0.65 V on xp leaks 0.65 pA, as much as the pair's gate current, and the
  operating point fell back to a transient one that left out at the rail (ac bench, tt).
  We set gmin to 1e-15 S for every channel simulation.
- **Newton stalled near the solution.** On the top netlist the direct iteration oscillated by
  tens of microvolts on x1, x2 and y and gave up; gmin and source stepping failed as well, at
  tt or ss_cold depending on the iteration limits. The same circuit with a 0 V ammeter between
  each pseudo-resistor and its OTA input converged directly in 38 iterations at every corner
  (dc bench). The benches now load a copy of the top netlist that make generates with those
  ammeters and a 0 V source at the OTA output, and run with itl1 = itl2 = 500. At tt and
  ff_hot the direct iteration converges; at ss_cold dynamic gmin stepping fails and true gmin
  stepping reaches the solution.
- **A transient operating point is not a DC solution here.** The inputs settle in seconds, so
  the 10 us transient that ngspice falls back to leaves them anywhere. Every deck switches it
  off (optran 1 1 1 0 0 0), so a failed operating point stops the run, and the node guard
  (reference voltage, xm against xp, out against vcm) catches a wrong state.
- **An open ADC switch of 1e15 ohm made a singular node** (loop bench, state open), and gmin
  stepping then landed out at 0 V. The open switch is 1 Gohm, which isolates the 2 pF above
  80 Hz.
- **The reference's 14-device start-up stack forced gmin stepping** and aborted .noise. One
  0.15u/140u device carries the same current.

Benches
-------

- The dc bench first took the gate current from the vcm feed; the settle switch's junction
  leakage flows there too, so it read -0.33 pA where the gate drew +0.53 pA (tt). The
  ammeters of the probed netlist read the input current itself.
- abstol = 1e-16 in the dc bench made its 2 ms transient take 11 minutes. The ammeters made it
  unnecessary.
- ngspice's ``if $state eq adc`` compares nothing; the loop bench uses strcmp.
- A .param named ln clashes with ngspice's ln(); a control vector named ibias shadowed
  v(ibias). Both were renamed in the reference decks.
- **The thd bench's figures were taken before the mean had settled.** At ss_cold the
  feedback pseudo-resistor's time constant under signal is about 6 s, so a 3 s run still
  drifted 7 mV/s. The bench now starts out at the settled mean. Replicas of the
  pseudo-resistor, off the channel, give the mean current under the output swing at nine
  centres, and the centre that passes the input current is taken. A first dc sweep of one
  replica failed at ss_cold, because every sweep step re-solved the channel's femtoampere
  nodes and needed gmin stepping. A slow transient ramp of the replica then predicted the
  wrong centre, because at ss_cold the chain's inner nodes are too slow to follow 1 kHz, so
  the replicas now run the 1 kHz sine themselves.
- **The predicted centre was still 18 mV off at ss_cold** (drift 2.7 mV/s). Moving out
  changes M8's VDS, the OTA's balance, x1 against x2, and with them the pair's gate current,
  which is a small difference of two large opposing parts. The bench now runs 0.2 s from the
  predicted centre and corrects it once by the drift times Cf over the replicas' slope. The
  drift of the measured run is then 0.07 mV/s at ss_cold (thd bench, extracted core).
- **The settle_n hold of 100 us was too short at ss, 1.08 V and 70 C** (crossings): out was
  still 24 mV from vcm at release and then moved for seconds, so the startup bench gave no
  figure. The hold is 500 us, and out settles within 10 mV of vcm before release at every
  corner and crossing.

Reference
---------

- The start-up pull-up of three 0.15u/10u devices drew 0.12 to 0.22 uA after start, against a
  0.05 uA budget (ref_dc). A 0.15u/140u device draws 11 to 45 nA over the corners.
- The reference comes up on M2's subthreshold current during the ramp, so the first startup
  case never exercises the start-up branch (ref_startup, seven corners).
- The startup bench's second case holds nbias at vss and pbias at vdd until the 10 us ramp
  ends. The branch then brings the reference within 2 % of its final value in 1.15 us at tt,
  1.31 us at ss_cold and 0.92 us at ff_hot, and the error 50 us after the hold is at most
  4e-6 %. The held state already carries 3.8 % (tt), 0.5 % (ss_cold) and 20 % (ff_hot) of the
  final current, because M2's off current flows with nbias at 0 V.
- With the branch removed, in a copy run once outside CI, the core leaves zero by itself after
  13.9 us at tt and 2.6 us at ff_hot, but only after 149 us at ss_cold, where the error 50 us
  after the hold is 99.6 %. The zero-current state is not stable in these models, but at
  ss_cold only the branch meets the ref_settling row.

OTA
---

- **A0 was 41.5 dB** with M7/M8 at L 5u: the NMOS early voltage is about 5 V there, and A0 is
  the pair's gm/Id times the parallel early voltage. L 40u gives 48 dB at 1 kHz into the
  channel's load (ota bench, extracted core).
- **The pair's gate shot noise was under-budgeted.** The drain-overlap tunnelling carried 74 %
  of the first pair's shot noise. With Cin at 80 pF the gate terms fall fourfold in power, and
  the optimum pair moves to 450 um2 (300u/1.5u), where its flicker halves.
- **The pair at 1.08 V and 70 C.** In weak inversion at 70 C the 300u/1.5u pair needs about
  0.05 V of VGS at ff, so its source sits close to xp, while x1 sits a load's VSG below the
  1.08 V supply. With loads at 11u/20u the pair had 45 to 88 mV of VDS there and the gain at ff,
  1.08 V and 70 C fell to 20.6 dB. Loads at 15u/20u (W/L 0.75) raise x1 by 46 mV, and the
  flicker of a load does not depend on its W at a given L, so the noise stayed. The settle
  state's phase margin at ff_hot fell from 64.4 to 61.1 degrees (schematic).
- **The settle state set the phase margin.** With a 2u/0.13u settle switch of about 10 kohm,
  beta fell from 1 to Cf/(Cin + Cf) right at the crossover, and the loop crossed at 165 kHz
  with 56 degrees at ff_hot. A 0.15u/4u switch of 1.0 to 2.6 Mohm (pseudo_switch) moves
  that pole and zero below 25 kHz, so the settle state crosses as the normal one does
  (61 degrees, ff_hot, extracted).
  A 0.15u/5u switch no longer settled xp and xm within a 100 us hold at ss_cold.
- Load W/L below 3 pushed M1 into triode at ss_cold with the inputs at vcm in the first
  build (vcm 0.65 V); at vcm 0.50 V the pair keeps 290 mV there.

Noise
-----

The noise row is met. Four recorded attempts, each with the channel or block figure at tt:

1. First-cut OTA (pair 150u/2u, loads 20u/5u): OTA 9.0 uVrms and gate shot noise 6.4 uVrms
   (ota_open), about 12 uVrms for the channel.
2. Second-pass OTA (pair 100u/1.5u, loads 22.5u/7.5u, M7/M8 2.6u/40u): 10.2 uVrms (noise
   bench).
3. Cin of 60 pF and Cf of 5 pF on the second-pass OTA: 9.4 uVrms (noise bench, trial tree).
4. Revision 2: Cin/Cf 24/2 units, vcm 0.50 V, pair 300u/1.5u, loads 15u/20u, M7/M8
   10.4u/40u, a 0.15u/4u settle switch: 7.05 uVrms on the schematic and 6.82 uVrms with the
   core extracted (noise bench). The extracted pair is 24 separate fingers with drawn
   junction areas, and the kit's model gives them other gate currents than one device of 12
   fingers (dc bench). A what-if with the second-pass pair and loads at 7.5u/15u gave
   7.94 uVrms; doubling the pair's area and lengthening the loads gave the rest.

The pseudo-resistors now contribute 3.3 uVrms, up from 0.9, because revision 2's short series
pairs conduct more at tt (error budget).

The 6.5 uVrms stretch row is still missed. Three recorded attempts at it, extracted core,
noise bench at tt:

1. Revision 2: 6.82 uVrms, 3.35 of it from the pseudo-resistors.
2. Revision 3, the tuned pseudo-resistors at 120 Gohm: 6.64 uVrms. The pseudo-resistors give
   2.10 uVrms, but the OTA rose from 5.94 to 6.31 uVrms: the pair's 10 um fingers give
   4.81 uVrms against 4.38 with 25 um fingers (schematic split).
3. The replica's current lowered to 0.6 times, for 160 Gohm: 6.60 uVrms with 1.87 uVrms
   from the pseudo-resistors, and vtune 77 mV below its upper rail at tt. Not kept, for that
   rail.

With the OTA at 6.3 uVrms, the row needs the pseudo-resistors under 1.5 uVrms, about
240 Gohm, beyond the tune's range at tt, or wider pair fingers again.

Pseudo-resistor
---------------

- An I0 of a tenth of Ig at tt (L about 0.3u) put the band edge at 14 Hz at ff_hot in the
  first build; one pair at L 16u was used there.
- **The mean output shift under signal does not scale with Cf.** A diode-connected pair
  carries the input current by sitting off its centre; under the output swing it rectifies,
  and the mean moves until the average current equals the input current again. For one pair
  at ss_cold, where the drop is several nUT, the shift tends to the swing less
  (nUT/2)·ln(2π·swing/nUT), about 65 mV. The pair's I0 varies about 5000 times from ss_cold
  to ff_hot, so no single size keeps the drop small at ss_cold and the band edge low at ff_hot.
- Series pairs divide the swing among them. From each candidate's current-voltage curve at the
  corners (quasi-static, with the input currents of the dc bench) the shift at ss_cold was
  -70, -48 and -35 mV for one, two and three pairs at L 16u, and the drop grew with the
  number of pairs. Shorter devices lower the drop.
- **Four pairs at L 0.5u met the schematic and failed on the extracted core.** The steeper
  chain turns a small difference of the two inputs' currents into offset: at ss_cold xp and
  xm drew 0.047 and 0.035 pA, the drops were 136 and 99 mV, and the offset was -37 mV, which
  took the excursion to 156 mV. Three pairs at L 0.3u give drops of 117 and 108 mV and -9 mV
  of offset at ss_cold.
- Each device's well is on its own source, so the chain conducts alike in both directions;
  wells on the far end gave up to +9 mV of shift at ff_hot in the same analysis.
- The price is the band edge at ff_hot, 62 Hz against 14.6 Hz in the first build (stretch
  row), and 3.3 uVrms of noise at tt. A pseudo-resistor whose gate bias tracks the leakage,
  rather than a diode-connected one, would hold both and is left to a later revision of the
  plan.
- The settle switch's well is on its b side, so it adds no junction leakage to xp or xm. In
  the first build its 2u drain on a well at vdd leaked 5 pA into a at ff_hot.

Revision 3: input node
----------------------

At ff_hot revision 2 put 14.4 pA on each input node (dc bench, extracted core), which bounds
the lower band edge near 5 Hz with any pseudo-resistor, and its diode-connected element gave
62 Hz there and 3.35 uVrms of the noise at tt. Revision 3 lowers the node current first and
tunes the element second.

**Pair drain.** One pair device at 1.1 uA with its gate at 0.50 V (bench/char/pair_drain.spice,
``make char``) draws, in pA out of the gate:

=============== ========== ============ ============= ============ ============ ============
Device          Drain at   tt           ss_cold       ff_hot       ss, 1.08 V,  ff, 1.08 V,
                                                                   70 C         70 C
=============== ========== ============ ============= ============ ============ ============
300u/1.5u       load       +0.66        -0.26         +45.2        -0.24        +4.4
300u/1.5u       VDS 120 mV -0.67        -0.29         +3.8         -0.23        +3.3
212u/2.12u      VDS 120 mV -0.98        -0.37         +1.0         -0.35        +0.7
150u/3u         VDS 120 mV -1.58        -0.55         -2.3         -0.58        -2.5
75u/6u          VDS 120 mV -4.5         -1.40         -14.7        -1.66        -14.8
300u/1.5u, 0.55 VDS 120 mV -0.74        -0.30         +3.1         -0.25        +2.6
=============== ========== ============ ============= ============ ============ ============

"load" is the drain at the level that revision 2's diode load M3 gives it at 1.1 uA (0.67,
0.50 and 0.86 V at tt, ss_cold and ff_hot). The overlap part grows exponentially with the
drain's height, so holding the drain 120 mV above the source cuts the ff_hot current tenfold.
A narrower pair at the same area lowers it further at ff_hot but raises it at every other
corner, and a higher vcm (last row) changes little. We kept revision 2's 300u/1.5u pair and
put an NMOS cascode (M1C, M2C, 24u/1u) on it.

- **The cascode must act only at fast and hot.** A cascode that holds the pair's VDS at 130 mV
  everywhere (gate one VGS above the tail) lowers the drain at ss_cold too, where the channel
  part then dominates and the drop grows past 0.2 V. vcasc is therefore three NMOS diodes in
  cusp_ref: high at slow and cold, where the cascode sits in triode and out of the way, and
  low enough at ff_hot to hold the drain near 0.6 V.
- **Two long diodes put vcasc 0.25 V too high at ff_hot.** At 0.3u/32u they are strongly
  inverted, and the reference's current rises 1.8 times at ff_hot, so vcasc rose with the
  overdrive and the cascode never clamped (-18 pA). Three 0.3u/3.3u diodes sit near their
  threshold voltages: 138 mV on the pair and -1.4 pA at ff_hot on the schematic.
- **The OTA bench with an ideal bias missed its row.** Fed from fixed currents the cascode
  clamped at ff_hot with 39 mV on the pair, and the open-loop gain fell to 45.1 dB. The bench
  now biases the core from cusp_ref, as the channel does: 46.3 to 49.6 dB.

**Element.** One stage of two anti-parallel 0.15u/0.3u PMOS (bench/char/pseudo_stage.spice),
tuned to 25 pS:

================================ ======= ======== ======= ============ ============
Well control                     tt      ss_cold  ff_hot  ss, 1.08 V,  ff, 1.08 V,
                                                          70 C         70 C
================================ ======= ======== ======= ============ ============
vtune above the node (V)         0.242   0 (rail) 0.30    0.227        0.30 (rail)
g0 (pS)                          25      1.69     1490    25           1490
alpha (1/V)                      5.5     7.2      4.8     5.3          4.8
end node's junction leakage (fA) 1.3     0        127     84           127
drop at 0.1 / 1 pA (mV)          4 / 36  48 / 123 < 2     1 / 35       < 2
================================ ======= ======== ======= ============ ============

Gate control reaches 25 pS at every corner, but the stage saturates at 1.4 to 2.0 pA, which
leaves no margin over the ff_hot node current, so we chose well control. cusp_pseudo is three
such stages with all six wells on vtune. cusp_ref's tune generator holds a replica of 160
stages in parallel at 0.31 nA (17 nA from a divider off the reference, mirrored down) 59 mV
below vcm with an NMOS servo pair of 8:1, between a lower clamp and an upper rail one VSG
above vcm (bench/char/tune.spice). It draws 44 nA at tt.

=========================== ======= ======= ======= ============ ============
Tune generator and chain    tt      ss_cold ff_hot  ss, 1.08 V,  ff, 1.08 V,
                                                    70 C         70 C
=========================== ======= ======= ======= ============ ============
vtune - vcm (V)             +0.251  -0.175  +0.298  +0.214       +0.294
chain R (Gohm)              120     449     1.98    88           1.95
settling after the ramp     186 us  126 us  26 us   251 us       27 us
=========================== ======= ======= ======= ============ ============

- **The unpowered channel did not converge at ss_cold.** With vcm up and vdd at 0, vtune sat
  at 0 V and the p+ diffusions on vcm, xp and xm forward-biased the wells of the replica and
  the chains (39 uA into the replica through the 10 kohm vcm feed). A long PMOS keeper (MK1)
  from vcm to vtune, with its gate on vdd, holds vtune at vcm until vdd rises past it. The
  startup bench still failed to find that operating point with the extracted core, so it now
  starts from every node at 0 V.
- **The extracted core's operating point failed at ss_cold with 5 um pair fingers.** The
  compact layout first drew the pair as 60 fingers of 5 um; Magic's netlist gives each finger
  with pre_layout = 0 (shorter gate overlap), and no gmin or source stepping converged. The
  same fingers with pre_layout = 1, or merged, converged, and so did 10 um and 25 um fingers,
  while 12.5 um fingers failed too. The pair is 30 fingers of 10 um, so its row came out
  shorter, and its end dummies are 58.6 um long to pad it to the other two (14,484 um2).
- **A fixed well rectifies the output swing at ss_cold.** With the wells on vtune, the
  replicas of the thd bench put the settled mean 40 mV below vcm at ss_cold (alpha 8.4 per
  volt with vtune 0.175 V below the node), twice the 19 mV that the plan estimated, and the
  excursion was 168 mV against 150 mV, still drifting 5.7 mV/s (thd bench, extracted core).
  The stage wells are now an internal node of cusp_pseudo, coupled to b and to vdd by two
  0.5 pF cmim capacitors and held at vtune through an anti-parallel 4u/0.3u pair, so at 1 kHz
  they follow half of b's swing and the two ends of the chain modulate in opposite senses.
  The predicted shift falls to -6 mV at tt and -20 mV at ss_cold, and the excursion to 118,
  143 and 129 mV (tt, ss_cold, ff_hot). Coupling to xm instead of vdd would have added to
  Cf. A switch on settle_n sets the well while settle_n is low.
- **A weaker well path left nine replicas without an operating point.** With the path at
  0.6u (8.5 pS at ss_cold) the thd bench's nine replicas found no operating point at
  ss_cold, even alone; at 2u (25 pS) they did with 1 pF capacitors, and at 4u with the
  0.5 pF ones. At ff_hot the path conducts tens of nanosiemens and the well follows 1 kHz
  only in part, and the rectification there is the fixed well's.
- **vtune had not settled at the release at ss_cold.** It must slew from vcm, where the
  keeper holds it, down to 0.31 V across both wells while settle_n is low, and with 1 pF
  capacitors and a 3 nA servo tail it was still 271 mV away at 500 us (startup bench). With
  0.5 pF and a 6 nA tail it is 7.9 mV away; the servo's step at tt settles in 51 us with no
  overshoot (tune deck).
- **One correction of the thd bench's start did not settle at tt.** The slope of the replicas
  misses the settling rate with the coupled well, and a first run left 2 mV/s. The bench now
  runs twice from the predicted centre and takes the secant of the two drifts.
- **The extracted pair draws twice the schematic's current at ss_cold.** Its shorter overlap
  leaves the channel part: 0.23 pA into each input against 0.13 pA, so the drop was 125 mV
  against the 120 mV target (row drop_cold), and a longer lower clamp moved it by less than
  1 mV. The doubled servo tail lowers vtune at ss_cold from 0.325 to 0.310 V, and the drop is
  119 mV.
- **The band edge at ff_hot is set by the element, not the current.** The node current there
  is 1.2 pA, which with a 70 mV lift would allow 0.4 Hz, but 0.3 V of well authority lowers g0
  only five times, to 1.5 nS a stage, so the band edge is 12.9 Hz with the wells on vtune and
  14.8 Hz with the coupled well, whose path adds its conductance there (62 Hz in revision 2). The
  1 Hz goal needs about 125 pS a stage there, which at the element's 4,000:1 spread from
  ss_cold leaves too little conductance at ss_cold for the drop. Gate control, or a wider
  authority with the cold rail forward-biased further, is what could reach it.
- The model's pseudo-resistor law is now fitted from a sweep of b with a held at vcm, as out
  moves across the feedback element, so its asymmetry carries the well's rectification. The
  model's lower band edge agrees with the transistors within 2 % at every corner (model
  bench, sign-off run): 0.193 against 0.193 Hz at tt, 0.080 against 0.080 Hz at ss_cold,
  15.1 against 14.8 Hz at ff_hot. With the coupled well the DC law holds more rectification
  than the channel shows at 1 kHz, which the model's mean shift overstates.

Distortion at ff_hot
--------------------

THD at ff_hot was -40.6 dBc in the first build, and -39.3 dBc again once vcm moved to 0.50 V:
M8 (5.2u/40u) entered triode at the bottom peak, 0.41 V. M7/M8 at 10.4u/40u give -53.1 dBc on
the extracted core with the bottom peak 0.39 V above vss. A wider M8 lowers y, which widens
the gap between M7's and M8's VDS and the OTA's systematic offset, and moves the gate
currents apart (Pseudo-resistor).

Output range under signal
-------------------------

In the first build the mean output moved -49 mV at ss_cold and +39 mV at ff_hot and the
excursion missed 150 mV. With three series pairs at L 0.3u and the bench starting at the
settled mean, the excursion is 114, 127 and 115 mV (tt, ss_cold, ff_hot), with a drift of at
most 0.74 mV/s (thd bench, extracted core). The error budget gives the terms.

Behavioural model
-----------------

- **The upper band edge came out a third low.** The first model had the OTA's
  transconductance flat, and its band edge was the single-pole one, 61 kHz at tt against
  91.5 kHz on transistors. The OTA's transconductance already lags 28 degrees at 100 kHz (the
  mirror poles of the long M5/M6 and M7/M8). The model now carries one equivalent pole, F_P2,
  read where the phase of the transconductance reaches -45 degrees (168 kHz at tt, 136 kHz at
  ss_cold), and its band edge is 88 kHz at tt, 52 kHz at ss_cold and 154 kHz at ff_hot against
  91.5, 51.1 and 172 kHz (model bench).
- **The gate current read through a voltage source was noise.** At ss_cold the current of
  the source that held the OTA input came out as 3.6 fA, the size of a rounding error, where a
  10 Gohm feed reads 9 fA at the same level. A source's current is a solved branch current,
  held only to the solver's current tolerance (abstol, 1 pA). The model bench feeds both
  inputs through 10 Gohm and takes the current from the drop, which is held to microvolts.
- **The input level did not converge by iteration.** The drop across a pseudo-resistor moves
  the input level, which moves the gate current, and at ss_cold the loop gain of that
  iteration is about one, so two passes jumped between 0.33 and 0.65 V. The bench now sweeps
  the gate current over the input level and takes the level where the pseudo-resistor's law
  and the gate current agree.
- **The blocks and the channel disagree on the input level at ss_cold.** From the blocks the
  inputs sit 85 mV below vcm (gate current 60 fA), where the channel's own operating point
  puts them 117 mV below (88 fA through the ammeters). The drain, tail and bias voltages of the
  pair agree to 1 mV in both, so the difference is in the femtoampere solution of the
  high-impedance input nodes, not in the circuit. The model's lower band edge at ss_cold is
  0.016 Hz against 0.019 Hz on transistors; at tt and ff_hot both agree within 1 %.
- **A transconductance criterion gave the rails as the output range.** Near either rail the
  output device in triode still passes half the signal current, so the transconductance
  never falls below half. The output range is now where the OTA's open-loop gain stays within
  6 dB of its value at vcm: 0.255 to 0.965 V at tt.
- **The model follows the capacitor array.** With the planted fault that ties one Cf unit to
  vcm (tests/faults/cf_unit_on_vcm.patch), the model bench run once on the patched copy gives
  26.77 dB at tt against 26.76 dB on transistors, so the model's gain moves with the array
  and its error stays at 0.015 to 0.022 dB over the three corners.
- **Icarus spends about 40 us of CPU on a step.** Eight seconds of record at a 1 us step
  takes five and a half minutes. The comparison bench runs 20 ms at 0.5 us; ``make model``
  runs the 8 s record at 2 us, where the model's gain at 50 kHz is within 0.14 dB of its
  continuous-time value, in about three minutes.

Layout rules
------------

- **The kit's deck misses a gap between two wide lines.** Its wide-line spacing checks (M1.e,
  Mn.e, Mn.f and TM2.bR) are written against the whole layer with KLayout's shielding, which
  hides a gap whose both sides are wide: two 0.31 um Metal1 lines 0.19 um apart over 5 um give
  no marker. Our rule script (layout/ihp_rules.py) checks wide lines among themselves and the
  rest against them, and measures LU.b as a true 20 um distance from every part of the N+
  area. The compact core of revision 3 has no violation of either (rules bench); the
  distances of revision 2's core (0.74 um nearest wide-line gap, 14.4 um to the farthest N+)
  were not measured again.

Crossings
---------

Every channel bench, and the OTA's own bench, was run once on revision 2's extracted core at
the crossings that the ranges allow (``make crossings``). The passives follow the process corner
in the first four rows; in the last two they are set against it.

======================== ======== ======== ======== ======= ========== ======== ======= =========
Crossing                 Gain dB  f_high   THD dBc  PM deg  Excursion  Pair VDS CMRR    OTA A0
======================== ======== ======== ======== ======= ========== ======== ======= =========
ss, 1.08 V, 70 C         21.08    61 kHz   -57.5    74.2    114 mV     116 mV   66.5 dB 46.3 dB
ss, 1.32 V, 70 C         21.13    71 kHz   -55.5    71.7    116 mV     326 mV   75.0 dB 47.5 dB
ff, 1.32 V, 0 C          21.19    148 kHz  -57.0    59.7    121 mV     363 mV   77.3 dB 48.7 dB
ff, 1.08 V, 70 C         21.02    111 kHz  -57.2    68.5    112 mV     81 mV    63.2 dB 47.1 dB
ss, passives bcs         21.15    112 kHz  -56.5    68.0    146 mV     299 mV   73.4 dB
ff, passives wcs         21.13    80 kHz   -55.2    65.3    115 mV     346 mV   74.0 dB
======================== ======== ======== ======== ======= ========== ======== ======= =========

Every binding row holds at every crossing, and so do the release gain (20.57 dB least, ff,
1.08 V, 70 C) and the drift of the settled mean (0.75 mV/s most). Three findings:

- At ss, 1.08 V and 70 C the startup bench first gave no figure, because out was still
  24 mV from vcm when settle_n rose at 100 us (Benches). With the 500 us hold the reference
  settles within 7e-5 % and out within 10 mV before release. Row startup_hot_low_supply keeps
  this crossing in the sign-off.
- The pair's VDS falls to 116 mV at ss, 1.08 V and 70 C, and to 81 mV at ff, 1.08 V and 70 C,
  against the 4 UT of the pair_headroom row. The pair then sits near the edge of saturation:
  the gain and THD hold, and CMRR falls to 63 dB. This stays listed in signoff/pending.
- **Revision 3 at the 1.08 V, 70 C crossings** (dc bench, extracted core, run through the own
  rows of signoff/channel.toml): the pair has 155 mV at ss, which closes that crossing, and
  97 mV at ff, still short of 120 mV. Three attempts are on record at ff: 81 mV in revision 2
  (loads at W/L 0.75), 74 mV on revision 3's schematic with 25 um pair fingers, where the
  cascode sits in triode and costs 11 mV, and 97 mV on the compact core, whose 10 um fingers
  raise VGS1. VDS1 = vdd - vcm - lift - (VSG3 - VGS1), with VSG3 - VGS1 near 0.48 V there, so
  the row needs lower-VSG loads (wider M3 to M6, against the core's area and the x1 pole) or a
  higher VGS1 (a narrower pair, against its gate current at every other corner). It stays in
  signoff/pending as row pair_headroom_hot_low_supply. The other crossings were not run again
  for revision 3.
- With the passives at bcs against ss transistors the excursion is 146 mV, the closest of any
  case to 150 mV. The pseudo-resistor drops there are 159 and 153 mV (dc bench), against 117
  and 108 mV at ss_cold, and the tail keeps 198 mV.

Revision 4 at the crossings
~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make crossings`` on revision 4 (extracted core; the thd bench then ran for 2 s):

======================== ======== ======== ======== ======= ========== ======== ======= =========
Crossing                 Gain dB  f_high   f_low    PM deg  Excursion  Pair VDS CMRR    OTA A0
======================== ======== ======== ======== ======= ========== ======== ======= =========
ss, 1.08 V, 70 C         21.10    44 kHz   0.30 Hz  73.5    121 mV     228 mV   76.0 dB 46.4 dB
ss, 1.32 V, 70 C         21.15    50 kHz   0.33 Hz  73.2    130 mV     389 mV   77.1 dB 47.4 dB
ff, 1.32 V, 0 C          21.20    102 kHz  0.79 Hz  60.4    115 mV     267 mV   78.7 dB 49.1 dB
ff, 1.08 V, 70 C         21.17    113 kHz  0.67 Hz  63.3    121 mV     171 mV   81.2 dB 48.6 dB
ss, passives bcs         21.15    78 kHz   0.84 Hz  71.5    116 mV     267 mV   78.5 dB
ff, passives wcs         21.15    55 kHz   0.44 Hz  63.6    127 mV     115 mV   75.3 dB
======================== ======== ======== ======== ======= ========== ======== ======= =========

Every binding row holds at every crossing. THD is -55.3 dBc at worst (ss, 1.32 V, 70 C).
Three findings:

- **The mean had not settled by 2 s at ss, 1.32 V and 70 C.** It moved 15.9 mV under the
  swing and still drifted 1.03 mV/s between 1.8 and 2.0 s, against 1 mV/s. The thd bench now
  runs for 2.4 s and takes its drift between 2.2 and 2.4 s, which gives 0.32 mV/s there
  (signoff sim of the thd bench at that crossing).
- **The pair's VDS falls to 115 mV with fast devices and wcs passives** (1.32 V, 70 C), and to
  106 mV with the same corner at 1.08 V. The higher rhigh lowers the reference current, and
  with it vcasc, so the cascodes hold the pair's drains lower. Gain, THD and CMRR hold there.
  This stays listed in signoff/pending.
- **The startup bench gave no figure at fast devices, wcs passives, 1.08 V and 70 C:** the
  transient stopped with its time step too small 10 us into the supply ramp. The same bench
  at 1.32 V there, and at every other crossing, settles the reference within 9e-3 % and vtune
  within 0.04 mV of its final value. This stays listed in signoff/pending.

Revision 4: gate-tuned pseudo-resistor
--------------------------------------

Each stage is two PMOS back to back on a common node, in an n-well on that node, with their
gates held vtune below it. Finding a way to hold the gates there took most of the work:

- **Gates tied to a fixed voltage rectify the swing.** With every stage's gate on one
  vtune, the common nodes swing with out and the VSG with them, so the conductance follows
  the signal at 1/(n UT), about 30 per volt. Under the 20 mVpp test the mean of out fell
  42 mV in 0.3 s at tt and was still moving (scratch copy of the thd bench, extracted core).
  The gates must follow their node.
- **AC-coupled gates do not converge at ss_cold.** A coupling capacitor from each common node
  to its gate, with the DC level from vtune over a long anti-parallel pair, left each gate on
  a DC path of about 1 pS at ss_cold. The operating point failed there with reltol 1e-4, and
  with 1e-3, unless that path was about 1 nS (a 1 Gohm test resistor converged, 1 Tohm did
  not). A path of 1 nS at ss_cold is about 4 uS at ff_hot, which puts the coupling's corner
  far above 1 kHz. A MOS path whose far end does not follow the gate also rectifies the gate's
  swing, so the gate's DC level moves by about the same amount as with fixed gates. We
  dropped the coupling.
- **A PMOS switch with its gate at vdd leaks into its well.** The first gate-initialising
  switches (0.15u/1u PMOS, well on the stage's node) drew about 0.2 nA each of gate current
  into that node at tt. Any switch on these nodes is NMOS or has its well on a driven net.
- **The follower.** Each stage's gates are now driven by an NMOS source follower from the
  common node, with its body on its source, and sunk by an equal NMOS from vtune. Equal
  devices at equal current have equal VGS, so the stage's VSG equals vtune at every corner
  (0.149 V against 0.149 V at tt, dc bench). Every node is driven, and the operating point
  converges at all five corners.
- **The follower's drain at vdd tunnels into the node.** With 0.7 to 0.8 V from gate to
  drain, the overlap tunnels about 0.14 pA per um of width at tt and 1.5 pA per um at ff_hot
  (one-device deck). The drains sit on vfollow, one PMOS VSG above vcm, about 0.7 to 0.8 V.
- **vfollow collapsed when the followers drew more than its source.** With 1u/4u followers
  they drew 4 nA each at tt and 5 nA at ss_cold, MV1 could not supply them, and vfollow fell
  to 0.35 V with the followers in triode. The followers are now 0.15u/12u and MV1 carries about
  0.2 uA at tt.
- **A replica with a floating common node latched at power-up.** A back-to-back replica
  stage's common node was pumped to 0.9 V by the replica gate's rise with vfollow, above
  vfollow itself; the follower could not pull the gate back, the replica conducted into its
  drain node, and the servo held vtune at 0 (startup bench, tt). The replica is now one
  device with its source and well on vcm, as a conducting stage has them on its node, and
  its follower's gate is on vcm.
- **The servo oscillated with 0.6 pF.** The servo's crossover sat far above the replica node's
  and the replica gate's poles, and vtune swung by 100 mV in the startup bench. A 5 pF
  capacitor made vtune the dominant pole, and a tail of 4 nA at ss_cold (7 nA at tt) still
  slewed it within the hold; vtune was then within 0.5 mV of its final value at the release of
  settle_n at every corner (startup bench). That servo still had too little phase margin, which
  no bench measured then (Tune servo stability).
- **The swing gathers on the last stage.** Each stage's n-well loads its node with about 5 fF
  to the substrate, so at 1 kHz the swing divides unevenly along the chain and the stage
  next to out carries most of it. That stage conducts less on average and the mean of out
  moves by a few millivolts, settling with the chain's time constant: removing the well load
  in a scratch copy cut the drift from 11.5 to 2.3 mV/s (thd bench, 0.2 s, tt). A 50 fF
  capacitor across each stage evens the division (0.6 mV/s at tt), but a cmim there breaks
  the operating point at ss_cold, where its 55 mohm series resistor sits between two
  picosiemens nodes (an ideal capacitor of the same value converges). The thd bench therefore
  runs for 2.4 s, long enough for the mean to settle, and takes its drift between 2.2 and 2.4 s;
  a 2 s run left 1.03 mV/s at ss, 1.32 V, 70 C (crossings).
- **Revision 3's coupled-well element did not follow the new tune.** Its nine replicas and
  two correction runs in the thd bench are gone with it; the bench starts from its operating
  point.


Revision 4: tune law
--------------------

bench/char/tune.spice weighs the plan's two laws on the schematic (``make char``, five corners).
The replica of the input node is three of the pair's 30 fingers on the OTA's tail, their drains
through a tenth of M1C and M3, into ten cusp_pseudo in series, with an ideal servo that holds the
node 35 mV from vcm and a clamp at 120 Gohm. The temperature-led law is cusp_ref as built.

================ ======= =========== ======= ======== ======== ============== ========
Corner           Built   Built chain Built   Node law Node law Replica offset Node law
                 vtune   R           f_low   vtune    f_low    from vcm       settling
================ ======= =========== ======= ======== ======== ============== ========
tt               0.151 V 51 Gohm     0.47 Hz rail     132 Hz   -173 mV
ss_cold          0.253 V 49 Gohm     0.48 Hz rail     13.7 Hz  -253 mV        0.28 s
ff_hot           0.024 V 37 Gohm     0.65 Hz 0.031 V  0.80 Hz  +35 mV         17 ms
ss, 1.08 V, 70 C 0.158 V 67 Gohm     0.36 Hz rail     53 Hz    -136 mV
ff, 1.08 V, 70 C 0.023 V 38 Gohm     0.63 Hz 0.021 V  0.60 Hz  +39 mV         25 ms
================ ======= =========== ======= ======== ======== ============== ========

We built the temperature-led law. It settles from the supply ramp to within 5 mV in 0.45 ms at
ss_cold, inside the 500 us settle_n hold, and the band edge stays within 0.36 to 0.65 Hz. The
replica of the input node failed in two ways:

- **Its chain carries the followers' own current.** Ten scaled chains in series carry ten times
  one chain's follower gate current, while the finger carries a tenth of the pair's gate current,
  so the replica node sits 136 to 253 mV below vcm and the servo rails at tt and at both ss
  corners. A replica at 1/N with minimum-size followers has the same fault.
- **It settles with R times the finger's gate capacitance,** about 0.28 s at ss_cold with a
  working law (78 fF a finger at tt), against the 500 us hold.

The followers' gate current is also a term of the channel's own input current:

- **Each follower draws its gate current from its stage's node.** MF's gate sits on the common
  node with its drain on vfollow, and igs + igd is about 0.26 pA at tt (one-stage operating
  point). Each cusp_pseudo therefore draws about 0.5 pA out of each end at tt and ss_cold
  (pseudo_switch deck), several times the pair's own 0.03 pA with this OTA, and the input current
  on xp is -0.32 pA at tt in the dc bench. The drops it gives (12 and 42 mV at tt and ss_cold) are
  within their rows. A smaller follower gate, or a vfollow nearer the node, lowers it.

Revision 4: band edge and the ECG row
-------------------------------------

The ecg bench plays the project's ECG-like record through the channel and correlates out with
12 times the differential input over the last 2 s. The record carries a 0.3 Hz baseline wander
of 0.2 mV, which the channel's high-pass is there to remove, and an ideal first-order edge on the
record gives 0.995, 0.966, 0.93, 0.89 and 0.86 at 0.08, 0.19, 0.3, 0.5 and 1 Hz. The row's 0.95
therefore needs a band edge of about 0.23 Hz or less at every corner. Three attempts, each on the
extracted core (signoff sim of the ac, thd and ecg benches at the three corners):

.. list-table::
   :header-rows: 1

   * - Tune
     - Band edge (tt, ss_cold, ff_hot)
     - ECG correlation
     - What it cost
   * - Replica at 0.1 nA (built)
     - 0.44, 0.40, 0.69 Hz
     - 0.915, 0.901, 0.885
     - nothing; every other row met
   * - Replica at 50 pA
     - 0.29, 0.30, 0.47 Hz
     - 0.926, 0.921, 0.906
     - drift 1.6 mV/s at tt
   * - Stages 0.15u/20u, replica at 33 pA, leak doubled
     - 0.22, 0.24, 0.22 Hz
     - 0.963, 0.938, 0.954
     - at ff_hot the mean moved 24 mV, THD -50.6 dBc, drift 2.7 mV/s

In the third, vtune sat 6 mV above ground at ff_hot: the stages needed a VSG near zero, and the
followers then carried so little current that their gates lagged the swing. A follower four
times as strong as its sink, which would let vtune sit higher, ran away at ss_cold: its larger
drain voltage on the dropped input nodes lowered the stages' VSG below the replica's, the drop
grew to 228 mV and vfollow collapsed. A fourth attempt, with 20u stages, a follower twice as strong
as its sink, a replica at 30 pA and the doubled leak, gave 0.97 and 0.96 at tt and ss_cold, but
the leak then outgrew the replica current at ff_hot: vtune railed at 6 mV, the edge fell to
0.034 Hz and the correlation to 0.887, and at ss_cold the drop reached 118 mV and the mean moved
36 mV under the swing. The row stays open in signoff/pending. A flatter tune law
(a current that follows temperature alone, not the reference's rise at fast process) is the
lever; the chain's time constant grows with it, so the thd bench would need a longer run.

Drawn blocks: capacitor array
-----------------------------

- **MIM.gR.** A ring of full-size dummy units put 201,500 um2 of MIM in the block, and the
  kit's deck runs the recommended per-chip limit of 174,800 um2 by default as an error. The
  ring is now made of 10.6 um strips, and the block holds about 137,000 um2. The ADC's
  capacitor counts towards the same chip limit.
- **TM1.b beside the tracks.** Channel tracks 1.0 um from the MIM edge were only 1.22 um from
  the top plates, because the PCell keeps its plate 0.22 um inside the MIM, against 1.64 um.
  The row gaps went to 5.0 um and the trunks to 1.5 um from the MIM.
- **TM1.b on the dummies.** At 10 um the PCell's via grid puts a dummy's top plate 0.04 um
  outside its MIM. At 10.6 um the plate stays 0.26 um inside.
- **TV1.b.** The last core column's ring dummy and the right-hand ring dummy put their shorting
  tabs in one column gap. The dummies of the top and bottom rows now put theirs outside the
  array, so every gap takes tabs from one side only.
- **Co.** One 10 pF MIM breaks MIM.g (5,625 um2 a device), so Co is three array units.
- **A schematic fault no longer reaches the channel.** Once a block's layout is in the channel's
  configuration, a patch to its schematic changes nothing that the channel simulates: the Cf
  unit moved to vcm left the gain at 21.156 dB. The slip is now planted in the layout script
  for the channel's gain row, and the schematic slip is caught by LVS in the array's own
  configuration. The start-up injector's fault moved the same way once the reference was drawn.
- **xp to xm coupling.** The extraction gives 248 fF between xp and xm, from the TopMetal1
  tracks and plates that run beside the other side's plates. It lowers the upper band edge by
  about 2 % (64.1 to 62.8 kHz at tt). A grounded shield in the gaps would remove it; there is
  none yet.

Drawn blocks: reference
-----------------------

- **pSD.b.** Neighbouring PMOS of unequal height, 0.6 um apart, left pSD gaps of 0.24 um
  against 0.31 um. One pSD box now covers each PMOS group.
- **V2.b and M2.b.** Two stubs of one net, 0.38 um apart, met a shared track from both sides
  and left two Via2 0.19 um apart with a Metal2 notch. The stub from above now lands on the
  other stub's via through a Metal2 bar.
- **Facing stubs of different nets.** The script's own check caught vdd and pbias stubs that
  would meet in one channel after the rows were reordered. Tracks shared by both rows of a
  channel are ordered so that, where two stubs face each other at one x, the net from below
  takes the lower track.
- **Wiring on the replica node.** The first extraction put about 100 fF on the replica node (a
  340 um drain line for MRB and tracks beside it). The servo, which charges that node from a
  fraction of a nanoampere, then rang through the settle_n release, and vtune was 43 mV from its
  final value at ss_cold (0.47 mV on the schematic). The startup deck was rerun with one net's
  extracted capacitance removed at a time, and only the replica node mattered. The two halves of
  MRB now face one channel that carries the replica node alone, with MT4 and MS1 at its ends:
  about 28 fF, and 14.7 mV at release. The remaining error settles after the release at ss_cold
  and is not held by a row. More current in the replica sink or a longer hold would remove it.
- **R1.** Eight straight rhigh units of 15.36 um with a dummy at each end replace the 30 um
  resistor with three bends: 182.93 against 182.95 kohm at tt.

Drawn blocks: pseudo-resistors
------------------------------

- **The followers' isolated p-wells.** Each follower sits in a p-well window over nBuLay in an
  n-well frame on vfollow. A test cell with one follower passed the kit's deck and LVS, and
  Magic gave the follower's body as the window's own net. Without the nBuLay the same cell fails
  LVS with the body shorted to the substrate, so the check does see the body.
- **nmosi.c.** The kit's deck counts every Activ over nBuLay and outside the n-well as isolated
  p-well Activ, the follower's own P+ tie included, and holds it 0.39 um from the frame. The tie
  sat 0.35 um from the window's edge and moved to 0.55 um.
- **M2.c1 and M2.d.** The settle switch's gate head had a bare Via1. A Metal2 pad of 0.3 by
  0.29 um then failed the least area; 0.3 by 0.59 um passes.
- **Junction areas.** The PCell's dogbone ends give each source and drain 0.1005 um2 and 1.34 um
  of perimeter, where the model computes 0.051 um2 and 0.98 um from w = 0.15 um. The hot leakage
  into a at zero bias moved from -207 to -134 fA in the pseudo bench, and xp's node current at
  ff_hot from -0.18 to -0.23 pA in the channel.
- **Magic extracts no well junction.** Each stage's n-well on its common node c is 24.3 by 1.6 um,
  about 27 fF to the substrate at 0.5 V with the kit's n-well-on-nBuLay junction (the nearest
  model the kit has), against the 5 fF estimate of the schematic. Magic's extraction gave c
  0.3 fF to ground, and the channel's thd bench looked better than the schematic (mean shift
  -1.4 mV at tt). The ground capacitance on c decides how the 1 kHz swing divides along the
  chain: with 27 fF added to each c, most of the swing fell on the last stage, which rectified
  it. The mean moved -48, -46 and -38 mV, out_range reached 162, 159 and 152 mV against 150, and
  THD at ff_hot was -48.6 dBc (thd bench at the three corners, extraction with 27 fF on each c).
- **Fix: graded chain.** A MIM from each c to b of Cwell p/(1 - p), with p = 1/8, 3/8, 5/8 and
  7/8 the node's place along the chain (3.9, 16.5, 45.8 and 192 fF), holds each node at its
  share of the swing, as grading capacitors do on a string of insulators. The same thd run with
  the grading gave a mean shift of -3.1, 1.3 and -2.2 mV, out_range 117 mV and THD -53.7 dBc at
  ff_hot. The followers' p-well windows add about 63 fF from g to vfollow; adding them changed
  none of those figures by more than 0.1 mV or 0.01 dB. The layout script now lists every well's
  junction capacitance, and ``make extract`` adds it to Magic's netlist of cusp_pseudo, which the
  channel and the block's own configuration simulate.

Drawn blocks: channel
---------------------

- **Model bench at ss_cold.** With the drawn reference the OTA gate deck's top level (inputs
  fed at 0.56 V) failed its operating point at ss_cold, and the model_gain row had no value
  there. A second start for the failing level does not help in ngspice, which keeps the
  nodesets of the first parse through alterparam and reset. Start values for vcasc (0.9 V) and
  nres (0.07 V), with vtune's raised from 0.05 to 0.15 V, converge at every level of the three
  corners; four sets were tried, and the others each left one level unsolved at ss_cold or
  ff_hot.
- **ECG correlation.** The ecg row fell from 0.915, 0.901 and 0.885 (tt, ss_cold, ff_hot, OTA
  alone drawn) to 0.899, 0.909 and 0.862 with the four blocks drawn, at unchanged band edges.
  The chain's wells and grading are not the cause: at tt and ff_hot the drawn chain gives
  0.899 and 0.863 with Magic's capacitance alone, and the chain's schematic with the other
  blocks drawn gives 0.882 and 0.869 with the grading and 0.880 and 0.869 without it (ecg
  bench, signoff sim). The part that the drawn array and reference take was not traced
  further. The row was open before and stays in signoff/pending.
- **vtune at the release.** With the drawn reference and chain the startup bench reads vtune
  5.4, 16.6 and 0.0004 mV from its final value at the release of settle_n (tt, ss_cold, ff_hot),
  against 0.5 mV or less on the schematics. Every channel row is met, gain_release among them
  (21.07 dB at ss_cold just after the release), and out is within 10 mV of vcm at the release.
  The servo's Miller capacitor has since removed this error (Tune servo stability).
- **Two layouts built at once.** The faults check builds its patched copies side by side, and
  one build of the reference stopped in the kit's PCell library with a missing
  /tmp/via_stack_code_pre.py. The library writes its preprocessed modules under fixed names in
  the temporary folder and deletes them once loaded, so a second KLayout run loses the file.
  ``make layout`` gives every KLayout run a temporary folder of its own (TMPDIR).

Drawn blocks at the crossings
-----------------------------

``make crossings`` was run once on the four extracted blocks: slow at 1.08 and 1.32 V and
70 C, fast at 1.32 V and 0 C and at 1.08 V and 70 C, and each process with the other extreme
of the passives. Every binding row holds except the pair's VDS with fast devices and wcs
passives: 116.6 mV at 1.32 V, 70 C and 106.8 mV at 1.08 V, 70 C against 120 mV, as with the
OTA alone drawn, because the lower reference current lowers vcasc there. It stays in
signoff/pending. The startup bench, which stopped on its time step at that corner before, now
runs through (reference error 3.9e-4 %). The least figures at the crossings are a phase margin
of 60.4 degrees (fast, 1.32 V, 0 C), THD of -55.0 dBc (fast, 1.08 V, 70 C), an excursion of
117.6 mV and a drift of 0.12 mV/s (slow, 1.08 V, 70 C). The OTA's own configuration was not
run at the crossings again, because the OTA has not changed.

Tune servo stability
--------------------

The servo bench breaks the tune servo at the gates of MKR in a copy of the extracted cusp_ref,
inside the whole channel with settle_n high and the ADC connected, and takes the loop gain by
double injection there. On the servo as first drawn, with 5 pF from vtune to vss as its
dominant pole, it gave 9.9 deg at 7.6 kHz (tt), 14.6 deg at 5.9 kHz (ss_cold) and 86.0 deg
(ff_hot), and 9.0 deg at ff, 1.32 V, 0 C (servo bench, signoff sim at tt, ss and ff with both
supplies and temperatures). Only the hot fast corners passed, where vtune sits on its floor
with MS4 in triode and the loop gain at DC is about 2. The startup bench had not shown it,
because it reads vtune only at the release and a ringing that decays within 2 ms passes.

- **Cause.** At tt the 32 fingers of MRB carry 0.12 nA with 67 mV across them, where each has
  more output conductance than a saturated device, so the replica node sees about 0.4 nS and
  a gain of 9.6 from grep. Its 33 fF of wiring and gates put a pole near 2.5 kHz, under the
  servo's crossover. grep is not the cause: MFR's 10 nA give it a pole near 160 kHz (operating
  point of the servo bench at tt, with the extracted capacitance).
- **A larger capacitor on vtune does not reach 55 deg.** With the servo pair in weak inversion,
  vtune's slew rate and the loop's crossover both follow the tail current over the capacitor,
  and the replica's gain of 9.6 raises the crossover by that factor. Four times the capacitor
  (20 pF) gave 25.6 deg at 3.7 kHz at tt and 32.9 deg at ss_cold (servo bench on a copy of the
  extraction). Bringing the crossover below the replica node's pole would take about 100 pF,
  which slews vtune at 0.06 mV/us, too slow for the 500 us hold.
- **Fix: Miller compensation.** CT1 is gone, and CC1, a 97 fF cmim (8 by 8 um), joins vtune to
  the replica node across the servo amplifier. The replica node becomes the dominant pole, the
  crossover falls to the replica's transconductance over CC1, about 6 kHz, and the pole at
  vtune splits off to some tens of kilohertz. The servo bench gives 79.0, 75.4 and 115.6 deg
  (tt, ss_cold, ff_hot, sign-off run) and 75.4 deg least over the twelve corners of both
  supplies and temperatures. Over ten mismatch seeds it gives 77.7 to 79.3 deg at tt and 74.9 to
  77.2 deg at ff, 1.32 V, 0 C. At sf, 1.08 V, 0 C, a skewed corner outside the specification's,
  it gives 62.7 to 65.7 deg (signoff sim), where the servo with CT1 gave 1.0 deg (servo bench
  on a copy of the earlier extraction).
- **The cmim's series resistor on the replica node.** The first drawing put CC1's top plate on
  the replica node. The kit's cmim model puts its 55 mohm series resistor on that plate, and the
  operating point failed at ss at 0 C (1.08 and 1.32 V) and at 1.32 V, 70 C (servo bench). With
  the top plate on vtune and the bottom plate on the replica node every corner converges.
- **Start-up.** vtune now slews at MT4's current over CC1, about 1.2 mV/us, close to the
  1.4 mV/us that the tail gave into 5 pF, and settles with a time constant of about 30 us. At the
  release of settle_n vtune is within 0.005, 0.010 and 0.0007 mV of its final value (tt,
  ss_cold, ff_hot) and 0.016 mV at ss, 1.08 V, 70 C, where it was 5.4, 16.6, 0.0004 and
  9.5 mV. The reference error 50 us after the ramp rose from 1.0e-2 to 2.4e-2 % at ss_cold
  (startup bench, sign-off run).
- **Drawing.** CC1 stands level with the servo's row, past its right-hand end, between the
  replica node's channel and vtune's track above the row, so the replica node still keeps to
  its one channel. The block is 313.84 by 105.22 um, and holds 3,300 um2 less MIM.
- **The rest of the channel.** Every other row is met as before. The figures that moved are
  the ECG correlation at tt (0.899 to 0.896), the thd bench's drift at ff_hot (0.069 to
  0.064 mV/s) and the output offset over mismatch (-14.5 to +7.7 mV at 3 sigma), from the
  sign-off run.
- **Crossings.** The crossings' commands, with the servo bench added, were run once on this
  drawing (the commands of ``make crossings``, four at a time). Every binding row holds except
  the pair's VDS with fast devices and wcs passives, 116.2 and 106.8 mV against 120 mV as
  before. The servo gives 72.0 deg least (slow devices, bcs passives). With fast devices and
  wcs passives the servo bench gives no figure: vtune sits on its floor at 15.6 mV with MS4 in
  triode, and the loop gain is 0.78 at DC and falls from there, so it never crosses 1. The
  servo with CT1 has the same loop gain there, because CC1 changes nothing at DC (servo bench
  on a copy of the earlier extraction). The other least figures are a loop phase margin of
  60.4 deg (fast, 1.32 V, 0 C), THD of -55.0 dBc (fast, 1.08 V, 70 C), an excursion of
  117.6 mV (fast devices, wcs passives) and a drift of 0.10 mV/s (slow, 1.08 V, 70 C).
