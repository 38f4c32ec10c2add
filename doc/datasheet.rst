myshaperfrontend datasheet
==========================

myshaperfrontend is an analog front end for SKY130, a hard macro that sits beside a low-power
microcontroller in dosimeters and optical particle counters. It takes detector current pulses of up to
250 uA on IN and gives the on-chip ADC a differential CR-(RC)^2 pulse on OUTP and OUTN, with a peaking
time of about 40 ns and about 0.61 V differential at full scale (tt). A regulated common-gate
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
     - comparator decision of the trim search, high when the replica ends its one-period charge above its
       threshold (the trial bit is kept)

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

The wake bench of the sign-off run named under Results finds the differential baseline within 2 mV of
its final value 974, 1003 and 960 ns after PD falls at tt, slow and fast, so READY at 1.8 us leaves
margin at every corner, and a charge pulse just after READY reads within 0.03% of one 1 us later
(pulse bench).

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
tools/results_table.py build/signoff/frontend/spec/values.csv --rst`` from that run, at commit 2c8045d.
A cell marked temp=85 or vdd=1.62 is that corner with the temperature or supply moved. The model's
agreement misses its row at slow, where the chain compresses by about 3% at full scale and the model
is linear. The 1 us wake-up stretch reads 1003 ns at slow and is printed as missed there.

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
     - 0.6191
     - 
     - 
     - schematic, fe_stage1 extracted
     - met
   * - full_scale
     - at least 0.45 and at most 0.75 V
     - 0.6191
     - 0.6402
     - 0.5521
     - schematic, fe_stage1 extracted
     - met
   * - peaking_time
     - at least 34 and at most 46 ns
     - 39.18
     - 42.44
     - 36.53
     - schematic, fe_stage1 extracted
     - met
   * - linearity
     - at most 1 % of full scale
     - 0.1611
     - 0.8952
     - 0.05632
     - schematic, fe_stage1 extracted
     - met
   * - eni
     - at most 100 nA rms
     - 79.49
     - 64.94
     - 95.9
     - schematic, fe_stage1 extracted
     - met
   * - eni_stretch
     - at most 60 nA rms
     - 79.49
     - 64.94
     - 95.9
     - schematic, fe_stage1 extracted
     - stretch, printed only
   * - wakeup
     - at most 2000 ns
     - 974.2
     - 1003
     - 960.4
     - schematic, fe_stage1 extracted
     - met
   * - wakeup_stretch
     - at most 1000 ns
     - 974.2
     - 1003
     - 960.4
     - schematic, fe_stage1 extracted
     - stretch, printed only
   * - supply_current
     - at most 4 mA
     - 3.957
     - 
     - 
     - schematic, fe_stage1 extracted
     - met
   * - powerdown_current
     - at most 1 uA
     - 
     - 
     - 0.02187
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
     - 79.73
     - 77.29
     - 82.23
     - schematic, fe_stage1 extracted
     - met
   * - pm_cm1
     - at least 50 deg
     - 69.21
     - 82.74
     - 64.52
     - schematic, fe_stage1 extracted
     - met
   * - pm_cm2
     - at least 50 deg
     - 85.35
     - 96.79
     - 84.64
     - schematic, fe_stage1 extracted
     - met
   * - pm_dm1
     - at least 50 deg
     - 67
     - 64.48
     - 70.39
     - schematic, fe_stage1 extracted
     - met
   * - pm_dm2
     - at least 50 deg
     - 78.16
     - 75.99
     - 79.37
     - schematic, fe_stage1 extracted
     - met
   * - reference_start
     - at most 500 ns
     - 283.7
     - 318.7
     - 262.1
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
     - 0.7872
     - 3.441
     - 0.08592
     - model against schematic, fe_stage1 extracted
     - missed (pending)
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
     - 0.2925
     - 0.2738
     - 0.309
     - schematic, fe_stage1 extracted
     - met
   * - trim_step_min
     - at least 1.6 %
     - 2.101
     - 2.645
     - 1.602
     - schematic, fe_stage1 extracted
     - met
   * - trim_step_max
     - at most 3 %
     - 2.253
     - 2.898
     - 1.653
     - schematic, fe_stage1 extracted
     - met
   * - peaking_time_samples
     - at least 34 and at most 46 ns
     - 
     - 41.71 to 43.82 (10 samples)
     - 36.01 to 36.81 (10 samples)
     - schematic, fe_stage1 extracted
     - met
   * - ready_outpre
     - at most 5 mV
     - 0.664
     - 0.184
     - 1.545
     - schematic, fe_stage1 extracted
     - met
   * - ready_refpre
     - at most 5 mV
     - 0.5
     - 0.52
     - 0.828
     - schematic, fe_stage1 extracted
     - met
   * - ready_pulse
     - at most 1 %
     - 0.01953
     - 0.006066
     - 0.02809
     - schematic, fe_stage1 extracted
     - met
   * - booster_headroom
     - at least 50 mV
     - 438.3
     - 147.9
     - 603.8
     - schematic, fe_stage1 extracted
     - met
   * - reset_hold
     - at most 30 mV
     - 1.302
     - 9.208
     - 0.8415
     - schematic, fe_stage1 extracted
     - met
   * - ready_baseline
     - at most 2 mV
     - 0.05114
     - 0.07288
     - 0.1238
     - schematic, fe_stage1 extracted
     - met
   * - history
     - at most 0.5 %
     - 0.008633
     - 0.005871
     - 0.01038
     - schematic, fe_stage1 extracted
     - met
   * - supply_step
     - at most 2 mV
     - 1.311
     - 1.617
     - 1.526
     - schematic, fe_stage1 extracted
     - met
   * - signal_path_headroom
     - at least 50 mV
     - 185.5
     - 147.1
     - 82.44
     - schematic, fe_stage1 extracted
     - met
   * - stage1_swing_margin
     - at least 50 mV
     - 
     - 74.3
     - 
     - schematic, fe_stage1 extracted
     - met
   * - eni_fast_lowvdd
     - at most 100 nA rms
     - 
     - 
     - 96.66 (vdd=1.62)
     - schematic, fe_stage1 extracted
     - met
   * - pileup_vcm1
     - at most 5 %
     - 9.58e-05
     - 0.0001491
     - 0
     - schematic, fe_stage1 extracted
     - met
   * - pileup_vcm1_hot
     - at most 5 %
     - 
     - 0.0001277 (temp=85)
     - 
     - schematic, fe_stage1 extracted
     - met
   * - pileup_cm1
     - at most 150 mV
     - 35.01
     - 42.07
     - 31.13
     - schematic, fe_stage1 extracted
     - met
   * - pileup_cm1_hot
     - at most 150 mV
     - 
     - 34.35 (temp=85)
     - 
     - schematic, fe_stage1 extracted
     - met
   * - shaper_tau_spread
     - at most 15 %
     - 7.358
     - 10.08
     - 7.582
     - model against schematic, fe_stage1 extracted
     - met

