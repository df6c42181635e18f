kei-split design review
=======================

The plan was reviewed before design work, a second set of cases was read against the plan and the
specification later, and a third set came from runs of the first whole converter. The table keeps each fault that held, the fix, and the run or test that covers it.
A cover that is not built yet is named with its reason and stands on the pending list.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the whole array sampling and the LSB node reset to VCM, the LSB node reaches -0.53 V and
       1.73 V at +1.1 V input, and the reset switch leaks through its channel and junction.
     - serious
     - Only the MSB array and one sampling unit a side take the input. The LSB array rests at its first
       trial state while tracking, and its node is reset to that rail.
     - transfer bench prints ``lsb_node_min_v`` and ``lsb_node_max_v`` from each hold edge to the next clock
       rise at every corner (-0.079 V and 1.266 V at tt).
   * - R2
     - A bias-driven settling delay shrinks when hot while the ground switches slow down, so 2 to 4 time
       constants remain at ss_hot.
     - serious
     - The latch clock waits for the later of an RC timer (res_high_po and MIM) and replicas of the MSB
       ground and VREF switches.
     - transfer at ss_hot, timing at ss_cold and ss_hot.
   * - R3
     - Without a reset the output register is unknown, and conversions that never finished were taken
       as valid.
     - serious
     - RST_N resets the loop and the output register, and VALID is DONE taken at the clock edge.
     - transfer bench counts ``invalid_codes``, the reset bench (Icarus) counts unknown outputs after
       reset at power-up and in a conversion, and the loop bench checks that a loop without READY ends
       with DONE and VALID low.
   * - R4
     - Offset bisections on the whole converter cost 60 to 110 core-minutes.
     - serious
     - The offset bench runs the array, switches and comparator alone, without d_cosim, starting from the
       tracking operating point with the hold edge at 30 ns.
     - offset bench, 43 s of CPU a sample at tt; CI prints the CPU time of every bench run.
   * - R5
     - The SNDR budget was worked at 0 dBFS.
     - minor
     - Budget redone at -0.5 dBFS.
     - model bench at every corner, which also splits the SNDR into its terms (datasheet, Noise and
       linearity budget).
   * - R6
     - A pfet_01v8_lvt input pair cannot reach the offset limit.
     - serious
     - NMOS input pair at a 0.9 V input common mode, 40 um by 0.5 um a device, sized for noise.
     - offset bench (30 samples, sigma 1.67 mV at tt in CI, extracted array), and the noise bench prints the tail headroom at every
       corner.
   * - R7
     - READY would run faster than the 100 MHz strobe at fast corners.
     - minor
     - The RC timer keeps the READY period at 10 ns or more.
     - timing bench prints ``ready_period_min_ns``. The row times the slow corners in CI, and
       ``make crossings`` times tt, ff_cold and ff_hot (12.39 ns at ff_cold, extracted array).
   * - R8
     - Zero input lies on the 511 to 512 threshold.
     - minor
     - A half-LSB shift from the termination. The plan's P-side termination moving from ground to VREF
       shifts the threshold the wrong way (zero input reads 511), so the N-side termination moves from
       ground to VREF at the hold edge instead.
     - transfer bench converts 0 V and prints ``zero_code``.
   * - R9
     - Planted faults were aimed at checks that could not see them.
     - serious
     - Each fault is aimed at a row that runs at every corner where it is planted.
     - each fault's entry: the start-up device gate fails the startup row, the LSB wire beside the main
       top plate fails split_dac's dnl row, the driver slip fails the model's SNDR row and the wrong-bit
       loop fails the loop row, at every corner where the row runs.

