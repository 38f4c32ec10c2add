# myshaperfrontend

myshaperfrontend is an analog front end for SKY130, built as a hard macro beside a low-power
microcontroller in dosimeters and optical particle counters. It takes detector current pulses of up to
250 uA and gives the on-chip ADC a differential CR-(RC)^2 pulse with a 40 ns peaking time. It runs from
1.62 to 1.98 V at -40 to 85 C and draws 3.96 mA at 1.8 V.

A regulated common-gate preamplifier (the CMOS form of the super common base) takes the current. Two fully
differential shaper stages, each a folded-cascode OTA with continuous-time common-mode feedback and one RC
integration, follow it, with a C-R differentiator between them. A self-biased reference with start-up feeds
every block. A small SystemVerilog sequencer finds the time-constant trim code at every wake-up, holds the
chain in reset while the bias settles and then raises READY.

Every static switch that sits near mid-rail (the trim bits at the shaper stages' virtual grounds, the
reset switches, the bias-line bypass) is placed in its own well tied to one of its terminals or to the
level it works at. Without body effect it conducts at ss, 1.62 V and -40 C, where a transmission gate on
the substrate is off, so the trim and the reset need no charge pump and no clock inside the macro.

The datasheet, with the pins, the wake-up timing, the results at every corner, the untrimmed offset,
the area and the main curves, is `doc/datasheet.rst`.

```
 sensor (I || 100 pF, 50 Ohm)
        |
        IN -> fe_preamp -> OUTPRE/REFPRE -> fe_stage1 -> fe_cr -> fe_stage2 -> OUTP/OUTN -> ADC (2 pF each)
                RT || CT                     R, C x1.5     C-R      R, C x5.3
              fe_bias: reference, start-up, power-down, VCM = VDD/2, VCM1 = 0.58 VDD
              fe_tune: replica RC and comparator -> CMP
              fe_inbuf: the macro's own input inverters for PD, RST, CAL_*, CODE[4:0]
 fe_seq (logic): clk, rst_n, PD, CMP -> RST, CAL_RST, CAL_GO, CAL_STROBE, CODE[4:0], READY
```

## Results

The figures below come from one run of `signoff run signoff/frontend.toml` at commit 2c8045d in a clean
clone, as CI runs it. Stage 1 is simulated from its extracted layout (Magic's extraction with wiring capacitance, parallel
fingers merged), and every other block from its schematic with estimated wire loads, with the sequencer
RTL acting through d_cosim. The model rows compare the Verilog-A model with those transistors, and the
sequencer's rows are logic runs and its OpenROAD flow. The corners are tt (1.8 V, 27 C), slow (ss with
high R and C, 1.62 V, -40 C) and fast (ff with low R and C, 1.98 V, 85 C). Each cell is the worst value
at that corner, over trim codes, detector currents or mismatch samples where the bench sweeps them. Rows
follow the limits file, and the rows after flow_hold_slack are our own: the preamplifier's idle level
and headroom, one trim step of every time constant, the peaking time on ten mismatch samples at slow and
at fast with the sequencer's trim search acting, the preamplifier and a charge pulse at READY, every
reset pair under signal, a second full-scale pulse against the first, a 100 mV supply step, the signal
path's headroom at a full-scale triangle's peak, stage 1's output margins at slow, the equivalent
noise current at the fast corner moved to 1.62 V, stage 1's working state 1.9 us after two
overlapping full-scale triangles (at every corner and at the slow corner moved to 85 C, marked
temp=85), and the spread of the time constants fitted by the model. The open rows are
listed with their reasons in `signoff/pending`. The table is written by `python3 tools/results_table.py
build/signoff/frontend/spec/values.csv` from that run.

