myshaperfrontend datasheet
==========================

myshaperfrontend is an analog front end for SKY130, a hard macro that sits beside a low-power
microcontroller in dosimeters and optical particle counters. It takes detector current pulses of up to
250 uA on IN and gives the on-chip ADC a differential CR-(RC)^2 pulse on OUTP and OUTN, with a peaking
time of about 40 ns and about 0.59 V differential at full scale (tt). A regulated common-gate
preamplifier takes the current, two fully differential shaper stages with a C-R between them shape it,
and a replica RC with a comparator lets the microcontroller's sequencer (fe_seq) trim every time
constant at each wake-up.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 10 22 54

   * - Pin
     - Direction
     - Level
     - Function
   * - VDD, VSS
     - supply
     - 1.62 to 1.98 V
     - analog supply and ground
   * - IN
     - input
     - about 0.6 V (virtual ground)
     - detector current, 0 to 250 uA peak, flowing out of the macro
   * - OUTP, OUTN
     - output
     - VCM = VDD/2
     - differential shaped pulse for the ADC (2 pF each)
   * - PD
     - input
     - CMOS
     - power-down, high gates every bias
   * - RST
     - input
     - CMOS
     - holds the stages and the coupling nodes in reset
   * - CAL_RST, CAL_GO, CAL_STROBE
     - input
     - CMOS
     - replica discharge, one-period charge and comparator strobe of the trim search
   * - CODE0 to CODE4
     - input
     - CMOS
     - time-constant trim code, CODE4 the MSB
   * - CMP
     - output
     - CMOS
     - comparator decision of the trim search, high while the replica is still below its threshold

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Condition
     - Minimum
     - Typical
     - Maximum
   * - Supply voltage
     - 1.62 V
     - 1.8 V
     - 1.98 V
   * - Temperature
     - -40 C
     - 27 C
     - 85 C
   * - Detector current peak (20 ns rise, 450 ns fall)
     - 0
     -
     - 250 uA
   * - Sensor capacitance, through 50 Ohm
     -
     - 100 pF
     -
   * - Sequencer clock
     -
     - 50 MHz
     -

Wake-up
-------

Once PD falls, fe_seq counts clock cycles (50 MHz, 20 ns each) and drives the macro's inputs:

.. list-table::
   :header-rows: 1
   :widths: 18 18 64

   * - Cycle
     - Time
     - Event
   * - 0
     - 0
     - PD falls, the bias starts and the reference ramps
   * - 2
     - 40 ns
     - the release is synchronised and the cycle count starts
   * - 10 to 24
     - 200 to 500 ns
     - trim search, MSB first, three cycles a bit: discharge, one-period charge, strobe
   * - 40
     - 800 ns
     - RST falls and the stages start from their reset levels
   * - 90
     - 1.8 us
     - READY rises

The charge phase lasts one clock period, so the trim code targets R_rep C_rep against that period. A
slower clock gives a longer charge and a lower code, which sets every time constant short by the same
ratio, and it delays RST and READY in proportion. The reset and READY cycles are set for 50 MHz: with
a faster clock READY can rise before the baseline has settled at slow, where the baseline needs about
1.65 us.

Results
-------

RESULTS_TABLE

Untrimmed offset
----------------

OFFSET_TEXT

Supply current
--------------

SUPPLY_TEXT

Area
----

Stage 1 is drawn (``layout/fe_stage1.tcl``) and measures 150.3 um by 165.9 um, 24,930 um2 (the area
figure of the LVS check in the sign-off of ``signoff/stage1.toml``). The other blocks are not drawn
yet, so the macro's area is an estimate of about 0.12 mm2, drawn the way stage 1 is:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - Area (mm2)
   * - Stage 1, drawn
     - 0.025
   * - Trim arrays of the other blocks (CT, C_c, C_f2, replica), 16,700 um2 of MIM plates at the 2.2
       times overhead of stage 1's arrays
     - 0.037
   * - Single MIM capacitors (REFPRE filter, VCM and VCM1 filters, stage 2's output and CMFB
       capacitors, tuner threshold), 19,500 um2 of plates at 1.3 times
     - 0.025
   * - Transistors and resistors of the preamplifier, stage 2, bias, tuner and input buffers
     - 0.019
   * - Wiring between the blocks, 15%
     - 0.016

The MIM plates lie between metal3 and metal4, so drawing them over the transistors would save part of
this.

.. image:: fe_stage1_layout.png
   :width: 60%

Curves
------

The curves come from the sign-off run of ``signoff/frontend.toml`` named above, with stage 1 extracted
and the other blocks as schematic. ``python3 tools/datasheet_plots.py build/signoff/frontend doc`` makes
them from that run's folder.

.. image:: pulse_shape.png
   :width: 60%

.. image:: linearity.png
   :width: 60%

.. image:: noise_spectrum.png
   :width: 60%
