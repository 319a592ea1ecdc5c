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
its capacitance together were lowest. Its cascodes hold the drain near 0.6 V at fast
process, high temperature and high supply, where the overlap part would otherwise dominate.
The net input current, read by an ammeter at each input (dc bench), and what it does to the
inputs, against revision 2's:

========= ================ ============== ============ ========== ========== =========
Corner    Revision 2       Input current  vcm - xp     Tail VDS   Pair VDS   vtune
========= ================ ============== ============ ========== ========== =========
tt        -0.10 pA         +0.19 pA       +18 mV       366 mV     280 mV     0.75 V
ss_cold   +0.09 pA         +0.25 pA       +119 mV      225 mV     318 mV     0.31 V
ff_hot    -14.4 pA         +1.18 pA       +1 mV        438 mV     161 mV     0.77 V
========= ================ ============== ============ ========== ========== =========

A positive current flows from the pseudo-resistor into the input, and xp then sits below
vcm. At ff_hot the cascode takes the drain-overlap part down tenfold. At ss_cold the chain
conducts least, with vtune at its lowest, so a quarter of a picoampere drops 119 mV.

Noise
-----

Input-referred, 0.5 Hz to 10 kHz, at tt, with the electrode resistors noiseless. The noise
bench also writes the noise summary by device, and its post step groups it (noise-split of
bench/measure.py): each term is the root sum of squares of its devices' contributions,
divided by the midband gain. The split by device needs the schematic's device names, so it
comes from ``signoff sim signoff/channel.toml noise --schematic``; the extracted OTA keeps
only its total.

====================================== ========= ============ ============ ============
Term                                   Budget    Revision 2   Schematic    Extracted
====================================== ========= ============ ============ ============
Input pair, with its gate shot noise   5.2       4.43         4.81
PMOS loads and mirrors M3 to M6        3.5       3.76         3.87
NMOS output mirror M7/M8               1.2       1.58         1.57
OTA in all                                       5.94         6.38         6.31
Pseudo-resistors and settle switches   1.8       3.37         2.04         2.10
Channel                                6.5       6.82         6.70         6.64
====================================== ========= ============ ============ ============

Figures in uVrms; the revision 2 column is extracted, except the first three lines. The tuned
pseudo-resistors run at about 120 Gohm at tt, against 28 Gohm in revision 2, so their 4kT/R
into xp and xm falls to 2.1 uVrms. The pair's noise rose with its 10 um fingers (design
notes), so the channel meets the noise row with 1.4 uVrms to spare and still misses the
6.5 uVrms stretch row. The schematic column is ``signoff sim signoff/channel.toml noise
--corner tt --schematic``.

Gain
----

Cin/Cf is 24/2 unit cells of 3.33 pF at every corner, 21.584 dB, inside the 20.0 to 22.0 dB
window with 1.58 dB to the lower edge.

==================================== ================= =====================
Term                                 Budget            Simulated
==================================== ================= =====================
Finite loop gain, typical            -0.30 dB          -0.44 dB (21.15 dB)
Finite loop gain, worst corner       -0.60 dB          -0.51 dB (ss_cold)
cmim ratio mismatch, 3 sigma         +-0.05 dB         +-0.010 dB
Resulting gain                       20.93 to 21.63    21.08 to 21.21 dB
==================================== ================= =====================

The OTA's open-loop gain at 1 kHz into the channel's load is 46.3 to 49.7 dB on the
extracted core (``signoff run signoff/ota.toml``), below the 51.4 dB the typical line
assumed, so the typical gain error is a little larger than budgeted. The worst corner stays
inside its line. Over 20 mismatch samples the gain lies within 21.137 and 21.158 dB at
3 sigma.

Output range
------------

The output must stay within vcm +- 0.15 V (the port table) for the largest test signal, 20 mVpp
at 1 kHz. Three terms add up:

- the swing, 10 mV times the midband gain, 114 mV;
- the shift of the mean under signal, which the feedback pseudo-resistor's rectification and
  the OTA's changed balance give once the mean has settled;
- the output offset, systematic (the mismatch of the two pseudo-resistor drops) and random.

========= ================== =============== ==================
Corner    Settled shift      Excursion       Margin to 150 mV
========= ================== =============== ==================
tt        -5.6 mV predicted  118.1 mV        31.9 mV
ss_cold   -20.3 mV predicted 142.7 mV        7.3 mV
ff_hot    -13.3 mV predicted 128.5 mV        21.5 mV
========= ================== =============== ==================

The settled shift is the thd bench's prediction from its replicas, before its two correction
runs, and the excursion is read from a mean that still drifts 4.3, 3.2 and 0.05 mV/s (tt,
ss_cold, ff_hot), so the margins are known to a few millivolts only (thd bench, sign-off run).
The shift includes the systematic offset, -4.2 mV at ss_cold (dc bench). The wells of the
feedback pseudo-resistor follow half of out's swing at 1 kHz; with them held at vtune the
shift was -40 mV at ss_cold and the excursion 168 mV (design notes). The random offset over
20 mismatch samples at tt is -19.4 to +12.2 mV at 3 sigma: the chains are four times the
resistance of revision 2's, so the mismatch of the two inputs' currents and of the two
chains moves out further.

Power
-----

At 1.2 V, tt. The limit is 12 uW.

============================== ============ ===================================
Branch                         Budget       Simulated
============================== ============ ===================================
OTA with its bias diode        7.15 uA      7.62 uA (revision 2, ota bench)
Reference, output included     1.35 uA      1.38 uA (revision 2, ref_dc)
Cascode bias                   0.10 uA      0.10 uA (design)
Tune generator                 0.30 uA      0.04 uA (tune deck)
Channel                        8.3 uA       10.13 uW, 8.4 uA (power bench)
============================== ============ ===================================

The reference is a constant-gm cell, so its current follows 1/R: ibias runs from 0.355 uA at
ss_cold to 1.00 uA at ff_hot (ref_dc), and the channel draws about twice as much at ff_hot. The
power row is set at tt only.