| Row | Limit | tt | slow | fast | Netlist | Status |
|---|---|---|---|---|---|---|
| full_scale_typical | at least 0.54 and at most 0.66 V | 0.6191 |  |  | schematic, fe_stage1 extracted | met |
| full_scale | at least 0.45 and at most 0.75 V | 0.6191 | 0.6402 | 0.5521 | schematic, fe_stage1 extracted | met |
| peaking_time | at least 34 and at most 46 ns | 39.18 | 42.44 | 36.53 | schematic, fe_stage1 extracted | met |
| linearity | at most 1 % of full scale | 0.1611 | 0.8952 | 0.05632 | schematic, fe_stage1 extracted | met |
| eni | at most 100 nA rms | 79.49 | 64.94 | 95.9 | schematic, fe_stage1 extracted | met |
| eni_stretch | at most 60 nA rms | 79.49 | 64.94 | 95.9 | schematic, fe_stage1 extracted | stretch, printed only |
| wakeup | at most 2000 ns | 974.2 | 1003 | 960.4 | schematic, fe_stage1 extracted | met |
| wakeup_stretch | at most 1000 ns | 974.2 | 1003 | 960.4 | schematic, fe_stage1 extracted | stretch, printed only |
| supply_current | at most 4 mA | 3.957 |  |  | schematic, fe_stage1 extracted | met |
| powerdown_current | at most 1 uA |  |  | 0.02187 | schematic, fe_stage1 extracted | met |
| offset_yield | at least 0.95 |  | 1 (mean of 40 samples) |  | schematic, fe_stage1 extracted | met |
| pm_rgc | at least 50 deg | 79.73 | 77.29 | 82.23 | schematic, fe_stage1 extracted | met |
| pm_cm1 | at least 50 deg | 69.21 | 82.74 | 64.52 | schematic, fe_stage1 extracted | met |
| pm_cm2 | at least 50 deg | 85.35 | 96.79 | 84.64 | schematic, fe_stage1 extracted | met |
| pm_dm1 | at least 50 deg | 67 | 64.48 | 70.39 | schematic, fe_stage1 extracted | met |
| pm_dm2 | at least 50 deg | 78.16 | 75.99 | 79.37 | schematic, fe_stage1 extracted | met |
| reference_start | at most 500 ns | 283.7 | 318.7 | 262.1 | schematic, fe_stage1 extracted | met |
| reference_ramp_start | at least 1 | 1 | 1 | 1 | schematic, fe_stage1 extracted | met |
| model_agreement | at most 3 % | 0.7872 | 3.441 | 0.08592 | model against schematic, fe_stage1 extracted | missed (pending) |
| sequencer_bench | at most 0 | 0 |  |  | schematic, fe_stage1 extracted | met |
| sequencer_reset | at most 0 | 0 |  |  | configured | met |
| flow_violations | at most 0 | 0 |  |  | configured | met |
| flow_setup_slack | at least 0 ns | 7.47 |  |  | configured | met |
| flow_hold_slack | at least 0 ns | 0.158 |  |  | configured | met |
| outpre_idle | at least 0.2 and at most 0.5 V | 0.2925 | 0.2738 | 0.309 | schematic, fe_stage1 extracted | met |
| trim_step_min | at least 1.6 % | 2.101 | 2.645 | 1.602 | schematic, fe_stage1 extracted | met |
| trim_step_max | at most 3 % | 2.253 | 2.898 | 1.653 | schematic, fe_stage1 extracted | met |
| peaking_time_samples | at least 34 and at most 46 ns |  | 41.71 to 43.82 (10 samples) | 36.01 to 36.81 (10 samples) | schematic, fe_stage1 extracted | met |
| ready_outpre | at most 5 mV | 0.664 | 0.184 | 1.545 | schematic, fe_stage1 extracted | met |
| ready_refpre | at most 5 mV | 0.5 | 0.52 | 0.828 | schematic, fe_stage1 extracted | met |
| ready_pulse | at most 1 % | 0.01953 | 0.006066 | 0.02809 | schematic, fe_stage1 extracted | met |
| booster_headroom | at least 50 mV | 438.3 | 147.9 | 603.8 | schematic, fe_stage1 extracted | met |
| reset_hold | at most 30 mV | 1.302 | 9.208 | 0.8415 | schematic, fe_stage1 extracted | met |
| ready_baseline | at most 2 mV | 0.05114 | 0.07288 | 0.1238 | schematic, fe_stage1 extracted | met |
| history | at most 0.5 % | 0.008633 | 0.005871 | 0.01038 | schematic, fe_stage1 extracted | met |
| supply_step | at most 2 mV | 1.311 | 1.617 | 1.526 | schematic, fe_stage1 extracted | met |
| signal_path_headroom | at least 50 mV | 185.5 | 147.1 | 82.44 | schematic, fe_stage1 extracted | met |
| stage1_swing_margin | at least 50 mV |  | 74.3 |  | schematic, fe_stage1 extracted | met |
| eni_fast_lowvdd | at most 100 nA rms |  |  | 96.66 (vdd=1.62) | schematic, fe_stage1 extracted | met |
| pileup_vcm1 | at most 5 % | 9.58e-05 | 0.0001491 | 0 | schematic, fe_stage1 extracted | met |
| pileup_vcm1_hot | at most 5 % |  | 0.0001277 (temp=85) |  | schematic, fe_stage1 extracted | met |
| pileup_cm1 | at most 150 mV | 35.01 | 42.07 | 31.13 | schematic, fe_stage1 extracted | met |
| pileup_cm1_hot | at most 150 mV |  | 34.35 (temp=85) |  | schematic, fe_stage1 extracted | met |
| shaper_tau_spread | at most 15 % | 7.358 | 10.08 | 7.582 | model against schematic, fe_stage1 extracted | met |

