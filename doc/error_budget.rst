Error budget
============

The budget sets each term at the typical corner before design, and the simulated figure
stands beside it. Channel figures come from ``signoff run signoff/channel.toml``, in which
all four blocks are simulated from their extracted layouts. Block figures come from the characterisation decks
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
inputs, against revision 3's:

========= ================ ============== ============ ========== ========== =========
Corner    Revision 3       Input current  vcm - xp     Tail VDS   Pair VDS   vtune
========= ================ ============== ============ ========== ========== =========
tt        +0.19 pA         -0.32 pA       +12 mV       373 mV     323 mV     0.151 V
ss_cold   +0.25 pA         +0.35 pA       +42 mV       292 mV     297 mV     0.253 V
ff_hot    +1.18 pA         -0.18 pA       -14 mV       453 mV     191 mV     0.024 V
========= ================ ============== ============ ========== ========== =========

A positive current flows from the pseudo-resistor into the input, and xp then sits below
vcm. The loads of revision 4 (24u/16u) lower the pair's drain, so at tt and ff_hot the gate's
channel part now leads and the current flows out of the gate; the gate-tuned chains carry
either sign alike. At ff, 1.08 V and 70 C the current is 0.36 pA, against 3.4 pA in revision 3,
and the pair keeps 171 mV of VDS there. vtune is the source-to-gate voltage of every stage.

Noise
-----

Input-referred, 0.5 Hz to 10 kHz, at tt, with the electrode resistors noiseless. The noise
bench also writes the noise summary by device, and its post step groups it (noise-split of
bench/measure.py): each term is the root sum of squares of its devices' contributions,
divided by the midband gain. The split by device needs the schematic's device names, so it
comes from ``signoff sim signoff/channel.toml noise --schematic``; the extracted blocks keep
only their totals, and the reference adds 0.24 uVrms.

====================================== ========= ============ ============ ============
Term                                   Budget    Revision 3   Schematic    Extracted
====================================== ========= ============ ============ ============
Input pair, with its gate shot noise   5.2       4.81         4.89
PMOS loads and mirrors M3 to M6        3.5       3.87         4.25
NMOS output mirror M7/M8               1.2       1.57         1.51
OTA in all                                       6.31         6.66         6.60
Pseudo-resistors and settle switches   1.8       2.10         3.17         3.13
Channel                                6.5       6.64         7.37         7.29
====================================== ========= ============ ============ ============

Figures in uVrms; the revision 3 column is extracted, except the first three lines, which are
its schematic. The loads moved from 15u/20u to 24u/16u for the pair's headroom at 1.08 V and
70 C, which raised their share. The chains run at about 55 Gohm at tt, against 120 Gohm in
revision 3, because a higher R makes the band edge's time constant longer and the mean of out
then settles more slowly under signal (design notes), so their 4kT/R into xp and xm rose to
3.1 uVrms. The channel meets the noise row with 0.7 uVrms to spare and misses the 6.5 uVrms
stretch row. The schematic column is ``signoff sim signoff/channel.toml noise --corner tt
--schematic``.

Gain
----

Cin/Cf is 24/2 unit cells of 3.33 pF at every corner, 21.584 dB, inside the 20.0 to 22.0 dB
window with 1.58 dB to the lower edge.

==================================== ================= =====================
Term                                 Budget            Simulated
==================================== ================= =====================
Finite loop gain, typical            -0.30 dB          -0.43 dB (21.16 dB)
Finite loop gain, worst corner       -0.60 dB          -0.51 dB (ss_cold)
cmim ratio mismatch, 3 sigma         +-0.05 dB         +-0.010 dB
Resulting gain                       20.93 to 21.63    21.08 to 21.21 dB
==================================== ================= =====================

The OTA's open-loop gain at 1 kHz into the channel's load is 45.85 to 49.46 dB on the
extracted core (``signoff run signoff/ota.toml``), below the 51.4 dB the typical line
assumed, so the typical gain error is a little larger than budgeted. The worst corner stays
inside its line. Over 20 mismatch samples the gain lies within 21.146 and 21.165 dB at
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
Corner    Shift under signal Excursion       Margin to 150 mV
========= ================== =============== ==================
tt        -3.2 mV            117.2 mV        32.8 mV
ss_cold   +1.5 mV            114.8 mV        35.2 mV
ff_hot    -2.8 mV            117.2 mV        32.8 mV
========= ================== =============== ==================

The thd bench starts from the operating point and takes the excursion over the last cycles of
a 2.4 s run, when the mean drifts by at most 0.07 mV/s (thd bench, sign-off run). The shift is
the mean at 2 s against the operating point's out. The gate-tuned stages do not rectify the
swing by themselves. Each stage's well loads its node with about 27 fF, which would put most
of the swing on the last stage of the feedback chain, so a grading MIM from each node to out
holds every node at its share (design notes). The random offset over 20 mismatch samples at tt
is -14.5 to +7.7 mV at 3 sigma.

Power
-----

At 1.2 V, tt. The limit is 12 uW.

============================== ============ ===================================
Branch                         Budget       Simulated
============================== ============ ===================================
OTA with its bias diode        7.15 uA      7.62 uA (revision 2, ota bench)
Reference, output included     1.35 uA      1.38 uA (revision 2, ref_dc)
Cascode bias                   0.10 uA      0.10 uA (design)
Tune generator and followers   0.30 uA      0.16 uA (power bench, against 10.22 uW
                                            with revision 3's tune, 0.04 uA)
Channel                        8.3 uA       10.38 uW, 8.6 uA (power bench)
============================== ============ ===================================

The reference is a constant-gm cell, so its current follows 1/R: ibias runs from 0.355 uA at
ss_cold to 1.00 uA at ff_hot (ref_dc), and the channel draws about twice as much at ff_hot. The
power row is set at tt only.
