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

Review of the first landing
---------------------------

The first whole chain was read device by device and probed at every corner, and the revised plan was
reviewed again by hand (cases L1 to L8 and A1 to A5). Each case below is a fault that the first landing's
figures hid or explained. Figures are from the schematic, in the runs named.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - At ss, 1.62 V and -40 C the C_c and C_f2 trim bits, the C_f1 bits, every reset switch and the NG
       bypass sat near mid-rail on the substrate, where neither half of a transmission gate conducts. The
       trim moved two of the four time constants and reset did nothing at slow.
     - trim and reset dead at slow
     - Every mid-rail switch sits in its own well tied to one terminal or to the level it works at, so it
       has no body effect: NMOS at stage 2's virtual ground (C_c, C_f2, about 10 kOhm um at slow), PMOS at
       stage 1's virtual ground (C_f1), well-tied transmission gates for the resets, an NMOS tied to NB for
       the NG bypass. CT and the replica switch at VSS. No charge pump or clock pin is needed, so the
       benches that run an operating point (loops, noise, trim) see the switches as they are.
     - rows trim_step_min, trim_step_max and reset_hold at every corner; with the first landing's cells the
       reset bench reads 231 mV at slow
   * - L2
     - Cascode gates set by an I R drop follow the reference current, which falls to 0.65 of nominal at
       slow. Both OTAs' top sources went 50 to 70 mV into triode during a full-scale pulse.
     - about half the INL at slow
     - Cascode gates from diodes of the sources' own type at a raised density, so the headroom is a
       difference of gate voltages that grows when cold. The loops bench breaks stage 1 at a steady 0, 125
       and 250 uA and stage 2 at idle and with its outputs 0.3 V apart.
     - loops and linearity benches at every corner
   * - L3
     - The preamplifier's stack needed 1.77 V at slow, so the common-gate device and the booster load left
       saturation at the 250 uA peak and the RGC loop had no crossover.
     - linearity and pm_rgc at slow
     - Booster of L = 0.5 in its own p-well, forward biased by 0.14 VDD, so IN sits near 0.58 V at slow.
       Common-gate device in weak inversion, RT of 6.5 kOhm and a replica divider for REFPRE.
     - row booster_headroom (headroom bench), row pm_rgc
   * - L4
     - ENI at fast is the sum of many terms, none large, and the gain falls 13% from tt to fast.
     - eni at fast
     - The preamplifier's levers in order of yield, each attempt recorded in the failure notes.
     - noise bench at every corner, figures by block
   * - L5
     - The trim range was spent at fast, the comparator's offset was a third of a step, and the charge
       switch opened only 0.24 ns before the comparator fired.
     - peaking time on real parts at fast
     - The comparator fires only after a detector sees the charge switch off (2.9 ns of margin at fast),
       its offset is 2.0 mV sigma, and the arrays are built of equal unit plates. The calibrated codes are
       4, 14 and 29 at slow, tt and fast.
     - row peaking_time_samples (10 mismatch samples at slow and at fast, the sequencer acting), trim rows
   * - L6
     - The wake bench saw only the output, where stage 2's gain and the C-R hide drift at OUTPRE and
       REFPRE, and read OUTPRE's idle level after READY.
     - READY with a preamplifier still settling
     - The wake bench reads OUTPRE and REFPRE at READY against their final levels, and OUTPRE's idle level
       at READY. The pulse bench sends a charge 170 ns after READY and again 1 us later.
     - rows ready_outpre, ready_refpre, outpre_idle, ready_pulse
   * - L7
     - Comments stated R_f2, CT and the shaper time constants at their planned values, not as built.
     - wrong values carried into noise budgets and layout
     - Every size comment now gives the value as built.
     - reading of the cells
   * - L8
     - Stage 2's common-mode loop had 49.7 deg at fast and 54.6 deg at tt before any layout.
     - pm_cm2
     - Halved CMFB mirror ratio with a doubled CMFB tail, and 128 fF across each sense resistor.
     - loops bench at every corner, row pm_cm2
   * - A1
     - A C_c bit of two series plates with the middle switched to VSS leaves a plate on the coupling node,
       so the C-R's time constant falls as the code rises.
     - peaking time and full scale
     - C_c and C_f2 bits are single plates switched at stage 2's virtual ground. Series plates were tried
       for C_f1 as the plan allowed and cost 3 ns of peaking time at slow, because the excluded plates
       loaded stage 1, so C_f1 has single plates switched by PMOS at its own virtual ground.
     - trim rows, pulse bench
   * - A2
     - The slow corner's 44.1 ns was measured with two time constants short.
     - peaking time at slow
     - With working switches the pulse bench read 47.2 ns at slow. The shaper's time constants were then
       shortened so that slow and fast sit about the middle of the row.
     - row peaking_time, row peaking_time_samples
   * - A3
     - The booster branch needed about 1.65 V at slow, its load in triode at 250 uA.
     - pm_rgc and linearity at slow
     - See L3.
     - row booster_headroom
   * - A4
     - A steady 250 uA never moves stage 2, which the C-R shields, so its loops were not measured under
       signal.
     - pm_cm2 and pm_dm2 unverified under signal
     - The loops bench pushes a DC current through stage 2's summing nodes that holds each output 0.3 V
       from VCM.
     - loops bench, rows pm_cm2 and pm_dm2
   * - A5
     - No row failed on a dead trim bit or reset switch.
     - trim and reset unguarded
     - A trim-step row and a reset row of our own, each shown to fail with the first landing's switches.
     - rows trim_step_min, trim_step_max, reset_hold

Review of the second landing
----------------------------

