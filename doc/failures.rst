Design failures
===============

Each note gives what went wrong, why, and what the design does now. Every figure comes from a schematic
simulation, either one bench run with `signoff sim` at the corner named or the whole `signoff run`.

Booster headroom at the slow corner
  With the common-gate device's body at VSS, the booster output had to sit at IN plus a body-affected
  VGS, about 1.8 V at ss, 1.62 V and -40 C, which is above the supply. The common-gate devices of the
  input and the replica now have their bodies tied to their sources (an isolated p-well in the layout),
  and the booster is wide enough to stay near weak inversion. The booster load then keeps 70 mV of
  margin at that corner.

Preamplifier bias noise
  The first full noise run at tt gave 236 nA rms, most of it the reference's noise multiplied by the 12
  to 50 times mirrors of the preamplifier. The replica cannot cancel it, because REFPRE has a slower pole
  than OUTPRE. Both gate lines of the preamplifier now pass through an RC low-pass, which brought the
  ENI to 102 nA. Raising the sinks' overdrive to 0.38 V to lower their gm brought it to 99.9 nA.

Gate-line filter too slow to wake up
  A 9 pF filter capacitor on the PMOS gate line, slewed by the 10 uA bias diode, kept the preamplifier's
  sources off for over 1 us after power-down release. The supply bench read 2.5 mA instead of 3.1 mA and
  a short charge gave no output. The filter capacitors are now 1 pF, and reset bypasses the filter
  resistors, so the lines settle in under 400 ns. Note that the wake bench passed with the dead
  preamplifier, because a dead chain has a flat baseline.

Parameters inside the trim-array subcircuit
  A .param line inside fe_capdac worked on its own but failed under the sign-off's compatibility mode
  (hsa), where every array read its unit size as undefined. The sizes are now written as expressions of
  the subcircuit parameter on each device line.

Input logic leakage in power-down
  PMOS devices of 0.15 um length leak about 50 nA/um at ff and 85 C, which would have put the input
  inverters alone over the 1 uA power-down limit. Every device of fe_inbuf is 0.35 um long, as is the
  logic of fe_tune. The whole macro draws 13.5 nA in power-down at ff, 1.98 V, 85 C.

Reference start-up latch
  An injector from the PMOS diode into the NMOS diode of the beta multiplier locked the core at 48 nA at
  ss, 1.62 V and -40 C, because the two diodes in series need more than the supply there. The injector now
  pulls the PMOS diode to VSS.

Comparator latch hysteresis
  A NAND latch straight on the StrongARM outputs loaded the two sides unequally and gave 12 mV of
  hysteresis. An inverter on each output now drives a NOR latch.

Tuner charge switch in power-down
  CAL_RST held high in power-down leaked about 1.6 uA through the charge switch at ff. A PDBI-gated NMOS
  now sits in series with the discharge switch.

Starved cascodes in the shaper OTAs
  With the common-mode feedback on the NMOS sinks, the cascode current was the difference of two large
  mirrored currents, and mirror errors of -14% and +9% left 6 uA. The sinks are now fixed and the
  common-mode feedback controls part of the top current.

Bias-filter settling in the shaper stages
  A 50 kOhm and 4 pF filter on the stage bias line stretched bias settling past the wake-up budget. It is
  now 25 kOhm with the mirror gate capacitance alone.

False tail of the reference current
  The refstart bench first reported a reference that took 17 us to settle. The devices had settled in
  under 300 ns. Trapezoidal integration let the capacitor current on the node split by the bench's
  ammeter flip sign every step, damped only by the kit's body resistors. The bench now integrates with
  Gear's method.

Sequencer reset in the Icarus testbench
  Icarus did not see rst_n and PD given in their declaration as a negative edge, so the outputs stayed
  unknown until the first clock. The testbench drives both from x at 1 ns.

Loop-bench string tests
  ngspice's control language compares no strings with eq or =, and reads < in a let or if as a
  redirection. The benches use strcmp and the lt and gt operators.

Baseline still moving at READY
  With READY at cycle 55 (1.1 us), the first whole sign-off run read a baseline 3.4 mV from its final
  value at tt and 9.7 mV at fast, against the 2 mV of our own row. The preamplifier's gate lines and the
  100 pF at IN take longer than the plan assumed. READY now rises at cycle 90 (1.8 us), after the slowest
  baseline (1.65 us at slow), and the wake bench reads 0.005 mV at fast.

Calibration during bias settling
  The SAR started at cycle 2, while the tuner's threshold divider was still settling. It now starts at
  cycle 10. At fast the sequencer still lands on code 31, where the noise and loops benches, which run the
  same tuner steps on a settled chain, find code 24. The difference came from the time step of the trim search, see below.

Common-gate headroom at the slow corner
  At ss, 1.62 V and -40 C, IN idled at 0.72 V and OUTPRE swung 0.56 V down from 1.24 V, so the
  common-gate device left saturation near the top of the range. The linearity bench read 4.43% INL at
  slow, and the loops bench found no crossover with a steady 250 uA there. The fix is in the notes on the
  preamplifier's stack and on stage 2's input pair below, and the linearity bench now reads 0.74% at slow.

Comparator decisions that depend on the time step
  The noise and loops benches found code 24 at fast, where the sequencer found 31. The tuner's replica sat
  36 mV above the threshold at code 28, yet the StrongARM resolved low when ngspice was allowed 0.2 ns
  steps. With 0.1 ns steps the same search gave 30 and with 0.05 ns it gave 31. The benches that run a
  calibration now limit the step to 0.05 ns (the trim search and the pulse bench) or 0.1 ns (wake and
  linearity), and the noise bench reads 119.6 nA at fast on code 31.