The supply row is set at tt. The supply bench reads 2.46 mA at slow and 6.16 mA at fast (`signoff sim
signoff/frontend.toml supply --corner slow` and `--corner fast` at the same commit, stage 1 extracted),
because the reference current goes as T/R. Equivalent noise current is divided by the small-signal
gain, the peak of a 1 uA triangle, and reads 95.9 nA at fast and 96.7 nA at fast moved to 1.62 V. The
1 us wake-up stretch reads 1003 ns at slow, so it is printed as missed there. The model's agreement
misses its row at slow (3.44%), because the chain compresses at full scale when cold and the model is
linear, so it stays on the pending list.

`signoff/stage1.toml` holds the drawn stage 1 to its own row, the smallest phase margin of its
differential and common-mode loops on the block alone, and to zero DRC errors and an LVS match. Its
whole run in the same clean clone ends SIGNOFF PASS, with 66.5, 65.9 and 66.1 deg at tt, slow and fast
(stage1_loops bench, extracted). Two rows of our own hold the drawn block too: the rated current of its
supply pins over its own supply current at fast (2.15, at least 2) and the extracted capacitances of SN
and SP (2.17% apart, at most 5%). The crossings of the specification's ranges, run outside CI on the
schematic before stage 1 was drawn, are recorded in `doc/crossings.rst`.

## Layout

Stage 1 is drawn. `layout/fe_stage1.tcl` is one Magic script that places the kit's device generators
and wires them by hand, and `make layout` builds `build/layout/fe_stage1.gds` from it. The stage is
173.2 um by 172.6 um (29,890 um2, the area figure of the LVS check).

![fe_stage1 layout](doc/fe_stage1_layout.png)

