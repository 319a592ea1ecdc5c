Error budget
============

The budget sets each term at the typical corner before design, and the simulated figure
stands beside it. Channel figures come from ``signoff run signoff/channel.toml`` on the
schematic (every block as transistors); block figures come from the characterisation decks
of bench/char, run by ``make char`` or at the corner named.

Gate current of the input pair
------------------------------

The kit's PSP models carry gate tunnelling, and it flows out of xp and xm through the
pseudo-resistors. It has two parts: the gate-to-channel current, which grows with L at a
given area because VGS rises, and the drain-overlap current, which grows with W and with the
drain's height above the gate. One-device runs at 1.1 uA, gate 0.6 V and drain 0.65 V
(pair_gate, pair_noise) gave, for a few of the 25 candidates:

============== ========================== ============== ================
Area, L        Ig tt / ss_cold / ff_hot   Flicker, tt    Shot noise, tt
============== ========================== ============== ================
100 um2, 1u    0.25 / 0.10 / 0.05 pA      4.20 uVrms     2.7 uVrms
300 um2, 1u    0.17 / 0.11 / -2.45 pA     2.49 uVrms     3.2 uVrms
300 um2, 2u    0.57 / 0.21 / -0.28 pA     2.53 uVrms     3.9 uVrms
300 um2, 5u    2.75 / 0.85 / 9.07 pA      2.58 uVrms     7.6 uVrms
500 um2, 1u    0.05 / 0.12 / -5.22 pA     1.95 uVrms     3.5 uVrms
============== ========================== ============== ================

Flicker is for one device, and shot noise is that of both sides referred to the input
through 40 pF. In the OTA the pair's drains sit 0.23 V above the gates at tt, and the overlap
part then dominates. The chosen pair is 150 um2 at L 1.5u (100u/1.5u, ng 4), where pair noise
and shot noise together were lowest over a scan of 120 to 300 um2 and L 1.25 to 2.5u
(ota_open, tt). In the channel the net input current, gate current and settle-switch leakage
together, is read by an ammeter at each input (dc bench):

========= ============== ================ =============
Corner    Input current  vcm - xp         Tail VDS
========= ============== ================ =============
tt        +0.41 pA       -3 mV            512 mV
ss_cold   +0.11 pA       +116 mV          355 mV
ff_hot    -2.68 pA       -40 mV           603 mV
========= ============== ================ =============

At tt the switch's junction leakage nearly cancels the gate current, so the pseudo-resistors
sit close to zero bias. At ff_hot the current flows out of the OTA inputs, and xp and xm sit
above vcm.

Noise
-----

Input-referred, 0.5 Hz to 10 kHz, at tt. The OTA terms are referred to its input (ota_open,
input common mode 0.57 V); the channel is the noise bench with the electrode resistors
noiseless.

====================================== ================ ==================
Term                                   Budget (uVrms)   Simulated (uVrms)
====================================== ================ ==================
Input pair, thermal and flicker        5.1              5.05
Mirrors M3 to M8                       2.5              6.2
OTA input total                        5.7              7.99
Gate shot noise, both sides            4.3              4.94
Divider loss (Cin + Cf + Cp) / Cin     x 1.11           included
Channel                                7.9              10.22
====================================== ================ ==================

The mirrors miss their budget. Their noise falls with a lower gm/Id and a larger area, but
M3's VSG is capped by M1's headroom at ss_cold with the inputs at vcm, which is where they
sit after settle_n is released, and M3's area is capped by the x1 pole, which the loop needs
above 0.9 MHz at ff_hot while settle_n is low. With noiseless mirrors the pair and its shot
noise alone give 7.1 uVrms at the OTA input, and 7.8 uVrms after the divider, so the row has
no room left for any mirror. Cin sets only the shot-noise term: 60 pF gives 9.4 uVrms in the
channel. The noise row therefore stays open; the chopper-stabilised OTA of later work removes
the pair's and the mirrors' flicker together.

Gain
----

Cin/Cf is 12.000 at every corner (caps), 21.584 dB, inside the 20.0 to 22.0 dB window with
1.58 dB to the lower edge.

==================================== ================= =====================
Term                                 Budget            Simulated
==================================== ================= =====================
Finite loop gain, typical            -0.30 dB          -0.35 dB (21.24 dB)
Finite loop gain, worst corner       -0.60 dB          -0.39 dB (ss_cold)
cmim ratio mismatch, 3 sigma         +-0.05 dB         +-0.006 dB
Resulting gain                       20.93 to 21.63    21.19 to 21.26 dB
==================================== ================= =====================

The OTA's A0 is 50.8 dB at tt (ota_open), a little under the 51.4 dB the budget set, and the
gain error follows. The ratio mismatch is 1.7e-3 to 2.7e-3 sigma over 20 seeds (caps_mismatch);
the channel's gain over 20 mismatch samples lies within 21.232 and 21.247 dB at 3 sigma.

Power
-----

At 1.2 V, tt. The limit is 12 uW.

============================== ============ ===================================
Branch                         Budget       Simulated
============================== ============ ===================================
OTA with its bias diode        7.15 uA      7.73 uA (ota_open)
Reference, output included     1.35 uA      1.38 uA (ref_dc)
Channel                        8.0 uA       10.46 uW, 8.7 uA (power bench)
============================== ============ ===================================

The reference is a constant-gm cell, so its current follows 1/R: ibias runs from 0.355 uA at
ss_cold to 1.00 uA at ff_hot (ref_dc), and the channel draws 21 uW at ff_hot. The power row is
set at tt only.
