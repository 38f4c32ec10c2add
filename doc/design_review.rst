Design review
=============

The plan was reviewed before any circuit was drawn, by reviewers who saw only the requirements and the plan.
They worked concrete cases by hand and reported only faults they could show. A second reading of the plan
added three cases (D1 to D3). Every case below held for the plan, and the table gives the fix that the design
carries and the bench or test that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - The sensor's 100 pF through 50 Ohm and the preamplifier's input resistance form a 5 to 7.5 ns pole that
       the first peaking-time target ignored. At the slow corner with an 80 ns preamplifier pole the short-charge
       peaking time reads 46.7 to 47.7 ns.
     - blocks peaking time at slow
     - Preamplifier pole tau_p lowered to 40 ns. The calibration target is taken from the transistor chain at
       typical, CT is trimmed with the same code, and the SAR threshold sits half a step high so that its error
       is symmetric.
     - pulse bench at every corner
   * - R2
     - OUTPRE idling 0.1 V below VDD pushes the PMOS source out of saturation as OUTPRE swings down. INL reaches
       1.27% at typical and 2.16% at 85 C.
     - blocks linearity at tt and fast
     - OUTPRE idles about 0.35 V below VDD.
     - linearity bench at fast
   * - R3
     - Stage 1's input resistors load OUTPRE and draw DC from it. tau_p moved to 36 to 50 ns and full scale at
       typical fell to 0.465 V, and 80 to 127 uA per side flowed with no budget.
     - blocks full scale at typical
     - RT and CT are sized on the whole load of OUTPRE. Stage 1 has its own output common mode VCM1, about
       VDD - 0.7 V, which cuts the DC to about 60 uA per side, and that current is in the budgets.
     - linearity bench (full scale), wake bench (OUTPRE during and after reset)
   * - R4
     - The noise budget left out stage 1's resistors, stage 2's OTA noise and REFPRE, weighted stage 2 as if it
       saw the whole shaper and was taken at 27 C. The recomputed sum is 88 to 150 nA at 85 C.
     - blocks ENI
     - tau_p of 40 ns, R_in1 about 3 kOhm, R_d about 2.5 kOhm, stage 1 with 10 mS or more, REFPRE filtered, stage
       2's noise bandwidth at 30 MHz or less. The budget is 80 nA at 85 C. The 60 nA stretch is not expected
       from this architecture.
     - noise bench at every corner, contributions listed by block
   * - R5
     - With a 0.4 mA tail, stage 1 had an open-loop gain of 3.6 to 7 on its real load, so its gain and pole
       moved with the corners where the replica cannot see them.
     - costs margin on full scale, peaking time and linearity
     - Stage 1's load is about 2.3 kOhm and its gm 10 mS or more, for a loop gain near 10. What is left is
       fixed at typical by the calibration target.
     - pulse and linearity benches at every corner, loops bench
   * - R6
     - In power-down, RST closed a resistor path from VDD through RT, R_in1, R_d and the coupling-node switch
       into the VCM divider, 18 to 37 uA.
     - blocks power-down current
     - PD opens every reset switch inside the macro whatever RST says, and both dividers are cut at their foot.
       The reset no longer ties any node to a divider (see D1).
     - powerdown bench, which holds RST asserted
   * - R7
     - A 4-bit array of 0.78 to 1.31 sat within one step of its end at both extreme corners.
     - costs about 1 ns of peaking margin
     - 5-bit arrays from 0.70 to 1.40 of nominal in steps of 2.3%. The loops bench checks codes 0 and 31 as
       well as the calibrated code.
     - pulse bench at slow and fast (prints the code), loops bench
   * - R8
     - A linearity sweep from 25 to 250 uA passes a chain whose error near zero fails the 0 to 250 uA row.
     - the row would not measure the specification
     - A zero-input baseline record and a 2.5 uA triangle join the sweep, with pulses 1.2 us apart.
     - linearity bench
   * - D1
     - Shorting C_f1 in reset also shorts R_f1, so stage 1's DC load on OUTPRE and REFPRE drops from about
       6.6 to 3 kOhm and both nodes sit 0.16 V low. After release REFPRE recovers through its large filter
       capacitor and the output baseline is still about 30 mV off when READY rises.
     - READY with an unsettled baseline, which no row saw
     - Reset shorts stage 1's two outputs together and its two summing nodes together instead, and does the
       same in stage 2, with the coupling nodes shorted to each other. The DC load on OUTPRE and REFPRE is the
       same in reset and in operation. The REFPRE filter pole is about 60 ns. A row of our own holds the
       baseline at READY to 2 mV of its final value.
     - wake bench, row ready_baseline
   * - D2
     - PD rising while the clock stops, or a PD pulse between two clock edges, is never sampled by a
       synchronised PD, so the sequencer stays ready and keeps READY high through the next start-up.
     - false pulses accepted by the ADC after a sleep
     - PD resets the sequencer asynchronously, READY low and RST high at once. Only the release is
       synchronised, with two flip-flops.
     - sequencer unit test in Icarus (stopped clock and short PD pulse)
   * - D3
     - The RGC loop gain near crossover grows with the common-gate device's current, so a margin measured at
       idle says little about the pulse peak.
     - RGC margin unchecked over the signal range
     - The loops bench breaks the RGC loop with a steady detector current of 0, 125 and 250 uA at every
       code and reports the smallest margin. A steady current moves OUTPRE further than a triangle of the
       same peak, so this is the harder case.
     - loops bench, row pm_rgc