The landing with stage 1 drawn was read device by device and probed outside the project (cases S1 to
S9 here), and the plan that followed was worked by hand with a linear pole model of the chain (P1 to P4).
Figures are from the runs named in the design failure notes, with stage 1 extracted and the other blocks
as schematic.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - S1
     - ENI read 109.9 nA at fast. R_in1 takes about 60% of the detector current at OUTPRE and stage 2 held
       most of the gain (6.2 against 1.2), so R_d, R_f2 and stage 2's OTA were amplified six times.
     - eni missed at fast
     - Stage 1 at a gain of 1.5 (R_f1 4.4 kOhm, C_f1 scaled), stage 2 at 5.32 with R_d 2.0 kOhm and
       R_f2 10.64 kOhm, and stage 2's output capacitor at 6.7 pF. Halving R_d to 1.25 kOhm was built and
       read 93.6 nA, but 1.70% of linearity at slow, because C_c's current on a full-scale edge comes
       from stage 1's output branches. The chain reads 97.5 nA at fast.
     - row eni; the noise bench's ENI by block
   * - S2
     - CT's off plates, switched to VSS, were pulled below VSS by OUTPRE's fall and their NMOS conducted in
       reverse, so the gain depended on the pulse history.
     - 1.8% between two full-scale pulses at slow
     - CT is an array switched at VDD by PMOS in the VDD well (fe_capdac_vdd), with the same law of code.
     - row history (0.5%), shown failing at 1.844% with the landed array
   * - S3
     - The common-gate device was in deep triode at a steady 250 uA at slow, which the headroom bench's
       tangent criterion could not see.
     - headroom judged by a blind criterion
     - Every signal-path device is judged on VDS - VDSAT from the model at the peak of a 250 uA triangle,
       and the PMOS source at zero input. The largest steady current that keeps the signal path 50 mV out
       of triode at slow (221 uA) is stated in the datasheet.
     - rows signal_path_headroom and booster_headroom
   * - S4
     - pm_rgc at slow was measured with OUTPRE collapsed by a steady 250 uA, on a loop with 0.18 dB of gain.
     - a margin that meant nothing
     - The RGC loop is broken at slow with current added into OUTPRE, so that the common-gate device
       carries its quiescent current plus 250 uA at the triangle peak's OUTPRE level. The loop benches
       print every loop's gain at 1 kHz beside its margin (the RGC loop's 36 dB at slow).
     - row pm_rgc, loops bench
   * - S5
     - Comments gave OUTPRE's idle level, the booster current at slow and the supply current as planned.
     - wrong values carried into budgets
     - Comments state the values as built, and the datasheet gives the supply current at every corner.
     - reading of the cells; supply bench at slow and fast
   * - S6
     - Stage 1's VDD and VSS entered through 4 via1 and 4 via2 cuts and a 1.6 um spine, about twice their
       rating at fast.
     - electromigration
     - Spines of 7.6 and 8.0 um, 46 and 48 via1 and 19 and 20 via2 cuts in the pins.
     - row stage1_supply_density (2 or more), shown failing at 0.457 on the landed layout
   * - S7
     - The summing nodes' switch tub hung on SN alone, 27.7 fF more on SN than on SP.
     - substrate coupling into the summing nodes
     - One tub a side.
     - row stage1_sn_sp_balance (5%), shown failing at 9.91% on the landed layout
   * - S8
     - SP and SN reached the pair's gates only at the top level, through unmodelled wire.
     - loop and pulse figures without that wire
     - Joined inside the block through metal links that the loop benches inject across.
     - stage1_loops, pm_dm1 and pulse on the new extraction
   * - S9
     - The input pair had no guard ring.
     - substrate noise into the pair
     - A ring of substrate taps around the pair.
     - DRC and LVS of the drawn block
   * - P1
     - Stage 1 at a gain of 1.8 would swing 1.07 V differential at slow, outside its folded-cascode range.
     - linearity at slow
     - Gain of 1.5 with VCM1 at 0.58 VDD. A lower VCM1 draws more DC from OUTPRE and cost the booster's
       headroom at a steady 250 uA, so it stays.
     - row stage1_swing_margin (50 mV), shown failing at 42.5 mV with a gain of 1.8
   * - P2
     - BB's 40 pF filter to VDD let BB follow a supply step, and IN followed it, so the step passed through
       the common-gate device like a detector charge.
     - supply rejection
     - BB comes from an NMOS diode's level, filtered to VSS, with a small share to VDD that cancels the
       booster load's step.
     - row supply_step (2 mV), shown failing at 137.6 mV as landed
   * - P3
     - OUTPRE and REFPRE followed VDD with different time constants, matched at one corner only.
     - supply rejection at slow and fast
     - REFPRE's capacitor is an array on CT's code and law, with a share to VSS like OUTPRE's.
     - row supply_step at every corner
   * - P4
     - A headroom rule at a steady 250 uA forced a DC loop that the wake-up row cannot carry.
     - wake-up or linearity
     - The signal path is judged at the triangle's peak, and no DC loop is added. The steady limit is
       stated in the datasheet.
     - row signal_path_headroom

Faults found in use
-------------------

Cases found after the second landing, each with its runs in the design failure notes.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - F1
     - Two 250 uA triangles 50 ns apart latched stage 1 low (ss, 1.62 V, 85 C) through the output tub's
       junction into VCM1.
     - chain 22% short until power-down
     - Tub wells reach VCM1 through about 80 kOhm.
     - rows pileup_vcm1, pileup_cm1
   * - F2
     - At ff with low R, 1.62 V and 85 C the PMOS source at OUTPRE shunted RT: 101.0 nA with the
       small-signal gain.
     - ENI 1% over
     - Sources at OUTPRE and REFPRE at L = 1, so OUTPRE idles lower only when hot.
     - row eni_fast_lowvdd
