Design review
=============

The plan was reviewed before design by readers who had no part in it and worked concrete
cases through it: headroom, range, stability and start-up at the worst corner with real
loads, the budgets, and the CI time. A second reading of the plan later added cases 10 to 13.
Each row gives the failing case, its severity, the fix, what covers it and its result now.
Results are from ``signoff run signoff/channel.toml`` on the schematic, every block as
transistors, unless the row names another deck.

.. list-table::
   :header-rows: 1
   :widths: 4 30 7 26 14 19

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
     - Result now
   * - 1
     - A 500 um2 pair draws 1 to 4.6 pA of gate current, which a pseudo-resistor can carry only
       with a drop of 0.3 to 0.7 V, pushing the tail out of saturation
     - high
     - Gate current is a budget line; Cin 40 pF, Cf 3.33 pF; the pair (150 um2, L 1.5u) is
       chosen from one-device runs at three corners
     - dc bench (input current, drop, tail VDS); rows tail_headroom, input_shift
     - Input current +0.41, +0.11, -2.68 pA; tail VDS 512, 355, 603 mV (tt, ss_cold, ff_hot)
   * - 2
     - The drop is worst at ss_cold, where the pseudo-resistors' I0 is smallest
     - high
     - ss_cold headroom budgets a 0.25 V drop; vcm at 0.65 V
     - dc bench at ss_cold; function row
     - Drop 116 mV at ss_cold; function met at every corner (21.19 dB least)
   * - 3
     - Gate shot noise had no budget line
     - medium
     - Line for gate shot noise and pseudo-resistors
     - noise bench; error budget
     - 4.9 uVrms at tt, above the 4.3 budgeted; the noise row is open at 10.2 uVrms
   * - 4
     - Flicker-sized mirrors put the x1 pole near the crossover
     - high
     - Co of 5 pF and Cf of 3.33 pF lower the crossover; mirror poles held near 1 MHz
     - loop bench at ff_hot
     - Crossover 148 kHz with the ADC, 182 kHz open; PM 79 and 77 degrees at ff_hot
   * - 5
     - Cp of a flicker-sized pair is 2.5 pF, not 1 pF, which costs divider loss
     - medium
     - Cin of 40 pF keeps Cp/Cin small
     - ac and noise benches
     - Gain 21.24 dB at tt against 21.58 dB for the ratio
   * - 6
     - With the ADC switch open the loop crosses at 1.2 MHz with 37 degrees
     - high
     - Fixed Co; the loop bench takes the lower PM of ADC connected and open
     - loop bench, phase_margin row
     - Open ADC: 81, 84, 77 degrees (tt, ss_cold, ff_hot)
   * - 7
     - Power-up settling through the pseudo-resistors takes minutes
     - high
     - settle_n input with a PMOS switch across each pseudo-resistor
     - startup bench, out_settle_ms
     - out within 10 mV of vcm at release at every corner (0 ms)
   * - 8
     - A failed operating point falls back to a transient one and leaves the inputs anywhere
     - medium
     - .nodeset on xp, xm, out and the reference; the transient fallback is switched off;
       every bench prints no figure when the reference, xm - xp or out - vcm are out of place
     - every channel bench
     - No bench fell back to a transient; at ss_cold true gmin stepping reaches the solution
       and the guard passes (gmin 1e-15 and the probed netlist were needed, design notes)
   * - 9
     - The output's top peak sits at M6's knee at ss_cold
     - medium
     - Vov of M3 to M6 within 0.21 V
     - thd bench, margins to the rails
     - Top margin 0.36 V at ss_cold; at ff_hot it was M8's knee at the bottom peak that
       distorted, mended by widening M7/M8
   * - 10
     - Just after settle_n is released the inputs sit at vcm, not at their settled level, and
       the pair may leave saturation at ss_cold
     - high
     - OTA sized for an input common mode of 0.40 to 0.65 V at ss_cold
     - release bench, row gain_release (gain 0.2 to 4 ms after release)
     - 21.24, 21.19, 21.15 dB (tt, ss_cold, ff_hot)
   * - 11
     - Reference settling and model agreement have only a maximum, so a negative error passes
     - medium
     - settle_pct is a magnitude, tested from both sides; the model's gain error will be one
       too
     - startup bench and its tests; model bench when built
     - Reference error below 1e-5 % at every corner; the model is not built yet
   * - 12
     - With settle_n low the loop has beta near 1 and drives Cin, and its phase margin falls
     - high
     - The loop bench also takes settle_n low, with the ADC connected and open, and prints the
       lowest
     - loop bench, phase_margin row
     - Lowest 55.6 degrees, at ff_hot with settle_n low and the ADC open (crossover 393 kHz)
   * - 13
     - A sustained 20 mVpp input shifts the mean output beyond vcm +- 0.15 V
     - medium
     - The thd bench runs 3 s before it measures and prints the excursion and the drift; row
       out_range holds the excursion to 150 mV
     - thd bench, row out_range
     - Open: 126, 163, 155 mV (tt, ss_cold, ff_hot); at ss_cold the mean is still moving 7 mV/s

Consistent on review: the gain window, the cmim ratio mismatch, the power budget, the
bandwidth margin and the CI time. The whole sign-off run takes about 70 s on 8 cores.

Margins that are thin: THD at ff_hot is -50.6 dBc against -50, and the phase margin with
settle_n low at ff_hot is 55.6 degrees against 55.