Cases of the second review
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Both sampling units go to ground at the hold edge, so the N side loses 1.2 V x Cu and zero input
       reads about 496 (16 LSB offset), with the negative end clipped.
     - serious
     - The P-side sampling unit goes to ground and the N-side one to VREF.
     - transfer bench ``zero_code``, unfitted.
   * - C2
     - The output register captures on the same CLK edge that resets the loop.
     - serious
     - TRACK, the loop reset, rises about 4 ns after the buffered clock through an RC delay, and the
       drivers are tristated by EN, which falls directly from the clock.
     - transfer bench (codes read from the output register), and the flow times TRACK's clear through the
       loop against the register's capture at the fast corner (3.845 ns of slack, routed).
   * - C3
     - The settling replica copies the ground switch, while the weaker PMOS switch to VREF does not track.
     - serious
     - The clock generator has a scaled PMOS VREF switch and MIM replica beside the ground switch replica,
       and the latch clock waits for both and for the RC timer.
     - ``make crossings`` runs transfer and timing at ss, -40 C, 1.98 V, low passives, outside CI: 1.2 LSB
       after the fit, zero input reads 512, DAC residual 0.020 LSB (extracted array). Wrong latch decisions
       at that crossing stay on the pending list (see the design notes).
   * - C4
     - The READY-to-CODE delay of the logic is missing from the settling budget.
     - serious
     - The logic's bridges and buffers give about 3 ns from READY to the trial code in ngspice, inside the
       settling delay of the RC timer.
     - transfer and timing benches, and the flow bounds READY to the trial code at 3 ns at the slow
       corner (2.705 ns, routed).

Cases of the review of the first converter
------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - V1
     - The README's start-up row said "within the 1 us ramp", while the start-up bench ramps VDD in 10 us.
     - minor
     - The row reads "within the 10 us ramp", as the bench runs.
     - startup bench, all five corners, and the README's results table.
   * - V2
     - The DAC was still moving when the latch fired. A near-Nyquist sequence at tt read one code 3.7 LSB
       off a fitted sine. Clearing bit 4 dragged the LSB node to -0.08 V and the bottom plates of bits 3 to
       1, held at ground by their small switches, to as low as -0.50 V.
     - serious
     - The reference switches have equal drive a unit in both arrays (PMOS 1 um a unit, P-side NMOS 1/16
       and N-side NMOS 1/4 of the PMOS width), the bit-4 driver is doubled and the replicas follow. Two
       diode clamps across the preamplifier's outputs keep a full-scale residue from dragging the top
       plate after the first decision.
     - timing bench prints ``dac_residual_lsb`` against a settled pass with the timers held off, and
       ``bottom_plate_min_v``, at every corner, with project goals of 0.1 LSB and -0.3 V.
   * - V3
     - The corner crossings were not run, and the READY period at fast corners was last measured before
       the top-plate switch change.
     - serious
     - ``make crossings`` runs the shortest bench of each block at slow process, 1.98 V, -40 C and low
       passives and at fast process, 1.62 V, 125 C and high passives, and timing at tt, ff_cold and
       ff_hot, from a scratch copy of the configurations.
     - ``make crossings`` outside CI, on the schematic and on the extracted array (design notes, Crossings).
   * - V4
     - The offset row has 23 % margin, with no measured split between its sources.
     - minor
     - The shares of the preamplifier pair, its loads and the latch are measured alone
       (``make offset-shares``).
     - offset bench, tt, 30 samples a share (design notes, Offset budget).
   * - V5
     - A figure that moves with the simulator's step is not a figure. A near-Nyquist sequence read five of
       32 codes 3 to 12 LSB off with a 2 ns step where a 1 ns step gave clean codes.
     - serious
     - ``make halfstep`` runs transfer and timing with half the benches' step beside their own step and
       compares the codes and times.
     - ``make halfstep`` outside CI at tt and ss_hot (design notes, Time step).
   * - V6
     - The transmission-gate input switch spread its time constant with the input by up to 11 ns at
       ss_cold, and no bench saw it, because the transfer bench converts held levels.
     - serious
     - A bootstrapped NMOS input switch a side (``ip/sampler.sp``), and EN waits for its gates to fall.
       The transfer bench converts its 16 levels in an order that alternates between the two ends of the
       range.
     - sampler bench at every corner, tracking a near-Nyquist sine through the clock generator's phases,
       with project goals on the held error (0.25 LSB), the device voltages and the phase order.
   * - V7
     - With the trapezoidal rule the offset bench misread decisions near balance on the floating top
       plates: 2.59 mV sigma at tt.
     - minor
     - The offset bench integrates with Gear (1.67 mV).
     - offset bench, tt, extracted array, in CI.

