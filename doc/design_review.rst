Design review
=============

The plan was reviewed before design by readers who had no part in it and worked concrete cases
through it: headroom, range, stability and start-up at the worst corner with real loads, the
budgets, and the CI time. Later readings of the first build and of revisions 2 and 3 of the
plan added cases 14 to 28, the review of revision 4 cases 29 to 34, the drawing of the
capacitor array, the pseudo-resistors and the reference cases 35 to 38, and the servo bench
case 39. Each row gives the failing case, its severity, the fix, what covers it and its result
now. Results are from ``signoff run signoff/channel.toml`` with all four blocks drawn and
extracted, unless the row names another run.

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
     - Gate current is a budget line; Cin 80 pF, Cf 6.67 pF; the pair (450 um2, L 1.5u) is
       sized against its own gate shot noise
     - dc bench (input current, drop, tail VDS); rows tail_headroom, input_shift
     - Tail VDS 373, 293, 452 mV and largest input shift 12, 42, 14 mV (tt, ss_cold, ff_hot)
   * - 2
     - The drop is worst at ss_cold, where the pseudo-resistors' I0 is smallest
     - high
     - Revision 4: four gate-tuned stages whose VSG the tune raises at ss_cold; vcm at 0.50 V
     - dc bench at ss_cold; function row
     - Drop 42 mV at ss_cold (row drop_cold, at most 120 mV); function met at every corner (21.08
       dB least)
   * - 3
     - Gate shot noise had no budget line
     - medium
     - Line for the input pair's gate shot noise, and one for the pseudo-resistors
     - noise bench; error budget
     - Pair with its gate terms 4.9 uVrms at tt (schematic); the noise row is met at 7.29 uVrms
   * - 4
     - Flicker-sized mirrors put the x1 pole near the crossover
     - high
     - Co of 10 pF and Cf of 6.67 pF lower the crossover; loads at L 16u with W/L 1.5
     - loop bench at ff_hot
     - Crossover 81 kHz with the ADC, 90 kHz open; PM 74 and 72 degrees at ff_hot
   * - 5
     - Cp of a flicker-sized pair is 2.5 pF, not 1 pF, which costs divider loss
     - medium
     - Cin of 80 pF keeps Cp/Cin small
     - ac and noise benches
     - Gain 21.16 dB at tt against 21.58 dB for the ratio
   * - 6
     - With the ADC switch open the loop crosses at 1.2 MHz with 37 degrees
     - high
     - Fixed Co; the loop bench takes the lower PM of ADC connected and open
     - loop bench, phase_margin row
     - Open ADC: 78, 83, 72 degrees (tt, ss_cold, ff_hot)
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
     - No bench fell back to a transient
   * - 9
     - The output's top peak sits at M6's knee at ss_cold
     - medium
     - Vov of M3 to M6 within 0.21 V
     - thd bench, margins to the rails
     - Top margin 0.47 V at ss_cold
   * - 10
     - Just after settle_n is released the inputs sit at vcm, not at their settled level, and
       the pair may leave saturation at ss_cold
     - high
     - OTA sized for the input common mode of the released state as well as the settled one
     - release bench, row gain_release (gain 0.2 to 4 ms after release)
     - 21.15, 21.07, 21.19 dB (tt, ss_cold, ff_hot)
   * - 11
     - Reference settling and model agreement have only a maximum, so a negative error passes
     - medium
     - settle_pct is a magnitude, tested from both sides; the model's gain error will be one
       too
     - startup bench and its tests; model bench when built
     - Reference error below 2.5e-2 % at every corner; model within 0.008 dB
   * - 12
     - With settle_n low the loop has beta near 1 and drives Cin, and its phase margin falls
     - high
     - The loop bench also takes settle_n low, with the ADC connected and open, and prints the
       lowest
     - loop bench, phase_margin row
     - Lowest 62.1 degrees, at ff_hot with settle_n low and the ADC open (crossover 93 kHz)
   * - 13
     - A sustained 20 mVpp input shifts the mean output beyond vcm +- 0.15 V
     - medium
     - Superseded by rows 19 and 20
     - thd bench, row out_range
     - 117, 115, 117 mV (tt, ss_cold, ff_hot)
   * - 14
     - The noise row was taken as out of reach, but per-device noise showed the pair re-sized
       for the larger Cin and longer loads would reach it
     - high
     - Revision 2: Cin/Cf 24/2 units, vcm 0.50 V, pair 300u/1.5u, loads 15u/20u (the fourth
       recorded attempt, design notes)
     - noise row
     - 7.29 uVrms at tt (four extracted blocks); 7.37 uVrms on the schematic
   * - 15
     - Phase margin (55.6 degrees) and THD (-50.6 dBc) at ff_hot left no room for extraction
     - high
     - The settle state is a design case of its own: a 0.15u/4u settle switch of megohms
       keeps beta at Cf/(Cin + Cf) around the crossover. M7/M8 at W/L 0.26 and vcm 0.50 V
       for the bottom peak
     - loop and thd benches on the extracted core
     - Lowest PM 62.1 degrees and THD -53.6 dBc (ff_hot), with Co at 10 pF and the loads at
       24u/16u: the schematic targets of 60 and -53 hold on the extracted core
   * - 16
     - Leakage at 70 C spoils the pseudo-resistors: the switch's junction leakage is a large
       part of the current on xp and xm
     - medium
     - Switch well on its b side and 0.15u wide, so it adds no junction leakage to xp or xm;
       the input current at ff_hot is the pair's own gate current (dc bench, -13 pA)
     - dc, ac and thd benches
     - THD -53.6 dBc at ff_hot. The lower band edge at ff_hot is 0.69 Hz (14.8 Hz in revision 3,
       62 Hz in revision 2)
   * - 17
     - The start-up branch is never exercised, because the core comes up on subthreshold
       current during the ramp
     - medium
     - Second startup case with the core held at zero current until the ramp ends
     - startup bench, row ref_settling; one run without the branch
     - Start in 0.95 to 1.34 us; without the branch 99.6 % error at ss_cold in revision 2 (design
       notes)
   * - 18
     - The 3 sigma output offset takes a fifth of the output range
     - medium
     - Offset is a line of the output range budget (error budget)
     - offset_spread; error budget
     - -14.5 to +7.7 mV at 3 sigma (tt); systematic -1.4 mV at ss_cold from the two drops
   * - 19
     - The rectification shift does not scale with Cf: 169 mV at ss_cold
     - high
     - Revision 4: odd-symmetric gate-tuned stages whose gates follow their node
     - row out_range
     - 117, 115, 117 mV (tt, ss_cold, ff_hot)
   * - 20
     - thd figures taken before the mean has settled, with a time constant of seconds at
       ss_cold
     - medium
     - Revision 4: the thd bench starts from its operating point and runs for 2.4 s, long enough
       for the chains' time constant of up to 0.4 s; no replica and no correction run
     - row out_settled (drift at most 1 mV/s)
     - 0.022, 0.043, 0.064 mV/s between 2.2 and 2.4 s (tt, ss_cold, ff_hot)
   * - 21
     - The pair's drain at 1.08 V and 70 C with the inputs lifted by leakage
     - medium
     - Loads at W/L 1.5 (24u/16u); vcm 0.50 V
     - row pair_headroom at every corner; crossings
     - 323, 297, 191 mV at the corners; 171 mV at ff, 1.08 V, 70 C (row
       pair_headroom_hot_low_supply, met)
   * - 22
     - M8 at the output's bottom peak once vcm moves down to 0.50 V
     - high
     - M7/M8 at 10.4u/40u, twice the first build's width
     - row out_bottom (lowest output at least 0.32 V); thd at every corner
     - 0.383, 0.389, 0.383 V (tt, ss_cold, ff_hot)
   * - 23
     - The band edge at fast and hot is bounded by the node current, and the lift eats the
       pair's headroom at ff, 1.08 V, 70 C
     - high
     - Pair cascodes that clamp the pair's drain at fast and hot; the node current at ff_hot
       falls from 14.4 to 1.2 pA; own rows at ff, 1.08 V, 70 C
     - dc and ac benches; rows lift_hot_low_supply, pair_headroom_hot_low_supply,
       hp_corner_hot_low_supply
     - Shift 9.9 mV, pair VDS 171 mV and band edge 0.67 Hz there (all met); node current
       0.34 pA
   * - 24
     - A feedback pseudo-resistor with a fixed well rectifies the output swing
     - high
     - Limited authority, as planned; the rectification measured was twice the estimate
       (excursion 168 mV at ss_cold), so the wells are AC-coupled to half of b's swing
     - rows out_range and out_settled
     - Superseded in revision 4 by row 32
   * - 25
     - A reverse-biased well leaks into the chain's nodes
     - high
     - Authority from about 0.19 V below to 0.30 V above the node
     - pseudo-resistor stage deck at ff_hot and at ff, 1.08 V, 70 C; dc bench node current
     - Revision 4's wells sit on each stage's own node, so no junction is reverse-biased by the
       tune
   * - 26
     - The chopper target sat below the floor of what stays unchopped
     - medium
     - The output chopper takes the loads and mirrors inside it; target 4.5 uVrms
     - noise bench of the chopper mode's time-invariant equivalent
     - Open: the chopper mode is not built
   * - 27
     - Series segments of a long device fail LVS
     - medium
     - Long devices keep full-length fingers; the compact rows are evened by their end
       dummies' lengths
     - LVS in signoff/ota.toml; ota bench at every corner
     - LVS match; open-loop gain 45.85 to 49.46 dB; core 228.48 x 58.60 um (13,389 um2)
   * - 28
     - The pair's reshape does not lower the node current
     - high
     - The pair stays 300u/1.5u; its drain is held down at fast and hot by the cascodes
     - pair drain deck at five corners; dc bench node current
     - -0.23 pA at ff_hot, -0.32 pA at tt, +0.35 pA at ss_cold (four extracted blocks)
   * - 29
     - The bound on R at fast and hot was written the wrong way round: a band edge at or below
       1 Hz needs R of at least 24 Gohm (29 Gohm on transistors), and the lift at 70 mV caps
       it at 59 Gohm
     - medium
     - The tune aims at chains near 55 Gohm at tt; the off-device leak in the tune generator
       takes away the reference's rise at fast and hot
     - ac bench f_low and dc bench input shift at ff_hot; rows hp_corner and
       lift_hot_low_supply
     - Band edge 0.69 Hz at ff_hot and 0.67 Hz at ff, 1.08 V, 70 C; shift of the inputs 14 and
       9.9 mV there
   * - 30
     - A replica of the input node settles with R times the finger's gate capacitance, 0.2 s at
       tt and 0.8 s at ss_cold, against a 500 us settle_n hold
     - high
     - The temperature-led law is built: a replica device at 0.1 nA from the reference, less an
       off device's leakage, servoed in well under the hold. The replica of the input node is
       weighed in the tune deck and not built
     - startup bench at every corner (vtune's error at the release of settle_n); tune deck
     - vtune within 0.005, 0.010 and 0.001 mV of its final value at release (tt, ss_cold,
       ff_hot) with the drawn reference (case 39)
   * - 31
     - A one-signed floor fails when the node current reverses, and the replica then rails
     - high
     - The temperature-led law does not look at the node current, so its sign does not matter;
       the node current changed sign at tt and ff_hot with the new loads (-0.32 and -0.18 pA on
       xp) and the drops follow it
     - dc bench at every corner; tune deck's sweep through the balance
     - Input shift 12, 42, 14 mV (tt, ss_cold, ff_hot)
   * - 32
     - A shared or fixed well, or fixed gates, bring back the rectification, and a well at vdd
       leaks into xp at ff_hot
     - high
     - Each stage in its own n-well on its common node; its gates held vtune below that node by
       an NMOS source follower with its body on its source, so they follow with a gain of
       about 0.99. Gates on a fixed vtune moved the mean of out by 42 mV in 0.3 s at tt in a
       scratch copy
     - thd bench from its operating point, 2.4 s; rows out_settled and out_range; pseudo-resistor
       stage deck
     - Drift 0.022, 0.043, 0.064 mV/s and mean shift under the swing -3.2, 1.5, -2.8 mV (tt,
       ss_cold, ff_hot), with the chain graded (case 35)
   * - 33
     - The stack at ff, 1.08 V, 70 C does not close once a lift is added: (VSG3 - VGS1) + VDS of
       the cascode must be 0.42 V or less
     - high
     - Loads at W/L 1.5 (24u/16u, mirrors 48u/16u) and pair cascodes at 60u/1u; the sum is
       0.417 V there. The gate-tuned element's shift at that crossing is a drop of xp, which
       adds to the pair's VDS
     - dc bench at ff, 1.08 V, 70 C; row pair_headroom_hot_low_supply; pair drain deck
     - Pair VDS 171 mV at ff, 1.08 V, 70 C (met), node current on xp 0.34 pA there
   * - 34
     - Short stages cannot reach the fast and hot R with their gates below the node
     - medium
     - Stages of 0.15u/10u, four in series; the tuned VSG runs from 0.024 V at ff_hot to 0.25 V
       at ss_cold (dc bench vtune). Longer stages (20u) put ff_hot at a VSG near zero, where
       the followers starve and the mean under the swing moved 24 mV
     - pseudo-resistor stage deck (VSG sweep at five corners); dc bench vtune
     - Band edge 0.44, 0.40, 0.69 Hz (tt, ss_cold, ff_hot)
   * - 35
     - Magic extracts no well junction, so the common nodes of the drawn chain carry 0.3 fF to
       ground where their n-wells hold about 27 fF, and with that capacitance most of the 1 kHz
       swing falls on the last stage, which rectifies it
     - high
     - A grading MIM from each common node to b at Cwell p/(1 - p); the layout script lists
       every well's junction capacitance from the kit's nearest junction model, and
       ``make extract`` adds it to the netlist that the channel simulates. Without grading the
       mean moved 48 mV and out_range reached 162 mV (design notes)
     - thd bench on the extraction with the wells; rows out_range, thd, out_settled
     - Mean shift -3.2, 1.5, -2.8 mV, excursion 117.2 mV, THD -53.6 dBc at ff_hot; with half
       the well capacitance -0.7 and -0.1 mV (tt, ff_hot)
   * - 36
     - Once a block is drawn the channel simulates its extraction, so a fault patched into its
       schematic no longer reaches the channel's rows
     - medium
     - The channel's circuit faults are planted in the layout scripts of the capacitor array
       and the reference; the schematic slips stay as faults of the blocks' own
       configurations, where LVS catches them
     - [[fault]] entries of signoff/channel.toml, caps.toml and ref.toml
     - Gain row and ref_settling row fail under their faults; LVS fails under the schematic
       slips
   * - 37
     - The replica node's wiring slows the tune servo, so vtune is not settled when settle_n
       is released at ss_cold
     - medium
     - The replica MRB is drawn as two halves facing one channel that carries the replica node
       alone (100 fF to 28 fF of wiring), and the servo's Miller capacitor (case 39) makes it
       the dominant pole
     - startup bench (vtune_error_mv, printed, no row)
     - 0.010 mV at ss_cold and 0.005 mV at tt at release; every channel row met
   * - 38
     - The xp and xm top-plate nets couple through the array's TopMetal1 tracks and plates
     - low
     - None yet; a grounded shield in the row gaps would remove the 248 fF
     - ac bench, row bandwidth
     - Upper band edge 62.5 kHz at tt against 64.1 kHz with the array's schematic; 34.9 kHz at
       ss_cold
   * - 39
     - Tune servo margin 9.9 to 14.6 deg; the replica node's pole lies below the crossover
     - high
     - 97 fF Miller capacitor, vtune to replica node, replaces 5 pF on vtune
     - servo bench; row servo_phase_margin
     - 75.4 deg least (ss_cold)

Consistent on review: the gain window, the cmim ratio mismatch, the power budget, the
bandwidth margin, the noise budget's root sum of squares and the CI time. The whole sign-off
run of the channel takes about 13 minutes on 8 cores, most of it the 2.4 s thd bench.