The two C_f1 arrays fill the top, 124 unit plates inside a ring of dummies, with the P and N plates in
columns of ABBA order so that both arrays and every trim bit share one centroid. Their ten PMOS
switches sit in two n-wells below them, one tied to SN and one to SP. The OTA is below on the left.
Its input pair is two rows of 120 fingers in P N N P over N P P N order with dummies at both ends,
inside a ring of substrate taps, and the folded-cascode rows are mirrored about the pair's centre. The
bias and the CMFB sit in columns at its sides. The resistors and the reset switches are on the right.
Each resistor pair is a row of dummy, A, B, B, A, dummy strips. The output reset switches sit in a deep
n-well tub that reaches VCM1 through 84 kOhm (four strips right of the input resistors), so that an
output overdriven below VCM1 cannot pull the divider down through the tub. The summing nodes' switch
is split into two equal halves, one in a tub tied to SN and one in a tub tied to SP, so that both
nodes carry the same capacitance (418.3 and 409.4 fF extracted, stage1_sn_sp bench of the clean-clone
run's `signoff/stage1.toml`).

SP and SN reach the input pair's gates inside the block, each through 2 um of first metal drawn as the
kit's metal resistor (about 0.25 Ohm). Magic extracts the link as a device, so the loop benches can
still break stage 1's differential loop there, with a current source across the link as the series
injection. VDD and VSS enter through first-metal spines 7.6 and 8.0 um wide, with 46 and 48 via1 cuts
and 19 and 20 via2 cuts in their pins. `tools/supply_density.py` reads the pins' cuts and widths from
the GDS and divides their rated current at 90 C by the extracted stage's own supply current at fast;
the row stage1_supply_density holds that ratio at 2 or more. The kit ships no metal current ratings,
so the tool takes 0.65 mA/um for first and second metal, 1.5 mA/um for third and fourth and 2.3 mA/um
for fifth, which are open-source estimates and not foundry figures, with 0.29 mA a via1 cut and 0.48 mA
a via2 cut.

Magic writes every finger as its own device, which made the chain's benches four times slower.
`tools/merge_parallel.py` turns the extraction into the netlist that the benches simulate: fingers
with the same nets and sizes become one instance with m and mult set to their count, so the kit's
mismatch follows their whole area, and shorted dummies are dropped. The wiring capacitors are kept as
extracted. `tools/pair_centroid.py` extracts the layout again and checks that the SPG and SNG halves of
the input pair share one centroid, which LVS cannot see. The PNG above is made by `tools/layout_png.py`.

## Running it

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, Magic, Netgen, KLayout with its
Python module (`$PYTHON_EXE`), OpenVAF, OpenROAD with OpenROAD-flow-scripts under `$FLOW_HOME`, Python 3
with numpy, scipy and pytest (matplotlib for the datasheet's plots), the SKY130 PDK under `$PDK_ROOT`,
and `signoff`, the sign-off command of this machine. `signoff`
simulates every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make layout` | draws stage 1 into `build/layout/`, extracts it and merges its parallel fingers |
| `make typical` | runs every bench of the chain once at the typical corner and prints its figures |
| `make check` | the tests as CI runs them: the Python and sequencer tests, then `signoff run` on `signoff/frontend.toml` and `signoff/stage1.toml` |
| `make model` | compiles the Verilog-A model of the chain (`model/fe_chain.va`) with OpenVAF |
| `make model-records` | the model's long records, outside CI: the full linearity sweep and a pile-up record of a thousand pulses, recorded in `doc/model.rst` |
| `make seqbench`, `make seqreset` | the sequencer's self-checking bench against the tuner's transistors, and its reset test in Icarus |
| `make flow` | the stock OpenROAD flow of the sequencer on sky130_fd_sc_hd, at the slow and fast corners with a 5% derate |
| `make -j4 crossings` | each block's shortest bench at the crossings of the specification's ranges, outside CI (`benches/crossings.toml`), recorded in `doc/crossings.rst` |

`bash .ci/run` installs what the project uses and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `fe_top` with `fe_chain` above them |
| `layout/` | the Magic script that draws stage 1, and the configuration of its extraction |
| `model/` | the Verilog-A model of the chain, its fit, its bench and its long records |
| `flow/` | the sequencer's OpenROAD flow script, its settings and constraints |
| `rtl/` | the sequencer `fe_seq.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, one per row group, their shared parts in `benches/inc/` (the stimulus times in `stimulus.inc` are read by the decks and by `femeas.post`), and the crossing corners |
| `femeas/` | raw-file reading and the peak, peaking-time, linearity and noise measurements |
| `tools/` | the results table, the crossings table, the layout picture, the finger merge of the extraction and the input pair's centroid check |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, test inputs we write (`cases/`) and planted faults (`faults/`) |
| `doc/` | the datasheet, the model's records, the crossings, the design review table and the design failure notes |