Mid-rail switches that do not conduct at the slow corner
  At ss, 1.62 V and -40 C the transmission gates of the C_c and C_f2 trim bits, the reset switches of both
  stages and of the coupling nodes, and the gate-line filter bypass were off, because every one of them sat
  near mid-rail with its body on a supply. The reset bench (steady 100 uA detector current, 5 uA pushed
  through stage 2's summing nodes) reads 231 mV across stage 1's shorted outputs at slow with those cells.
  Every such switch now sits in its own well tied to one of its terminals or to the common-mode level it
  works at, so it has no body effect. An NMOS at VCM conducts at about 10 kOhm um there, where it read
  105 kOhm um on the substrate. The reset bench reads 13.1 mV at slow in the whole sign-off run.

Series-plate C_f1 bits loading stage 1
  The first fix of the C_f1 array used two plates in series with the middle switched to VSS. An excluded
  bit then hangs one plate on stage 1's output and one on its summing node, about 4.4 pF each at code 7,
  which lowers stage 1's feedback factor and adds a pole that the replica cannot see. With it the pulse
  bench read 43.0 ns at tt (code 17) and 50.2 ns at slow (code 7). The bits are now single plates switched
  at stage 1's virtual ground by PMOS in an n-well tied to that node, which sits at about 1.15 V at slow,
  so the devices have 1.15 V of gate drive. The same bench then read 41.9 ns at tt and 47.2 ns at slow.

Stage 1's reset too weak at slow
  The first well-tied reset switches of stage 1 (40 um NMOS and PMOS for each pair) left 65.8 mV across the
  shorted outputs at slow in the reset bench. The stage's nodes idle at 1.0 to 1.15 V there, where the PMOS
  carries the current, and the OTA multiplies what is left across the summing nodes. The PMOS are now
  200 um (summing nodes) and 120 um (outputs), and the bench reads 10.7 mV.

Cascode headroom from a triode replica
  A replica stack whose lower device ran in triode under the cascode gate gave a headroom that grew with
  the overdrive, 0.295, 0.421 and 0.558 V at idle at slow, tt and fast. Under a steady 250 uA stage 1's
  cascode was then 93 mV in triode at tt and 172 mV at fast, worse than the I R drop it replaced (0.144,
  0.241 and 0.361 V). The cascode gates now come from diodes of the sources' own type run at a raised
  current density, so the headroom is a difference of two gate voltages that grows when cold (0.263, 0.372
  and 0.498 V). At slow with a steady 250 uA every current source of stage 1 keeps VDSAT + 0.1 V (loops
  bench operating point, schematic).

Common-mode loops slowed by wider top sources
  Widening the CMFB-controlled top sources at the old mirror ratio lowered the pole at their gates. In a
  probe at fast and code 0, pm_cm1 fell from 75 to 56.4 deg and pm_cm2 from 48.5 to 40.8 deg. The CMFB
  mirror ratio is now halved with a doubled CMFB tail, and stage 2's sense resistors carry 128 fF each,
  which puts a zero near 31 MHz. The loops bench reads pm_cm2 73.1 deg at fast and 74.5 deg at tt.

Comparator decisions racing the charge switch
  The charge switch's gate came straight from the input inverter, and the comparator fired about 1 ns
  after STROBE. The gate reached 90% only 0.24 ns (fast) to 0.68 ns (slow) before the comparator clock,
  while the top of R_rep still shared its charge with the replica. fe_tune now drives that gate itself and
  clocks the comparator only after a detector has seen the switch off, plus a delay, so the margin is
  2.9 ns at fast and 6.8 ns at slow. The whole-chain trim search gives the same code at 0.05 and 0.1 ns
  steps at fast.

Comparator offset from its latch
  Widening the comparator's input pair from 4/0.5 through 8/1 to 16/1 took its offset sigma at slow only
  from 5.2 to 3.9 to 3.4 mV (30 fixed-seed samples of the comparator alone). The 1/0.15 and 2/0.15 latch
  devices set it. With the latch at 2/0.5 and 4/0.5 and the pair at 8/1 the sigma is 2.0 mV. A 16/1 pair
  was not kept, because with a 1 pF threshold node its kickback pulled the threshold down by 78 mV at
  fast, reversed the input during regeneration and moved the trip by about one step. The threshold node
  now carries 2 pF.

Short step at the arrays' middle code
  The MIM model widens each plate by a fixed edge, so a small plate holds more per nominal area than a
  large one. With one plate per bit the small bits were up to 9% heavy and the step from code 15 to 16
  was short, 1.44% on C_f2 at tt in the trim bench against 2.2% nominal. Every array is now built from
  equal unit plates, 31 for the fixed part and 1 to 16 for the bits.

Preamplifier stack with a steady 250 uA at slow
  A wider booster with L = 0.5 brought IN to 0.638 V at ss, 1.62 V and -40 C, but with a steady 250 uA
  OUTPRE still fell to 0.563 V and pulled IN below the booster's VGS, so the RGC loop gain was -63 dB
  (probe of the loops bench's RGC case). A steady current moves OUTPRE by its DC transresistance, about
  3.2 kOhm, because stage 1's summing nodes follow OUTPRE. Forward biasing the booster's p-well by 0.23 V
  brought IN to 0.584 V and the loop gain to -34 dB. With RT at 6.5 kOhm and OUTPRE idling 0.26 V below
  VDD, the RGC loop holds 74 deg or more at every code and current at slow (loops bench).

Stiffer REFPRE replica
  A replica divider with half of RT's resistance was meant to cut how far a steady input moves OUTPRE
  against REFPRE. It gained under 10 mV at 125 uA at slow (probe), because stage 1's summing nodes
  follow OUTPRE itself. The divider stays, because it removed the replica's sink and common-gate device
  and their noise.

Sensor charged in power-down
  The 600 um common-gate device leaks enough with its gate low to charge IN to 1.54 V in power-down at
  slow. The sink then took about 7 us to pull IN back after wake-up, and the preamplifier stayed dead that
  long. The wake bench still passed (a dead chain has a flat baseline), but the linearity post failed with
  no positive excursion. IN is now held low in power-down, and the RGC starts within 0.6 us.

Gate lines held by a second diode in reset
  Holding each gate line in reset with a second diode at 4 to 20 times the bias current, together with a
  200 kOhm, 5 pF filter and a booster load of L = 1, left PG over 3 us from its level. The wake bench read
  t_wake 3480 ns and a 167 mV baseline at READY at slow. The rail switches also degenerated the
  weak-inversion mirror (29.8 uA instead of 64.7 uA), so NG was held 80 mV low. The lines went back to
  bypass switches, the NG one in its own p-well tied to NB, and the booster load back to L = 0.5.

ENI at fast, first attempt of this landing
  The noise bench read 119.5 nA at fast before this landing's preamplifier. A booster of L = 0.5
  (29.1 nA, from 40.6), a sink of 60 uA (16.7 nA, from 25.5), a PMOS source of 86 uA (20.3 nA, from 26.0)
  and a divider replica (about 13 nA, from 28) brought it to 117.0 nA. The PG filter resistor rose to
  34.9 nA and became the largest preamplifier term, and RT's 16% cut costs 3.3% of gain. The shaper
  blocks alone add up to about 96 nA at fast.

Stage 2 slewing at the slow corner
  At ss, 1.62 V and -40 C stage 2's output branch idled at 87 uA, while the steepest edge of a full-scale
  pulse needs about 115 uA of sink current per side (12 pF of output capacitance per side for the
  differential signal, the ADC load, C_f2 and R_f2). The falling side's PMOS cascode current reached
  0 uA during a 250 uA triangle, and the linearity bench read 3.20% at slow. The branch now idles at
  212 uA at tt and 128 uA at slow, and the cascode current bottoms at 31 uA.

Stage 1's PMOS cascode in triode when hot
  The cascode gate diode ran at five times the top sources' density and VCM1 was 0.61 VDD. With a steady
  250 uA the PMOS cascode sat 6 mV above VDSAT at tt and 54 mV in triode at ff, 1.98 V, 85 C. The diode
  is now at 2.6 times the density and VCM1 is 0.58 VDD, and every stage 1 source and cascode keeps 66 mV
  or more above VDSAT at every corner (operating points with a steady 250 uA). The reset bench's spread
  at slow rose from 14.1 to 22.5 mV, because stage 1's output reset conducts less at the lower VCM1.

Stage 2 noise with a larger output branch
  Raising stage 2's output branch to 1.47 times at the sinks' old density raised eni_stage2_na from 56.99
  to 59.93 nA at fast, because the sinks' noise current grows with their gm. A separate sink bias at 2.6
  times the density kept the gm, but it put stage 2's output common mode 50 mV below VCM at slow, so it was
  not kept.

ENI at fast, second attempt of this landing
  With the OTAs' second pass the noise bench read 121.5 nA at fast, with the PG filter resistor at
  37.2 nA and the booster at 33.5 nA. MOS filter capacitors, a 186 kOhm PG resistor and a bypass of both
  types brought it to 115.0 nA. Filtering NG the same way gave 113.4 nA, and 279 kOhm filter resistors
  with a sink and NB diode of four times the area gave 112.3 nA. Resistors of 372 kOhm gave 110.1 nA
  but a release time constant near 2 us, so they were not kept.

ENI at fast, third attempt of this landing
  Raising the booster and its load from 0.5 to 0.75 mA at the same density brought the noise bench to
  110.2 nA at fast, 89.3 nA at tt and 72.1 nA at slow, with the preamplifier's share at 46.4 nA. In that
  run the shaper blocks and the sensor alone give 99.3 nA (stage 1 61.0, C-R 46.7, stage 2 59.6, sensor
  19.6) and the reference 11.8 nA, so the row cannot be met from the preamplifier with these shaper
  impedance levels. The next lever is the shaper's own resistors, which the plan prices at about 0.25 mA
  for halving R_d and R_f2.
  With stage 1 drawn and extracted, and C_c and C_f2 4% short, the whole sign-off run reads 109.9 nA
  at fast, 89.9 nA at tt and 73.5 nA at slow (noise bench, stage 1 extracted), because the shorter
  shaping passes a little more white noise. No further attempt was made there.

NG filter capacitor too large for its diode
  A 3 pF NMOS capacitor on NG with 186 kOhm brought the NG line's noise to about 5 nA at fast, but left NG
  37 mV short of its level at RST release at slow, because the NB diode has only about 35 uS. OUTPRE was
  then 6.73 mV from its final level at READY (probe of the wake bench at slow). The capacitor is now
  1.2 pF, and the wake bench reads 0.225 mV there.

Charge from the NG bypass at release
  The 10/0.15 NG bypass put a 4.1 mV step between NG and NB at RST release at slow, and OUTPRE moved by
  about 7 mV and took several hundred nanoseconds to recover through the filter resistor. A half-size
  dummy driven by RSTEB now takes back most of that charge, and the step is 1.3 mV.

Stage 2's input pair compressing at slow
  With the preamplifier and stage 1 linear within 0.6% from 25 to 250 uA at slow, the linearity bench
  still read 1.88% there. Stage 2's summing nodes swung by about 0.1 V differential on the fastest edge
  of the 250 uA triangle, and its input pair compressed, so stage 2 with the C-R lost 6.35% of its gain
  from 25 to 250 uA (probe of the linearity bench). Raising the tail alone by 1.5 times halved that loss,
  but the pair could then sink more than the 128 uA output branch and the falling side's cascode went off.
  A smaller output capacitor (4.5 pF instead of 6 pF) cut the loss to 2.26% but raised the ENI at fast
  from 122.7 to 129.3 nA, because stage 2's crossover is part of the shaping and the wider bandwidth passed
  more of every block's noise. The pair now has one tail per side with 152 Ohm between the sources, which
  keeps its transconductance and widens its linear range, and the sinks sit on 300 Ohm each to pay back
  the tails' noise. Stage 2's own loss is 1.89% and the linearity bench reads 0.775% at slow.

Degenerated tail sizes
  A degenerated tail of 40 units a side with 210 Ohm read 0.577% at slow but raised eni_stage2_na at fast
  from 62.1 to 65.1 nA (top sources then the largest term). Sinks of 33 instead of 27.5 units made stage 2's
  own loss worse (2.40% against 2.10%), because the extra top current left the top sources less room. The
  design keeps 32 units a side with 152 Ohm and sinks of 27.5 units (eni_stage2_na 61.0 nA at fast).

Narrow switches of C_f2's small bits
  C_f2's unit is only 18.8 fF, so its one- and two-unit bits got switches 0.47 and 0.94 um wide. Narrow
  NMOS have a higher threshold, and with 0.81 V of gate drive at slow these two bits lagged their share.
  The trim bench read C_f2's step from code 3 to 4 as 3.05% and from 4 to 5 as 2.52% at slow, against
  2.9% for the other arrays, and the trim_step_max row failed in the whole sign-off run. No switch of that
  array is now narrower than 1 um, and the trim bench reads 2.68 to 2.90% at slow.


Via pads at minimum finger pitch
  The first strap primitive put a via1 with 0.06 um of metal1 on every side over each contact column.
  At l = 0.15 the columns sit 0.48 um apart and the pads came 0.10 um from their neighbours, so Magic
  counted 32 metal1 spacing errors on a four-finger test device. The pads now keep the column's 0.26 um
  width and take the extra enclosure above and below, and the side bar that joins the gate rows sits
  0.36 um out from the last column.

High-resistance poly lost in the GDS
  A test resistor extracted as res_generic_po after the test script had run Magic's DRC before writing
  the GDS. Magic then left the RPM layer (86/20) out of every later GDS write, and without it the poly
  reads as the generic resistor. The layout script writes the GDS before anything else touches the
  cells, and the GDS of every part is written first in the part's own test run too.

Generated cells read at the wrong scale
  Magic writes a generated cell whose shapes all fall on the 10 nm grid without a magscale line, in
  10 nm units. The terminal reader assumed 5 nm units and put XMNVD's contacts at half their distance
  from its centre. The reader now takes each file's own scale.

Peaking time longer with the drawn stage 1
  The first chain runs on the extracted stage 1 read 41.4, 45.1 and 38.4 ns at tt, slow and fast against
  39.9, 43.4 and 37.0 on the schematic (pulse bench, extracted stage 1), with the same calibrated codes,
  because the replica that sets the codes does not see stage 1's layout. Two causes were found. The
  drawn C_f1 array carries about 5 fF of wiring across every unit plate (154 fF from OUTP to SN), which
  makes C_f1 6% larger, and R_f1 was 8% high from the extra heads of its strips (next note). The unit
  plates are now 6% smaller (6.195 um, cnom 3.40 pF), the strips keep the schematic's values, and C_c
  and C_f2 are 4% short of stage 1's time constant, which centres the row. The pulse bench reads 39.7,
  43.3 and 36.8 ns with the extracted stage 1, and the codes stay 4, 14 and 29.

Resistors folded into strips with extra heads
  The first drawing split R_in1, R_f1 and the CMFB sense resistors into two series strips of half the
  schematic's length each. Every strip has its own pair of heads, about 221 Ohm at 1.41 um in the kit's
  model, so R_in1 and R_f1 came out 9% and 8% high in the extracted stage, while LVS, which compares the
  strips' summed length, passed. The loops bench then read no crossover in the RGC loop with a steady
  250 uA at slow (pm_rgc 0 deg, extracted stage 1). The schematic now describes each resistor as the two
  strips that are drawn, 2 x 5.29, 2 x 6.59 and 2 x 20.49 um, which keep the single strips' values
  within 0.1%.

First model 9.8% off at tt
  The first Verilog-A model had a single input pole and two real poles per stage, and its peak missed
  the transistors by 9.8% at tt (model bench). The RGC's input looks inductive, because the booster
  loses gain at high frequency (80 to 220 nH fitted), and stage 2's closed loop is only about four
  times faster than its RC. The model's input is now a resistance in series with an inductance, and
  each stage keeps its OTA's loop around its networks.

Two time constants that stage 2's transfer cannot tell apart
  Stage 2's transfer from stage 1's output is symmetric in tau_cr and tau_2, so the fit swapped them.
  The bench now probes the coupling node and fits tau_cr from the voltages across R_d and C_c.

Model agreement at slow, first attempt
  The model bench read peak_err_pct 1.34% at tt, 4.14% at slow and 0.43% at fast (model bench at commit
  435bf9c, chain with stage 1 extracted), against 3%. The small-signal fit is accurate at slow: the
  chain's own AC response predicts 0.6235 V and the model gives 0.6213 V. The transistors compress by
  4.3% at 250 uA there, because a 25 uA triangle scaled by ten gives 0.6250 V against 0.5965 V. The
  preamplifier's DC transfer is straight to 250 uA, but on a 250 uA step OUTPRE first runs ahead of the
  scaled small-signal step and then sags to 0.953 of it about 100 ns after the edge, while the booster's
  output swings only 0.44 of its scaled small-signal value. A linear model cannot follow this, and the
  linearity row (0.69% at slow) sees only part of a gain that falls steadily with amplitude.

Off plates of CT clamping below VSS at slow
  The second attempt found the cause of the 4.14%. At code 4, 27 of CT's 31 switched units are off,
  and their bottom plates float on the off NMOS switches. On the 250 uA triangle OUTPRE falls 0.57 V,
  the plates follow it to about -0.52 V, where the off switches start to conduct from VSS, and the
  charge they take from then on feeds the common-gate device in place of RT and CT. OUTPRE - REFPRE
  then peaks 3.4% below ten times its 25 uA peak, and the plates return about 86 mV above VSS over
  microseconds (probes of the preamplifier at 25 and 250 uA). The model now carries the off plates as
  a capacitance in series with a diode-like clamp, fitted from a transient of CT alone at the code
  found, with OUTPRE rebuilt from a one-pole REFPRE. It reads 0.43% at tt, 2.73% at slow and 0.56% at
  fast (model bench at commit 0aa6b49). The circuit itself is unchanged: switching CT's bits at the
  plate that faces OUTPRE, or holding the off plates at VSS, would remove the clamp, and would need
  the corners and the trim rows run again.

Stage 1's supply pins past their current rating
  As landed, stage 1's VDD and VSS each reached the stage through 4 via1 and 4 via2 cuts and a first-metal
  spine 1.6 um wide, and VSS's port was a 2 um piece of its fourth-metal bus. The extracted stage draws
  2.28 mA from VDD and 2.38 mA into VSS at fast, where the spine is rated for 1.04 mA (0.65 mA/um at
  90 C). The row stage1_supply_density read 0.457 against its floor of 2 (VDD 0.457, VSS 1.26), in
  `signoff sim signoff/stage1.toml stage1_supply --corner fast` on the layout of commit b2d4268 with the
  bench, tools and configuration of commit 35fc146. The spines are now 7.6 um (VDD) and 8.0 um (VSS)
  wide, each pin is as wide as its spine with 46 or 48 via1 and 19 or 20 via2 cuts inside it, and VSS's
  port is its pin on third metal. The tail's and the sinks' second-metal supply straps carried 1.46 and
  0.77 mA at fast against 1.3 and 0.68 mA of rating (operating point of the schematic at fast), so each
  now has third metal over it.

Summing nodes loaded unequally by their switch's tub
  Both halves of the summing nodes' reset switch sat in one deep n-well tub tied to SN, whose
  capacitance to the substrate loaded SN alone. The row stage1_sn_sp_balance read 454.0 fF on SN and
  413.1 fF on SP, 9.91% against at most 5%, every capacitor on each net counted (`signoff sim
  signoff/stage1.toml stage1_sn_sp --corner tt`, same layout and commits as above). The switch is now
  split into two equal halves, one in a tub tied to SN and one in a tub tied to SP.

CT's off plates setting the gain by the pulse history
  With CT's bits switched to VSS, the off plates followed OUTPRE's fall below VSS on a full-scale
  triangle, their NMOS switches conducted in reverse, and the plates came back over microseconds. The
  second of two 250 uA triangles 1.2 us apart then peaked 1.844% above the first at slow (history
  bench, `signoff sim signoff/frontend.toml history --corner slow --schematic`, commit b4f7bb8 with the
  preamplifier of 61a804e). The history row allows 0.5%. A full-scale gain that moves with the pulse
  history lies that far from any line drawn through both histories, and we give this cause half of the
  linearity row's 1% of full scale. CT is now fe_capdac_vdd, with the same law of code and every
  switched plate taken to VDD by a PMOS in the VDD well on the complementary code lines, so an off
  plate stays between the rails. The history bench now reads 0.0011%, 0.0006% and 0.0028% at slow, tt
  and fast, and the largest R_on C among the switches that are on is 0.24, 0.19 and 0.16 ns (runs at
  commits f89a363, 2a23906 and e971c0f). The tuner's replica array keeps fe_capdac_gnd, because its
  node rises.

A supply step seen as a detector charge
  A 100 mV step on VDD with 20 ns edges, after the code was found and with RST released, moved
  OUTP - OUTN by 137.6 mV at tt (supply_step bench at commit 01dca9f). The booster's body-bias filter
  (40 pF from BB to VDD) let BB follow the edge by 79 mV, IN moved 17.6 mV against it, and the
  sensor's 100 pF passed that charge through the common-gate device. BB now comes from a fraction of an
  NMOS diode's VGS on a mirrored current, filtered by 200 kOhm and 10 pF of MIM to VSS, with a copy at
  four times the current that drives it in reset. With CT and REFPRE's capacitor as arrays at VDD as
  well, the step read 16.4 mV at tt (commit e7015cd).

  Three smaller paths were then found in the waveforms. The booster load's output conductance raised
  the booster current on the step, so IN rose by 1.1 mV and stayed there. About 6% of BB's capacitance
  now goes to VDD (0.72 pF), so the body effect holds IN within 0.2 mV at the edge, and the load's
  change reaches IN only as BB's filter lets go, too slowly for the shaper. REFPRE took a larger share
  of the edge than OUTPRE, whose common-gate drain and wiring go to other nodes than VDD, and at DC it
  followed VDD 1.3 mV less than OUTPRE. REFPRE now has 1.45 pF to VSS beside its array and a 32.4 kOhm
  bottom resistor on five source fingers. Last, the bias current rises with VDD (PG follows it by 98.9%
  at the edge and IB by 99.1% at DC). The rise reached OUTPRE at once through the PMOS source but
  through the sink only after NG's filter, so 25 fF from NG to VDD now moves the sinks with NB at the
  edge. The step reads 1.54, 2.00 and 1.80 mV at tt, slow and fast (commit e971c0f). Slow sits on
  the limit, and the trims were found by hand at the three corners, so this row has no margin to lose.
  The common-gate device's p-well will sit on a deep n-well at VDD once the preamplifier is drawn, a
  path that the schematic does not hold.

Signal-path headroom read on the model's VDSAT
  The headroom bench judged a steady 250 uA with a tangent to each device's output curve, which cannot
  see triode, and a steady 250 uA at slow collapses OUTPRE onto IN in any case (the common-gate device
  keeps 7 mV there by the tangent). The bench now also reads VDS - VDSAT from the model for the booster,
  its load, the common-gate device, the sink at IN and the PMOS source over a 250 uA triangle at each
  corner, and for the PMOS source at zero input. At slow the common-gate device keeps 157.9 mV at the
  triangle's peak (VDS 0.20 V against a VDSAT of 45 mV in weak inversion), the PMOS source 169.8 mV at
  zero input and the booster load 279.3 mV (headroom bench, `signoff sim signoff/frontend.toml headroom
  --corner slow --schematic`, commit e971c0f). The same reading on the preamplifier of 61a804e gave
  157.1 mV, so the circuit as it was met the row, and OUTPRE's idle level was left as it is. The row was shown to fail on the case it guards: with the PMOS source cut from nine
  fingers to three, OUTPRE idles 0.38 V below VDD and the common-gate device keeps 37.6 mV at the peak
  (same command and commit, with XMPS at m=3). The largest steady input current that keeps every
  signal-path device 50 mV out of triode at slow is 227 uA (same run). A steady 250 uA still drives
  the common-gate device into triode there. On the merged design the limit is 221 uA (headroom bench at
  slow, commit e34a583), the figure in the datasheet.

Gain moved into stage 1, ENI at fast
  With stage 1 at a gain of 1.5 and stage 2 still at 6.2, the noise bench read 97.9 nA at fast and
  80.4 nA at tt with 2.52 and 2.94 mV/uA of gain, about a quarter more than full scale allows (commit
  61a804e). R_d halved to 1.25 kOhm with C_c doubled, R_f2 6.2 kOhm with C_f2 at cnom 2.00 pF, XCD raised
  from 6 to 7.4 pF for the larger feedback factor, and output branches of 33 units read 93.9 nA at fast
  and 77.9 nA at tt (commit c9fd67e). The gain came out 7% below the resistor ratio (1.89 and 2.19 mV/uA),
  while stage 1's differential peak at slow moved only from 0.708 to 0.704 V (stage1_swing bench), so the
  loss is in stage 2. R_f2 6.65 kOhm with C_f2 at cnom 1.87 pF read 92.1 nA at fast (commit 4fab1c5),
  and with VCM1 at 0.56 VDD 91.8 nA at fast, 76.5 nA at tt and 63.4 nA at slow (commit e2be9d5). That
  design failed the linearity row at slow (next note). The design kept, with XCD back at 6 pF, tails
  of 38 units and output branches of 29 units, reads 95.4 nA at fast (commit bd84825), 0.4 nA above
  the 95 nA we aimed at and inside the 100 nA limit.

Stage 2 compressing at slow after the move
  The design of commit e2be9d5 read 1.93% in the linearity bench at slow (full scale 0.585 V) and 0.13%
  at fast. The circuit at the start of this work, stage 1 at 1.5 with stage 2 as landed, already read
  1.15% at slow with a full scale of 0.766 V (commit 61a804e). A probe with a 25 uA and a 250 uA triangle
  at slow put 0.7% of the loss in stage 1 and 4.2% in stage 2 with the C-R. One side of stage 2's input
  pair fell from 175 to 18 uA on the steepest edge, because the output current of a full-scale edge grew
  with XCD and with the smaller R_f2 and larger C_f2, to about 160 uA a side against 175 uA in each tail
  at slow, where the bias runs at 0.65 of nominal. XCD back at 6 pF with tails of 38 units and branches
  of 29 units read 1.36% at slow, full scale 0.620 V, and 3.965 mA at tt (commit bd84825). 300 Ohm in
  place of the 152 Ohm between the tails read 1.22% but 97.3 nA at fast (commit fb0235a), so it was not
  kept. Tails of 44 units read 1.22% at slow, 96.2 nA at fast and 4.08 mA at tt (a copy of commit
  a741ebe with XMTAILP/N at m=22 and the top sources at 14 x 36.13 um), so stage 2's tail is no longer
  the main lever. Stage 1 also drives the halved R_d: in the probe its falling side's PMOS cascode
  bottomed at 11.5 uA of 112 uA at slow. The row stays missed at slow (1.36%). It met at tt (0.25%,
  full scale 0.598 V) and at fast (0.13%).

VCM1 and OUTPRE's idle level
  VCM1 also sets the DC that R_in1 and R_f1 draw from OUTPRE. Moving VCM1 from 0.58 to 0.54 VDD to
  centre stage 1's outputs in their range (PMOS cascode 100 mV and NMOS cascode 328 mV above VDSAT at
  the full-scale peak at slow) lowered OUTPRE's idle level at slow from 0.269 to 0.296 V below VDD
  (stage1_swing bench on commit 61a804e with the bench added, and on af0d15f), which the preamplifier's
  common-gate device needs at the triangle's peak. VCM1 is now 0.56 VDD, where OUTPRE idles 0.282 V
  below VDD at slow (commit 7c7072f) and the PMOS cascode keeps 127 mV.

Stage 1 at a gain of 1.8 at slow
  The row stage1_swing_margin holds stage 1's output devices 50 mV above VDSAT at the differential
  peak of a 250 uA triangle at slow. With R_f1 at 2 x 10.262 um (5.29 kOhm) and C_f1 at cnom 2.229 pF,
  a gain of 1.8 with the same time constant, and VCM1 at 0.58 VDD, the rising side's PMOS cascode kept
  42.5 mV and the row failed (`signoff sim signoff/frontend.toml stage1_swing --corner slow
  --schematic` on a copy of commit a83a374 with those three changes, run g18v58_swing_slow). Stage 1's
  differential peak was 0.830 V there, not the 1.07 V that its DC gain predicts, because its own RC
  integration and REFPRE's share take about a fifth off. With VCM1 at 0.56 VDD the same gain keeps
  69.6 mV (run g18_fin_swing_slow), so at this VCM1 the row holds stage 1 to about 1.8 and no further.
  The design at 1.5 keeps 78.3 mV, set by the rising side's top sources, which VCM1 does not move (run
  fin2_swing_slow, commit a83a374).

