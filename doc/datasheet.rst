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

The wake bench of the same sign-off run finds the differential baseline within 2 mV of its final
value 963, 989 and 953 ns after PD falls at tt, slow and fast, so READY at 1.8 us leaves margin at
every corner, and a charge pulse just after READY reads within 0.014% of one 1 us later (pulse bench).

The charge phase lasts one clock period, so the trim code targets R_rep C_rep against that period. A
slower clock gives a longer charge and a lower code, which sets every time constant short by the same
ratio, and it delays RST and READY in proportion. The reset and READY cycles are set for 50 MHz: with
a faster clock READY can rise before the baseline has settled at slow, where the baseline needs about
1.65 us.

Results
-------

Every figure below comes from one run of ``signoff run signoff/frontend.toml`` in a clean clone, as CI
runs it. Stage 1 is simulated from its extracted layout and the other blocks from their schematics with
estimated wire loads. The model rows compare the Verilog-A model with those transistors, and the
sequencer's rows are logic runs and its OpenROAD flow, which take no analog corner. The corners are tt
(1.8 V, 27 C), slow (ss with high R and C, 1.62 V, -40 C) and fast (ff with low R and C, 1.98 V, 85 C),
and each cell is the worst value at that corner. The table is written by ``python3
tools/results_table.py build/signoff/frontend/spec/values.csv --rst`` from that run. Equivalent noise
current misses its row at fast, and the reasons are in the design failure notes.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - tt
     - slow
     - fast
     - Netlist
     - Status
   * - full_scale_typical
     - at least 0.54 and at most 0.66 V
     - 0.5797
     - 
     - 
     - schematic, fe_stage1 extracted
     - met
   * - full_scale
     - at least 0.45 and at most 0.75 V
     - 0.5797
     - 0.6079
     - 0.509
     - schematic, fe_stage1 extracted
     - met
   * - peaking_time
     - at least 34 and at most 46 ns
     - 39.69
     - 43.3
     - 36.77
     - schematic, fe_stage1 extracted
     - met
   * - linearity
     - at most 1 % of full scale
     - 0.1411
     - 0.754
     - 0.1037
     - schematic, fe_stage1 extracted
     - met
   * - eni
     - at most 100 nA rms
     - 89.9
     - 73.55
     - 109.9
     - schematic, fe_stage1 extracted
     - missed (pending)
   * - eni_stretch
     - at most 60 nA rms
     - 89.9
     - 73.55
     - 109.9
     - schematic, fe_stage1 extracted
     - stretch, printed only
   * - wakeup
     - at most 2000 ns
     - 962.8
     - 989.1
     - 953.4
     - schematic, fe_stage1 extracted
     - met
   * - wakeup_stretch
     - at most 1000 ns
     - 962.8
     - 989.1
     - 953.4
     - schematic, fe_stage1 extracted
     - stretch, printed only
   * - supply_current
     - at most 4 mA
     - 3.867
     - 
     - 
     - schematic, fe_stage1 extracted
     - met
   * - powerdown_current
     - at most 1 uA
     - 
     - 
     - 0.2566
     - schematic, fe_stage1 extracted
     - met
   * - offset_yield
     - at least 0.95
     - 
     - 1 (mean of 40 samples)
     - 
     - schematic, fe_stage1 extracted
     - met
   * - pm_rgc
     - at least 50 deg
     - 77.25
     - 77.88
     - 79.54
     - schematic, fe_stage1 extracted
     - met
   * - pm_cm1
     - at least 50 deg
     - 69.14
     - 81.35
     - 64.99
     - schematic, fe_stage1 extracted
     - met
   * - pm_cm2
     - at least 50 deg
     - 78.93
     - 88.66
     - 78.34
     - schematic, fe_stage1 extracted
     - met
   * - pm_dm1
     - at least 50 deg
     - 64.63
     - 62.15
     - 67.97
     - schematic, fe_stage1 extracted
     - met
   * - pm_dm2
     - at least 50 deg
     - 73.82
     - 71.87
     - 74.82
     - schematic, fe_stage1 extracted
     - met
   * - reference_start
     - at most 500 ns
     - 283.8
     - 319.4
     - 261.5
     - schematic, fe_stage1 extracted
     - met
   * - reference_ramp_start
     - at least 1
     - 1
     - 1
     - 1
     - schematic, fe_stage1 extracted
     - met
   * - model_agreement
     - at most 3 %
     - 0.4298
     - 2.734
     - 0.5639
     - model against schematic, fe_stage1 extracted
     - met
   * - sequencer_bench
     - at most 0
     - 0
     - 
     - 
     - schematic, fe_stage1 extracted
     - met
   * - sequencer_reset
     - at most 0
     - 0
     - 
     - 
     - configured
     - met
   * - flow_violations
     - at most 0
     - 0
     - 
     - 
     - configured
     - met
   * - flow_setup_slack
     - at least 0 ns
     - 7.47
     - 
     - 
     - configured
     - met
   * - flow_hold_slack
     - at least 0 ns
     - 0.158
     - 
     - 
     - configured
     - met
   * - outpre_idle
     - at least 0.2 and at most 0.5 V
     - 0.3072
     - 0.3039
     - 0.2998
     - schematic, fe_stage1 extracted
     - met
   * - trim_step_min
     - at least 1.6 %
     - 2.129
     - 2.679
     - 1.616
     - schematic, fe_stage1 extracted
     - met
   * - trim_step_max
     - at most 3 %
     - 2.253
     - 2.898
     - 1.657
     - schematic, fe_stage1 extracted
     - met
   * - peaking_time_samples
     - at least 34 and at most 46 ns
     - 
     - 42.71 to 44.31 (10 samples)
     - 36.34 to 37.2 (10 samples)
     - schematic, fe_stage1 extracted
     - met
   * - ready_outpre
     - at most 5 mV
     - 0.003
     - 0.225
     - 0.208
     - schematic, fe_stage1 extracted
     - met
   * - ready_refpre
     - at most 5 mV
     - 0.092
     - 0.071
     - 0.04
     - schematic, fe_stage1 extracted
     - met
   * - ready_pulse
     - at most 1 %
     - 0.01345
     - 0.004066
     - 0.003015
     - schematic, fe_stage1 extracted
     - met
   * - booster_headroom
     - at least 50 mV
     - 435.1
     - 62.35
     - 613
     - schematic, fe_stage1 extracted
     - met
   * - reset_hold
     - at most 30 mV
     - 1.33
     - 11.87
     - 0.7879
     - schematic, fe_stage1 extracted
     - met
   * - ready_baseline
     - at most 2 mV
     - 0.08282
     - 0.05644
     - 0.02755
     - schematic, fe_stage1 extracted
     - met
   * - shaper_tau_spread
     - at most 15 %
     - 8.108
     - 11.21
     - 8.084
     - model against schematic, fe_stage1 extracted
     - met

