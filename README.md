# myshaperfrontend

myshaperfrontend is an analog front end for SKY130, built as a hard macro beside a low-power
microcontroller in dosimeters and optical particle counters. It takes detector current pulses of up to
250 uA and gives the on-chip ADC a differential CR-(RC)^2 pulse with a 40 ns peaking time. It runs from
1.62 to 1.98 V at -40 to 85 C and draws about 3.1 mA at 1.8 V.

A regulated common-gate preamplifier (the CMOS form of the super common base) takes the current. Two fully
differential shaper stages, each a folded-cascode OTA with continuous-time common-mode feedback and one RC
integration, follow it, with a C-R differentiator between them. A self-biased reference with start-up feeds
every block. A small SystemVerilog sequencer finds the time-constant trim code at every wake-up, holds the
chain in reset while the bias settles and then raises READY.

```
 sensor (I || 100 pF, 50 Ohm)
        |
        IN -> fe_preamp -> OUTPRE/REFPRE -> fe_stage1 -> fe_cr -> fe_stage2 -> OUTP/OUTN -> ADC (2 pF each)
                RT || CT                     R, C x1.2     C-R      R, C x5
              fe_bias: reference, start-up, power-down, VCM = VDD/2, VCM1 = about VDD - 0.7 V
              fe_tune: replica RC and comparator -> CMP
              fe_inbuf: the macro's own input inverters for PD, RST, CAL_*, CODE[4:0]
 fe_seq (logic): clk, rst_n, PD, CMP -> RST, CAL_RST, CAL_GO, CAL_STROBE, CODE[4:0], READY
```

## Results

RESULTS_TABLE

## Running it

The project needs ngspice 45 with XSPICE d_cosim, Icarus Verilog, Yosys, Python 3 with numpy, scipy and
pytest, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command of this machine. `signoff`
simulates every bench at every corner and holds each figure to the specification. Its last line is the
verdict, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
list in `signoff/pending`.

| Command | What it does |
|---|---|
| `make typical` | runs every bench of the chain once at the typical corner and prints its figures |
| `make check` | the tests as CI runs them: the Python and sequencer tests, then `signoff run signoff/frontend.toml` |

`bash .ci/run` installs what the project uses and then runs `make check`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `cells/` | one SPICE subcircuit per block, and `fe_top` with `fe_chain` above them |
| `rtl/` | the sequencer `fe_seq.sv` and its d_cosim wrapper |
| `benches/` | ngspice decks, one per row group, and their shared parts in `benches/inc/` |
| `femeas/` | raw-file reading and the peak, peaking-time, linearity and noise measurements |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `tests/` | pytest and Icarus tests, test inputs we write (`cases/`) and planted faults (`faults/`) |
| `doc/` | the design review table and the design failure notes |