Sink at IN on the edge of triode at fast
  The signal-path reading found the sink at IN with no room at fast: IN idles at 0.50 V and the sink's
  VDSAT is about as large, so it sits 0.8 mV into triode at idle and 3.0 mV on the 250 uA triangle,
  where IN dips by 2 mV (signal_path_headroom -3.0 mV, headroom bench at fast, commit f89a363). The
  sink runs at a high overdrive on purpose, for a low gm and little noise, and at fast it carries 1.5
  times its current. The booster's body bias now falls when hot, so IN idles about 12 mV higher at
  fast than with the 0.14 VDD divider, and the sink was deeper in triode before. The sink is now 6/4
  (three fingers) and its bias diode 3/4, the same ratio at a lower overdrive, and the sink keeps
  82.3 mV at fast (`signoff sim signoff/frontend.toml headroom --corner fast`, commit f264960, stage 1
  extracted). The noise bench at fast read 96.8 nA before the change and 97.1 nA after it.

Linearity at slow after the history fix
  With CT switched at VDD, OUTPRE's swing per microampere on the linearity bench's triangles at slow
  stays within 0.6% from 2.5 to 250 uA (2.428 to 2.440 mV/uA), so the preamplifier no longer
  compresses. The chain still reads 1.052% INL at slow, with a full scale of 0.747 V (linearity bench,
  `signoff sim signoff/frontend.toml linearity --corner slow --schematic`, commit e971c0f), against
  1.145% and 0.766 V with the preamplifier of 61a804e and the same shaper (same command, that cell
  alone swapped back). The 250 uA peak sits 3.5% below ten times the 25 uA peak while OUTPRE does
  not, so the rest of the compression is in the shaper, whose stage 1 now carries a gain of 1.5 at
  slow. The small-signal gain at slow also fell by 3% with the new REFPRE network, which has not been
  traced.