Untrimmed offset
----------------

The untrimmed differential offset at the output was simulated on 40 fixed-seed mismatch samples at
slow, 1.62 V and -40 C, the specification's case (offset bench in the same run). It reads a mean of
0.5 mV and a standard deviation of 1.4 mV, from -2.3 to +4.0 mV, so all 40 samples lie within 30 mV.
Every device that stands for several fingers carries mult equal to its m, so the schematic blocks
draw their mismatch by their whole area, as stage 1's extracted devices do. The peaking time on ten
mismatch samples with the sequencer acting reads 41.7 to 43.8 ns at slow and 36.0 to 36.8 ns at
fast.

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
     - 3.96 mA
     - 2.46 mA
     - 6.16 mA
   * - Power-down
     -
     -
     - 0.022 uA

The active current follows the reference current, which goes as T/R. The tt and power-down figures
come from the sign-off run above, and the slow and fast active figures from ``signoff sim
signoff/frontend.toml supply --corner slow`` and ``--corner fast`` at the same commit, with stage 1
extracted.

Steady input current
--------------------

The preamplifier is built for the detector's pulses, and a steady current moves OUTPRE further than a
triangle of the same peak. At slow (ss, 1.62 V, -40 C) every device of the signal path (booster, its
load, the common-gate device, the sink at IN and the PMOS source) stays 50 mV or more out of triode up
to a steady input current of 221 uA; above that the common-gate device enters triode and the output no
longer follows the input. At tt and fast the signal path holds a steady 250 uA. The figure comes from
the headroom bench's sweep of the steady current in the sign-off run named under Results. A 250 uA
triangle keeps every device 147 mV or more out of triode at its peak at slow (row
signal_path_headroom).

Noise
-----

The equivalent noise current is the differential output noise from ``.noise`` between 1 kHz and 1 GHz,
with the sensor's 50 Ohm included, integrated and divided by the small-signal gain. That gain is the
output peak per ampere of a 1 uA triangle (20 ns rise, 450 ns fall) at the code that the trim search
finds. The noise bench runs the same triangle at 0.5 uA as well and fails if the gain moves by more
than 0.5% between the two, because the gain grows with the pulse where OUTPRE idles near VDD. The
figures come from the sign-off run named under Results:

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Gain (mV/uA)
     - Output noise (uV rms)
     - ENI (nA rms)
     - Gain moved at half the triangle
   * - tt
     - 2.472
     - 196.5
     - 79.5
     - 0.007%
   * - slow
     - 2.637
     - 171.2
     - 64.9
     - 0.007%
   * - fast
     - 2.188
     - 209.8
     - 95.9
     - 0.007%
   * - fast at 1.62 V
     - 2.123
     - 205.2
     - 96.7
     - 0.014%

At fast the bench lists the ENI by block: preamplifier 47.0, stage 1 53.8, C-R 32.4, stage 2 50.9,
sensor 19.4 and reference 8.8 nA rms.

Pile-up above full scale
------------------------

Pulses that overlap add at IN. Two 250 uA triangles 50 ns apart peak near 470 uA together and drive
one of stage 1's outputs down to 0.30 V (slow at 85 C) to 0.52 V (fast). The pileup bench applies such a pair after READY and
reads the chain 1.9 us later, when it is back in its working state at every corner: VCM1 within 0.001%
of its level before the pair and stage 1's output common mode within 42 mV of VCM1 (tt, slow, fast and
slow at 85 C). A 250 uA triangle at that time peaks 1.8% below one before the pair at tt, 0.3% at slow,
0.02% at fast and 1.2% at slow and 85 C. The wells of stage 1's output reset switch and of the coupling
nodes' reset switch reach VCM1 through about 80 kOhm, so that an output driven below VCM1 cannot pull
the divider down.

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
