Error budget
============

The budget sets each term at the typical corner before design, and the simulated figure
stands beside it. Channel figures come from ``signoff run signoff/channel.toml``, in which
the OTA core is simulated from its extracted layout and the reference, capacitors and
pseudo-resistors from their schematics. Block figures come from the characterisation decks
of bench/char, run by ``make char``, or from the bench named.

Gate current of the input pair
------------------------------

The kit's PSP models carry gate tunnelling, and it flows between xp, xm and the OTA inputs
through the pseudo-resistors. It has two parts that oppose: the gate-to-channel current,
which flows into the gate and grows with the area and with VGS, and the drain-overlap current,
which flows out of the gate and grows with W and with the drain's height above the gate. The
pair is 300u/1.5u (450 um2), where its flicker noise, its gate terms and the divider loss of
its capacitance together were lowest. The net input current, read by an ammeter at each
input (dc bench), and what it does to the inputs:

========= ============== ================ ============= =============
Corner    Input current  vcm - xp         Tail VDS      Pair VDS
========= ============== ================ ============= =============
tt        -0.10 pA       -4 mV            408 mV        259 mV
ss_cold   +0.09 pA       +117 mV          249 mV        293 mV
ff_hot    -14.4 pA       -6 mV            472 mV        300 mV
========= ============== ================ ============= =============

At ff_hot the drain-overlap part dominates and xp and xm sit a little above vcm. At ss_cold
the pseudo-resistors' I0 is smallest, so a tenth of a picoampere drops 117 mV.

Noise
-----

Input-referred, 0.5 Hz to 10 kHz, at tt, with the electrode resistors noiseless. The noise
bench also writes the noise summary by device, and its post step groups it (noise-split of
bench/measure.py): each term is the root sum of squares of its devices' contributions,
divided by the midband gain. The split by device needs the schematic's device names, so it
comes from ``signoff sim signoff/channel.toml noise --schematic``; the extracted OTA keeps
only its total.

====================================== ========= ============ ============
Term                                   Budget    Schematic    Extracted
====================================== ========= ============ ============
Input pair, with its gate shot noise   5.2       4.43
PMOS loads and mirrors M3 to M6        3.5       3.76
NMOS output mirror M7/M8               1.2       1.58
OTA in all                                       6.03         5.94
Pseudo-resistors and settle switches   1.0       3.69         3.37
Channel                                6.5-7.0   7.05         6.82
====================================== ========= ============ ============

Figures in uVrms. The pseudo-resistors take more than their share. Three short pairs in
series pass an I0 of a few hundred femtoamperes at tt, so their channel noise, 4kT/R into xp
and xm, integrates to 3.4 to 3.7 uVrms through Cin from 0.5 Hz. That is the price of the small
drop at ss_cold, which the output range needs (below). The pair, the loads and the output
mirror stay close to their budget, so the channel meets the noise row with 1 uVrms to spare
and misses the 6.5 uVrms stretch row.

Gain
----

Cin/Cf is 24/2 unit cells of 3.33 pF at every corner, 21.584 dB, inside the 20.0 to 22.0 dB
window with 1.58 dB to the lower edge.

==================================== ================= =====================
Term                                 Budget            Simulated
==================================== ================= =====================
Finite loop gain, typical            -0.30 dB          -0.44 dB (21.14 dB)
Finite loop gain, worst corner       -0.60 dB          -0.50 dB (ss_cold)
cmim ratio mismatch, 3 sigma         +-0.05 dB         +-0.008 dB
Resulting gain                       20.93 to 21.63    21.09 to 21.17 dB
==================================== ================= =====================

The OTA's open-loop gain at 1 kHz into the channel's load is 47.9 to 48.0 dB on the
extracted core (``signoff run signoff/ota.toml``), below the 51.4 dB the typical line
assumed, so the typical gain error is a little larger than budgeted. The worst corner stays
inside its line. Over 20 mismatch samples the gain lies within 21.134 and 21.150 dB at
3 sigma.

Output range
------------

The output must stay within vcm +- 0.15 V (the port table) for the largest test signal, 20 mVpp
at 1 kHz. Three terms add up:

- the swing, 10 mV times the midband gain, 114 mV;
- the shift of the mean under signal, which the feedback pseudo-resistor's rectification and
  the OTA's changed balance give once the mean has settled;
- the output offset, systematic (the mismatch of the two pseudo-resistor drops) and random.

========= ========== ================== =============== ==================
Corner    Swing      Settled shift      Excursion       Margin to 150 mV
========= ========== ================== =============== ==================
tt        113.8 mV   -0.5 mV            114.3 mV        35.7 mV
ss_cold   113.0 mV   -14.4 mV           127.4 mV        22.6 mV
ff_hot    114.4 mV   +0.7 mV            115.2 mV        34.8 mV
========= ========== ================== =============== ==================

The settled shift includes the systematic offset, -9.2 mV at ss_cold, where the two drops of
117 and 108 mV differ because the two inputs draw 0.088 and 0.080 pA. The random offset
over 20 mismatch samples at tt is -6.9 to +4.7 mV at 3 sigma, which the margin holds at
every corner.

Power
-----

At 1.2 V, tt. The limit is 12 uW.

============================== ============ ===================================
Branch                         Budget       Simulated
============================== ============ ===================================
OTA with its bias diode        7.15 uA      7.62 uA (ota bench, extracted)
Reference, output included     1.35 uA      1.38 uA (ref_dc)
Channel                        8.0 uA       10.10 uW, 8.4 uA (power bench)
============================== ============ ===================================

The reference is a constant-gm cell, so its current follows 1/R: ibias runs from 0.355 uA at
ss_cold to 1.00 uA at ff_hot (ref_dc), and the channel draws about twice as much at ff_hot. The
power row is set at tt only.