Cases of the review of the drawn-array and model work
-----------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - D1
     - A polynomial of the input alone, fitted on a coherent record, averages the sampler's dynamic error
       x - tau(x) dx/dt to nothing.
     - serious
     - The model holds each pin late by tau(v) times its slope, with tau(v) from a copy of the MSB input
       switch swept over 0 to 1.2 V in .ac, its gate lifted by the boost that the sampler gives in the
       same run.
     - model bench at every corner; tests/test_model.tcl recovers a known HD3 within 1 dB.
   * - D2
     - The planned model-figure fault, a preamplifier tail at a tenth of its width, is below the least
       device width and leaves the model near 58 dB.
     - serious
     - No slip in the preamplifier or bias fails the SNDR row by 2 dB, because the model needs about 1 mV
       of comparator noise for that (design notes, Model). The fault is a driver slip that leaves the N
       side of bit 6 on the trial inputs of bit 5, which the model bench reads into the weights.
     - the fault's entry against the model's SNDR row at every corner.
   * - D5
     - READY timed as a 100 MHz clock would also set its switching rate for power, about ten times high.
     - minor
     - The flow times READY at 100 MHz and takes power from a VCD of four conversions at 1 MHz with ten
       READY pulses each.
     - flow bench, 25.0 uW (186 uW with a free-running READY).


Cases of the review of the work beyond the specification
--------------------------------------------------------

B1 and B2 came from the landed converter's crossing runs, B3 to B7 from a review of the plan for the offset
trim and power-down, which are not built yet.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The transfer bench at ss, -40 C, 1.98 V and low passives read 1.2 LSB, with the latch deciding bit 2
       against 25 to 34 mV, while the latch bench decided every case.
     - serious
     - The numerics, not the circuit. With the trapezoidal rule, one code moved at the 1 ns step and
       another at 0.5 ns. The converter benches integrate with Gear, which reads all 16 codes the same at
       1 ns and 0.5 ns there (0.8 LSB, agreement 0). A comparator bench drives the latch from the
       preamplifier on floating top plates, through the clock generator's own self-timed loop.
     - ``make halfstep`` at every corner and crossing, ``make crossings``, ``make sine``, and the
       comparator bench at every corner with goals of 0 wrong decisions and 0.1 LSB of kick.
   * - B2
     - A top plate 0.55 V above VCM leaked about 45 nA through the lvt PMOS of its switch at ff, 125 C,
       1.62 V, and the drawn array's DNL read 0.78 LSB.
     - serious
     - Each top-plate switch is a single NMOS whose gate TOPG a driver in the sampler bootstraps on VCM
       while tracking and grounds while converting, so its Vgs stays at or below -0.3 V for any plate
       voltage. Both switches share the driver, because both sources sit at VCM. The LSB reset devices
       keep their gates, whose leak reads a hundredth of their budget. The bootstrapped gate drooped over
       a tracking phase of 11 us at ff, 125 C, 1.62 V, which the tracking refresh repairs (C1).
     - leak bench at every corner with goals of 0.5 nA a top plate and 16 nA an LSB node, the sampler
       bench's goal on the top plates opening ahead of the input gates, and split_dac's dnl row at the
       crossings (``make crossings``).
   * - B3
     - A power-down that turns off only the bias, the preamplifier and the divider leaves the latch, the
       loop and the drivers switching on a running clock.
     - serious
     - Not built. Power-down is later work, and the fix (PD holds the clock generator in its hold state
       and opens the start-up leg) belongs to it.
     - ``power_down`` on the pending list.
   * - B4
     - On waking, conversions finish before VCM and the bias are back, and VALID marks codes more than
       2 LSB off.
     - serious
     - Not built, for the same reason. The divider is to open at both ends so VCM holds, and VALID is to
       stay low until the bias and VCM are back.
     - ``power_down`` on the pending list.
   * - B5
     - Trim capacitors that rest like their LSB arrays lower the code on both sides, and a P-side trim
       from VREF to ground takes LP to -0.33 V.
     - serious
     - Not built. The offset trim is later work. Every trim capacitor is to rest at ground and step to
       VREF, on LN to raise the code and on LP to lower it.
     - ``offset_trim`` on the pending list.
   * - B6
     - A trim search on the code resolves the offset only to its one-LSB bin and parks zero on the code
       edge.
     - serious
     - Not built. The search is to apply the ideal 511 to 512 edge and decide each bit on 16 conversions.
     - ``offset_trim`` on the pending list.
   * - B7
     - A trim search on transistors over 30 seeds at every corner costs at least 150 CPU-minutes.
     - minor
     - Not built. CI is to measure each trim unit's step on transistors and run the search on the model.
     - ``offset_trim`` on the pending list.

