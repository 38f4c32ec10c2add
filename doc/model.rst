Behavioural model of the chain
==============================

The Verilog-A model (``model/fe_chain.va``, compiled by ``make model`` into ``build/model/fe_chain.osdi``)
carries the chain from IN to OUTP/OUTN in the same structure as the transistors. The sensor stays in the
bench, so the input pole forms from the sensor's 100 pF and 50 Ohm and the model's input, a resistance
``rin`` in series with an inductance ``lin``. The RGC's booster loses gain at high frequency, which
makes its input look inductive, so the input pole is a pair near 30 MHz rather than a single 11 ns pole.
The preamplifier is a transimpedance ``rt`` with ``tau_p`` (RT with CT) and a second time constant for
the RGC loop. Each shaper stage is built from its networks in units of its input resistor, with an OTA
that integrates its summing node. That keeps the OTA's loop in the response, which matters for stage 2,
whose closed loop is only about four times faster than its RC.

The model also holds a clamp for the off plates of CT, from the time when CT's bits were switched to VSS
and their bottom plates went below VSS on a full-scale pulse (``c_plate`` in series with
``i_plate (exp(-v / v_plate) - 1)``). CT is now switched at VDD, where no off plate passes a rail, so
the model bench sets ``c_plate`` to zero and the model is linear. The chain's own compression at full
scale when cold (about 3% at slow, from the shaper's slew) is not in the model, and the agreement row
misses at slow for that reason. REFPRE follows OUTPRE - REFPRE through stage 1's summing nodes as one
pole (``ref_gain``, ``tau_ref``).

Parameters
----------

The model bench (``python3 -m model.bench``, bench ``model`` in the sign-off configuration) runs the
transistor chain at the code that the trim search finds, then fits the model from these runs.

========================= ================================================================================
Parameter                  Block run and fit
========================= ================================================================================
``vin``, ``vcm``,          operating point (IN, the output common mode, and the output offset, which is
``offset``                 the untrimmed one of that sample)
``rin``, ``lin``           AC, share of the sensor current that reaches IN
``rt``, ``tau_p``,         AC, OUTPRE - REFPRE over the current into IN
``tau_pre_amp``
``ref_gain``, ``tau_ref``  AC, REFPRE over OUTPRE - REFPRE, as one pole
``c_plate``, ``i_plate``,  fixed at no clamp (zero plate capacitance), because CT is switched at VDD; the
``v_plate``                bench stops if the preamplifier's CT is another array
``gain1``, ``tau_1``,      AC, stage 1's differential output over OUTPRE - REFPRE
``tau_unity1``
``tau_cr``                 AC, the drop across R_d over that across C_c
``gain2``, ``tau_2``,      AC, the output over stage 1's output, with ``tau_cr`` held
``tau_unity2``
``noise_white``,           .noise, input-referred density at the sensor, fitted as white and 1/f current into
``noise_flicker``,         the preamplifier and white voltage in series with IN, weighted by each point's
``noise_series``           share of the output noise
========================= ================================================================================

AC fits use 30 kHz to 30 MHz. The model then runs on the same sensor, load and 250 uA triangle (20 ns
rise, 450 ns fall) as a transistor run of the chain, and ``peak_err_pct`` compares their peaks. The
bench also prints ``tau_spread_pct``, the largest distance of ``tau_1``, ``tau_cr`` and ``tau_2`` from
their mean. Because one trim code sets every array, the row ``shaper_tau_spread`` holds it to 15%.

Results
-------

Commit 0aa6b49, ``signoff sim signoff/frontend.toml model --corner CORNER --samples 0``, transistor
side on the schematic with stage 1's extraction. Each run took 42 to 46 s. These figures predate the
gain's move into stage 1 and CT's switch to VDD. On the design of commit 4f6b727, with the clamp at
zero, the whole sign-off run reads ``peak_err_pct`` 0.57, 3.54 and 1.01 at tt, slow and fast.

======================== ========= ========= =========
Figure                    tt        slow      fast
======================== ========= ========= =========
code                      14        4         29
chain peak (V)            0.5734    0.5965    0.5088
model peak (V)            0.5758    0.6129    0.5059
peak_err_pct              0.43      2.73      0.56
rin (Ohm)                 20.3      29.0      14.7
lin (nH)                  135       223       80
rt (kOhm)                 2.19      2.46      1.89
tau_p (ns)                25.6      25.6      25.6
ref_gain                  0.201     0.206     0.194
tau_ref (ns)              86        105       69
c_plate (pF)              4.39      7.55      0.88
v_plate (mV)              34.3      29.7      45.9
clamp at 1 uA (mV)        -388      -448      -398
gain1                     1.094     1.088     1.087
tau_1 (ns)                13.9      13.3      14.3
tau_cr (ns)               13.4      13.2      13.6
gain2                     5.96      5.94      5.97
tau_2 (ns)                15.4      15.6      15.7
tau_unity2 (ns)           4.2       6.0       2.9
tau_spread_pct            8.1       11.2      8.1
ENI, chain (nA rms)       90.9      77.0      108.7
ENI, model (nA rms)       86.9      71.9      103.9
======================== ========= ========= =========

Without the off plates the model reads 0.6213 V at slow, 4.14% above the chain. At slow the found code
leaves 27 of 31 units of CT's switched part off, the largest share at any corner, and OUTPRE falls
furthest, so the plates clamp hardest there. For the 250 uA triangle at slow the chain's OUTPRE - REFPRE
peaks 3.4% below ten times the 25 uA one, stage 1 adds 0.4% and stage 2 0.6%. The model carries the
first part and keeps the stages linear. It also keeps the preamplifier's input linear, although the
common-gate device runs in weak inversion and its input resistance falls at full scale, which lets the
chain's detector current run up to 4% ahead of the scaled small-signal one during the rise. The rest of
the error at slow is these three terms.

The ``ref_fit_error_pct`` figure reads 57 to 70%. REFPRE is one pole only in the shaper's band, and the
largest error lies near 30 MHz, where REFPRE is a few percent of OUTPRE - REFPRE. It only moves the plates.

The ENI of the model is 4.4 to 6.5% below the chain's. The three-term input noise does not follow the
stages' own noise exactly, which is the larger part at every corner.

Long records
------------

``make model-records MODEL_CORNER=tt`` fits the model at one corner and runs both records on it (4 min
45 s at tt). The figures below come from the model at commit 435bf9c, fitted at tt.

The full linearity sweep has 101 triangles from 0 to 250 uA in 2.5 uA steps. It reads 0.5810 V at full
scale and an INL of 1e-10%. That model had no plate clamp and was linear, so the sweep checks the record and its measurement,
and the chain's nonlinearity is that of the transistor linearity row.

The pile-up record has 1000 triangles of random height (uniform, 25 to 250 uA) at Poisson times, seed
20261. Each output peak is read from the output's zero, as an ADC without baseline restoration reads
it, and compared with its height times the isolated gain.

================ ============ =========== =================== ====================
Rate (1/s)        mean (%)     rms (%)     worst (%)           share beyond 1%
================ ============ =========== =================== ====================
1e5               0.46         26.6        658.7               0.052
3e5               1.62         37.3        660.7               0.154
1e6               8.51         69.7        776.2               0.449
3e6               23.0         113.7       969.2               0.830
================ ============ =========== =================== ====================

The worst cases are small pulses that arrive on the peak or the undershoot of a large one. The C-R has
no pole-zero cancellation, so the undershoot of about 40% over tau_p reaches pulses that follow within a
few hundred nanoseconds.

Planted fault
-------------

``tests/faults/coupling_bits_inverted.patch`` gives both C_c arrays their bit lines in the order of
stage 1's C_f1 array, complements first, so C_c counts down while every other array counts up. The
model bench's fitted ``tau_cr`` carries it into ``shaper_tau_spread``, which reads 24.5% at slow (code 4)
and 36.3% at fast (code 29) against 15. At tt the code moves only from 14 to 17, and the spread stays
inside the limit.