Untrimmed offset
----------------

The untrimmed differential offset at the output was simulated on 40 fixed-seed mismatch samples at
slow, 1.62 V and -40 C, the specification's case (offset bench in the same run). It reads a mean of
1.2 mV and a standard deviation of 5.1 mV, from -7.7 to +10.7 mV, so all 40 samples lie within 30 mV.
Note that stage 1's extracted devices draw their mismatch by their whole area, while a schematic device
written with m draws it as one finger, which overstates the other blocks' share.

Supply current
--------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Supply current
     - tt
     - slow
     - fast
   * - Active, 1.8 V at tt, 1.62 V at slow, 1.98 V at fast
     - 3.87 mA
     - 2.43 mA
     - 5.99 mA
   * - Power-down
     -
     -
     - 0.26 uA

The active current follows the reference current, which goes as T/R. The tt and power-down figures
come from the sign-off run above, and the slow and fast active figures from ``signoff sim
signoff/frontend.toml supply --corner slow`` and ``--corner fast``, with stage 1 extracted.

Steady input current
--------------------

The preamplifier is built for the detector's pulses, and a steady current moves OUTPRE further than a
triangle of the same peak. At slow (ss, 1.62 V, -40 C) every device of the signal path (booster, its
load, the common-gate device, the sink at IN and the PMOS source) stays 50 mV or more out of triode up
to a steady input current of 221 uA; above that the common-gate device enters triode and the output no
longer follows the input. At tt and fast the signal path holds a steady 250 uA. The figure comes from
the headroom bench's sweep of the steady current (``signoff sim signoff/frontend.toml headroom --corner
slow``, commit e34a583, stage 1 extracted, the rest schematic). A 250 uA triangle keeps every device
141 mV or more out of triode at its peak at slow (row signal_path_headroom).

Area
----

Stage 1 is drawn (``layout/fe_stage1.tcl``) and measures 173.2 um by 172.6 um, 29,890 um2 (the area
figure of the LVS check in the sign-off of ``signoff/stage1.toml``). The other blocks are not drawn
yet, so the macro's area is an estimate of about 0.15 mm2, drawn the way stage 1 is:

.. list-table::
   :header-rows: 1
   :widths: 60 20

   * - Part
     - Area (mm2)
   * - Stage 1, drawn
     - 0.030
   * - Trim arrays of the other blocks (CT, REFPRE's capacitor, C_c, C_f2, replica), 27,100 um2 of
       MIM plates at the 2.2 times overhead of stage 1's arrays
     - 0.060
   * - Single MIM capacitors (BB filter, REFPRE's share to VSS, VCM and VCM1 filters, stage 2's output
       and CMFB capacitors, tuner threshold), 13,500 um2 of plates at 1.3 times
     - 0.018
   * - Transistors and resistors of the preamplifier, stage 2, bias, tuner and input buffers
     - 0.019
   * - Wiring between the blocks, 15%
     - 0.019

The MIM plates lie between metal3 and metal4, so drawing them over the transistors would save part of
this.

.. image:: fe_stage1_layout.png
   :width: 60%

Curves
------

The curves come from the sign-off run of ``signoff/frontend.toml`` named in the results, with stage 1
extracted and the other blocks as schematic: the pulse bench's first 2 ns charge after READY, the
linearity bench's triangles with the error from a straight-line fit, and the noise bench's output
noise density at the calibrated code. ``python3 tools/datasheet_plots.py build/signoff/frontend doc`` makes
them from that run's folder.

.. image:: pulse_shape.png
   :width: 60%

.. image:: linearity.png
   :width: 60%

.. image:: noise_spectrum.png
   :width: 60%