Stage 1 starved by C_c's current at slow
  With every branch merged (stage 1 at 1.5, R_d at 1.25 kOhm with C_c at cnom 10 pF, R_f2 6.65 kOhm,
  CT and REFPRE switched at VDD) the linearity bench read 1.70% at slow and the noise bench 93.6 nA at
  fast (`signoff sim signoff/frontend.toml linearity --corner slow` and `noise --corner fast`, commit
  d94228f, stage 1 extracted). OUTPRE's swing was linear to 0.6%, and so was stage 1's differential
  peak (0.708 V against ten times 0.0708 V), but the output after the C-R and stage 2 sat 4.5% below
  ten times its 25 uA value, with stage 2's summing nodes 115 mV apart at the peak. More current in
  stage 2 helped little: tails 26% larger read 1.49%, and stage 2's output capacitor at 4.45 pF read
  1.60% (the same run's netlist with those devices changed). R_d is the lever, because C_c's current on
  a full-scale edge comes from stage 1's output branches, which run at 0.65 of their current at slow.
  The same netlist with R_d at 1.6 kOhm read 1.03%, and at 2.0 kOhm 0.80%, C_c and stage 2's
  feedback scaled to keep every time constant and the gain. R_d is now 2.0 kOhm (C_c at cnom 6.25 pF,
  R_f2 10.64 kOhm, C_f2 at cnom 1.169 pF).

ENI at fast with R_d at 2.0 kOhm
  The larger R_d costs noise, and stage 2's output capacitor buys it back at the cost of linearity at
  slow. On the netlist of the run above, with stage 1 extracted, the noise bench at fast and the
  linearity bench at slow read:

  ============  =========  ===========  ==================
  R_d           XCD        ENI at fast  linearity at slow
  ============  =========  ===========  ==================
  1.25 kOhm     6.0 pF     93.6 nA      1.70%
  1.6 kOhm      6.0 pF     96.0 nA      1.03%
  2.0 kOhm      6.0 pF     98.5 nA      0.80%
  2.0 kOhm      6.7 pF     96.8 nA      0.88%
  2.0 kOhm      7.4 pF     95.2 nA      0.97%
  2.2 kOhm      7.4 pF     96.3 nA      0.91%
  2.5 kOhm      8.9 pF     94.9 nA      1.06%
  ============  =========  ===========  ==================

  The design keeps 2.0 kOhm and 6.7 pF. With the wider sink at IN and VCM1 back at 0.58 VDD the noise
  bench reads 97.4 nA at fast (commit e34a583), inside the 100 nA limit but 2.4 nA above the 95 nA we
  aimed at. Stage 1 at its drawn current cannot take a smaller R_d at slow, and more current anywhere
  meets the supply row at tt.

VCM1 and the booster's headroom at a steady 250 uA
  VCM1 at 0.56 VDD, chosen to centre stage 1's outputs, draws more DC from OUTPRE through R_in1 and
  R_f1. With the merged preamplifier OUTPRE then idled 0.298 V below VDD at slow, and at a steady
  250 uA the booster load kept 23.2 mV against the booster_headroom row's 50 mV (`signoff sim
  signoff/frontend.toml headroom --corner slow`, commit f264960). VCM1 is back at 0.58 VDD, where
  OUTPRE idles 0.284 V below VDD at slow, the booster load keeps 153.6 mV and stage 1's outputs keep
  74.1 mV at the full-scale peak (headroom and stage1_swing benches at slow, commit e34a583).

Supply current at tt on the limit
  With stage 2's larger tails and branches the supply bench read 3.998 mA at tt against the 4 mA row
  (commit f264960). The VCM and VCM1 dividers now run at about 23 uA each instead of 45 uA, and settle
  within about 450 ns of power-down release, before RST falls. The supply bench reads 3.957 mA at tt
  (commit e34a583). The whole sign-off run of commit d5bf3f9 then read 3.19, 2.64 and 2.23 mV on the
  supply-step row at slow, tt and fast, against 1.94, 1.42 and 1.42 mV before. VCM1's divider, at twice
  the resistance on the same two plates, lagged a supply step by twice as long, and the lag drove a
  current through R_in1 and R_f1 into the unequal source impedances of OUTPRE and REFPRE. With VCM1's
  divider at its old current the step read 1.82 mV at slow, and with one plate on the new divider
  1.85 mV (`signoff sim signoff/frontend.toml supply_step --corner slow`, each on a copy of commit
  d5bf3f9 with that change). VCM1 keeps the new divider and one plate.

Model agreement at slow without CT's clamp
  The model carried the clamp of CT's off plates below VSS, which set most of the chain's compression
  at slow. With CT switched at VDD there is no clamp, the model bench no longer fits one, and the
  model is linear. The chain's full scale at slow sits 2.95% below ten times its 25 uA response,
  because stage 1's output branches and stage 2's pair slew on a full-scale edge when cold, so the
  model reads 3.54% above the transistors at slow against the 3% row (model bench at slow, commit
  e34a583), and 0.71% and 0.65% at tt and fast (commit f264960). Stage 1's bias raised by 20% and 40%
  took the compression to 2.35% and 2.11% (the linearity run's netlist with XMOS1 widened), which the
  supply row at tt cannot pay for. The row stays on the pending list until the model carries the
  shaper's slew.

Benches that kept every node
  The pulse bench took 7.6 minutes at tt, because ngspice kept every node of the chain at every 0.05 ns
  step. The long benches now save only the vectors that they read and let the step grow to 0.5 ns
  between the stimulus's own breakpoints. The pulse bench at tt then took 38 s and read the same
  peaking time to 0.003 ns and the same peak to 0.01%, and the linearity bench at tt took 115 s
  instead of about 15 minutes with the same full scale to 0.004% and INL to 0.003 points (runs on the
  schematic at commit 61a804e, each deck run once as it was and once changed).

Stage 1 latched low after a pile-up above full scale
  Two 250 uA triangles 50 ns apart after READY, about 470 uA at their sum's peak, drove one of stage
  1's outputs to 60 mV at ss with high R and C, 1.62 V and 85 C. The output reset switch's NMOS sat in
  a p-well tied straight to VCM1, so its drain junction conducted and pulled VCM1's divider down to
  0.61 V. The CMFB compares the outputs' common mode with VCM1, and with its reference that low it
  held both outputs near 0.1 V, which kept the junction on. 1.9 us after the pair the pileup bench
  read VCM1 34.6% below its level before the pair and the outputs' common mode 510 mV from VCM1, and a
  250 uA triangle peaked 22.4% short (`signoff sim signoff/frontend.toml pileup --corner slow --at
  temp=85`, commit 2df0307, stage 1 extracted). The same bench passed at tt, slow and fast, where
  VCM1 also sagged (62 mV at tt) but the CMFB kept working.

  Stage 1's schematic drew single wide devices where the layout has fingers, and it recovered (lowest
  output 0.29 V). Written with the drawn fingers (w, m and mult as extracted) it latched as the layout
  does (59 mV, VCM1 34.6% low; the same run with `--schematic`), because the kit's narrow fingers carry
  other currents than one wide device. The schematic now matches the layout.

  The output tub now reaches VCM1 through 84 kOhm (four 0.35 um strips), and the coupling nodes' reset
  wells in fe_cr through about 80 kOhm. Either resistor alone cleared the fault on the extraction of
  commit 2df0307. With both, the bench reads 0.0001% and 34.2 mV at slow and 85 C, VCM1 sags by 32 mV
  during the pair and the lowest output stays at 0.31 V (`signoff sim signoff/frontend.toml pileup`,
  every corner, stage 1 extracted again). A probe deck outside the project held stage 1's outputs
  near -0.2 V for 0.5 us at that corner with no input: commit 2df0307 stayed at 0.10 V with VCM1 at
  0.61 V, and the mended stage returned to 0.906 V with VCM1 at 0.940 V.

ENI at the fast corner moved to 1.62 V
  At ff with low R and C, 1.62 V and 85 C, OUTPRE idled 0.217 V below VDD, and the PMOS source at
  OUTPRE sat 45 mV above its VDSAT with 68 uS of output conductance, against 19 uS at tt. It shunted
  RT, so the preamplifier's small-signal gain fell, and a larger pulse gave the source room again. The
  noise bench took its gain from a 25 uA triangle, which reads 1% to 3% above the small-signal gain
  at hot ff, and it ran only at tt, slow and fast. With the gain of a 1 uA triangle (0.049% from a
  0.5 uA one) the ENI read 101.0 nA rms there against the 100 nA limit, and 98.0 nA at the fast
  corner itself (`signoff sim signoff/frontend.toml noise --corner fast`, commit 0c5515a, stage 1
  extracted). The idle levels come from a probe deck outside the project (operating point at the code
  the chip finds, every block schematic).

  A PMOS source with eight fingers instead of nine, and REFPRE's replica with three of its five (it
  sits on half of RT's resistance, so it must give up two to follow), read 97.5 nA there. OUTPRE then
  idled 25 mV lower at slow too, and at a steady 250 uA the booster load kept 12.3 mV against the
  booster_headroom row's 50 mV (`signoff sim signoff/frontend.toml headroom --corner slow`, on commit
  0c5515a so changed). A current mirrored from the reference falls by the same ratio from cold to hot
  whatever its size, so no finger count moves OUTPRE at hot alone.

  The source and the replica's source now have L = 1 against the bias diode's 0.5. Their mirrored
  current then falls by about 11% more from ss and -40 C to ff and 85 C, and the long channel cuts
  the source's output conductance near the edge of saturation. With widths that matched the old
  current at slow (26.4 um fingers) the noise bench read 96.2 nA at fast and 1.62 V, but the booster
  load kept only 51.1 mV at slow and a steady 250 uA, because the long channel gives less current as
  OUTPRE falls. At 27.7 um, kept, OUTPRE idles 0.238 V below VDD at ff, 1.62 V and 85 C with the source
  104 mV above VDSAT and 21 uS of output conductance, and 0.274 V at slow (the probe above). The PG
  filter's MOS capacitor gave up the gate area that the longer sources added. The whole sign-off run
  at commit 2c8045d reads 96.7 nA at fast and 1.62 V and 95.9 nA at fast, 147.9 mV on the booster
  load and 147.1 mV on the signal path at slow, a steady limit of 221 uA, linearity at slow 0.895%
  against 0.859% before, and the model's agreement at slow 3.44% against 3.54%. The wake-up reads
  1003 ns at slow against 992 ns, so the 1 us stretch, which gates nothing, is missed there by 3 ns.
  REFPRE now idles 8 mV above OUTPRE at slow and 25 mV at fast, against 13 mV at every corner
  before, a static input to stage 1 that the C-R blocks.