Cases of the review of tracking of any length
---------------------------------------------

C1 came from the landed converter's crossing runs and a deck that held CLK high, C2 to C6 from a review of
the plan for tracking of any length against the offset trim and power-down plans that follow it.

.. list-table::
   :header-rows: 1
   :widths: 6 34 9 26 25

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - C1
     - With CLK held high, TOPG falls from 1.19 V to 0.65 V above VCM within 10 us at ff, 125 C, 1.62 V,
       and an input gate over 1.15 V from 1.24 V to 0.46 V. The top plates float after about 8 us there
       and after about 100 us at ss_hot, and the first conversion after 11 us of tracking read 125.7 LSB off
       with VALID high.
     - serious
     - A ramp in the clock generator, started by its buffer of CLK, holds the sampler alone for
       35 to 61 ns once a microsecond, which recharges every boost capacitor. CLKB stays high through the
       refresh and its settling, so a hold edge that meets one waits.
     - tracking bench at the five corners in CI and at the six crossings (``make crossings``), and the
       converter's 16 levels after 1 ms of tracking at ss_hot and at ff, 125 C, 1.62 V with both passives
       (``long_tracking`` in ``make crossings``).
   * - C2
     - A 1 ms transient cannot show the end state of an endless phase, and in that state the top-plate NMOS
       is off at ss, -40 C, 1.62 V, where a PMOS beside it would need about 90 um or leak like an lvt device.
     - serious
     - The tracking bench starts from the operating point of the tracking state with the refresh ramp held
       empty, where the leaks alone set each boosted node, and the boost is kept by the refresh. No PMOS
       was added.
     - tracking bench (``end_gate_v`` prints the start, ``top_gate_min_v`` the lowest boost after the
       first refresh).
   * - C3
     - A refresh to VDD would put 1.98 V across every boosted switch at ff and more on a falling step.
     - serious
     - The refresh is a hold phase of the sampler alone, which charges each boost capacitor to VDD and
       shares it with the gate exactly as at a hold edge, so the boost returns to its start-of-tracking value.
     - tracking bench, ``boost_max_v`` against 1.98 V at every corner and crossing.
   * - C4
     - A conversion frozen by power-down resumes without bias when PD falls with CLK low, and is marked
       valid.
     - serious
     - Not built. Power-down is later work, and its fix (PD resets the loop, the ready condition gates the
       hold edge) belongs to it.
     - ``power_down`` on the pending list.
   * - C5
     - An oscillator keyed to CLK runs through a sleep with CLK stopped high and draws 0.2 to 0.4 uA.
     - serious
     - The refresh ramp is enabled by CKN, the clock generator's own buffer of CLK, which power-down can
       hold off inside the clock generator. Power-down itself is not built.
     - ``power_down`` on the pending list.
   * - C6
     - A PMOS beside an input switch, gated at VDD while converting, sees 2.15 V when a bottom plate dips
       to -0.17 V.
     - minor
     - No PMOS was added. The refresh keeps the input gates boosted at the top of the range (at least
       1.17 V over a 1.15 V input at ff, 125 C, 1.62 V).
     - tracking bench, ``gate_n_min_v`` and ``gate_p_min_v``.
