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

Reference
---------

- The start-up pull-up of three 0.15u/10u devices drew 0.12 to 0.22 uA after start, against a
  0.05 uA budget (ref_dc). A 0.15u/140u device draws 11 to 45 nA over the corners.
- The reference comes up on M2's subthreshold current during the ramp, so the start-up branch
  is never exercised by these models (ref_startup, seven corners). It stays as insurance.

OTA
---

- **A0 was 41.5 dB** with M7/M8 at L 5u: the NMOS early voltage is about 5 V there, and A0 is
  the pair's gm/Id times the parallel early voltage. L 40u gives 52.0 dB at tt (ota_open).
- **The pair's gate shot noise was under-budgeted.** The pair's drains sit 0.23 V above its
  gates at tt, and the drain-overlap tunnelling carries 74 % of the shot noise: 6.4 uVrms for
  the first 300 um2 pair against 3.9 planned. A 150 um2 pair at L 1.5u gives 4.9 uVrms.
- Longer pair L raised the channel tunnelling through the higher VGS; L 1.5u keeps it low.
- Load W/L below 3 pushes M1 into triode at ss_cold with the inputs at vcm (0.65 V), which
  is where they sit just after settle_n is released.

Noise
-----

The noise row is not met. Three recorded attempts, each with the channel or block figure at tt:

1. First-cut OTA (pair 150u/2u, loads 20u/5u): OTA 9.0 uVrms and gate shot noise 6.4 uVrms
   (ota_open), about 12 uVrms for the channel.
2. Second-pass OTA (pair 100u/1.5u, loads 22.5u/7.5u, M7/M8 2.6u/40u): OTA 8.0 and shot 4.9
   uVrms (ota_open); the channel gives 10.2 uVrms (noise bench).
3. Cin of 60 pF and Cf of 5 pF on the second-pass OTA, in a trial tree: 9.4 uVrms (noise
   bench). It costs 27,000 um2 of cmim and does not close the row, so it was not adopted.

With noiseless mirrors the pair and its shot noise alone give 7.1 uVrms at the OTA input, and
the mirrors are held by the load VSG that M1 needs at ss_cold and by the x1 pole that the loop
needs with settle_n low. The error budget gives the arithmetic.

Pseudo-resistor
---------------

- An I0 of a tenth of Ig at tt (L about 0.3u) put the band edge at 14 Hz at ff_hot; I0 was set
  at Ig/30 to Ig/40 (pseudo_iv).
- Two pairs in series would need I0 of at least Ig/44 at ss_cold to keep the drop within
  0.25 V, which puts I0 far above Ig at ff_hot, so one pair is used.
- The settle switch leaks into a at ff_hot through its drain junction, about 5 pA for 2u
  (pseudo_switch); 8u for 2.6 kohm would leak 22 pA, so it is 2u and 10.8 kohm at ss_cold.
  At tt this leakage nearly cancels the pair's gate current.

Distortion at ff_hot
--------------------

THD at ff_hot was -40.6 dBc. With an ideal linear 3.5 Gohm resistor in place of each
pseudo-resistor it was still -35.6 dBc, so the OTA caused it: M8 (2.6u/40u) sat 88 mV above
its saturation voltage of 0.56 V and entered triode at the -0.12 V peak. M7/M8 at 5.2u/40u,
the same finger width on twice the fingers, give -50.6 dBc, and the phase margin with
settle_n low at ff_hot stays at 55.6 degrees. Four pseudo-resistor variants were tried on the
way (a 0.5u switch, the well on vdd, two pairs in series); none bettered the first cut on
every row, and two pairs in series fail the operating point at ss_cold.

Output range under signal
-------------------------

The feedback pseudo-resistor rectifies the +-0.12 V swing of the 20 mVpp test, and the mean
output moves until its average current equals the input current again: +11 mV at tt, +39 mV
at ff_hot and -49 mV at ss_cold after 3 s, where it still moves 7 mV/s (thd bench). The peaks
then leave vcm +- 0.15 V at ss_cold and ff_hot, so the out_range row is open.

Crossings
---------

Every channel bench was run once at the four process, supply and temperature crossings that
the ranges allow (``make corners``, that is ``signoff sim`` with ``--at vdd`` and ``--at
temp``). The passives follow the process corner there; passives against transistors was not
run.

=================== ======== ========= ========== ======== ========= ===========
Crossing            Gain dB  f_high    THD dBc    PM deg   Excursion CMRR 50 Hz
=================== ======== ========= ========== ======== ========= ===========
ss, 1.08 V, 70 C    21.03    54.8 kHz  -52.7      67.3     168 mV    48.7 dB
ss, 1.32 V, 70 C    21.24    86.8 kHz  -65.4      64.6     178 mV    76.8 dB
ff, 1.32 V, 0 C     21.28    171 kHz   -64.6      57.5     178 mV    74.0 dB
ff, 1.08 V, 70 C    21.20    180 kHz   -54.5      58.2     121 mV    76.2 dB
=================== ======== ========= ========== ======== ========= ===========

Every binding row holds there, and the reference settles within 1e-5 %. The output excursion
misses 150 mV at three crossings, as at ss_cold and ff_hot. At ss, 1.08 V and 70 C the
switch leakage lifts xp and xm 88 mV above vcm (dc bench), M1 is then close to triode, and
the common-mode rejection of this one sample falls to 48.7 dB.
