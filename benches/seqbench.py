"""Self-checking bench of fe_seq in ngspice d_cosim, with the tuner as transistors."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
PERIOD = 20e-9
EDGE = 1e-9

# sequencer timing in cycles after PD falls, as rtl/fe_seq.sv defines it
SAR_START = 10
SAR_END = SAR_START + 15
RST_RELEASE = 40
READY_AT = 90

# the sweep's own timing: the threshold divider settles for 10 cycles, then one code every 3 cycles
SWEEP_SETTLE = 10
SWEEP_CODES = 32

# an output must cross mid-rail within this long after the clock edge that moves it
RESPONSE = 3e-9

OUTPUTS = ["rst", "cal_rst", "cal_go", "cal_strobe", "code4", "code3", "code2", "code1", "code0", "ready"]
CAL_PINS = ["cal_rst", "cal_go", "cal_strobe"]


class Stimulus:
    """Clock and PD as lists of PWL corners, built edge by edge."""

    def __init__(self, start):
        self.edges = []
        self.clock = [(0.0, 0.0)]
        self.next_edge = start

    def run(self, count, gap=0.0):
        """Adds count rising edges, the first one gap later than the period would put it."""
        self.next_edge += gap
        for _ in range(count):
            rise = self.next_edge
            self.clock += [(rise - EDGE / 2, 0.0), (rise + EDGE / 2, 1.0),
                           (rise + PERIOD / 2 - EDGE / 2, 1.0), (rise + PERIOD / 2 + EDGE / 2, 0.0)]
            self.edges.append(rise)
            self.next_edge = rise + PERIOD
        return len(self.edges) - count


def pwl(points, scale="vdd"):
    body = " ".join(f"{t:.4e} {{{scale}*{v:g}}}" for t, v in points)
    return f"pwl({body})"


def step_points(changes, start_level):
    """PWL corners of a digital level that changes at the given (time, level) instants with 1 ns edges."""
    points = [(0.0, start_level)]
    level = start_level
    for time, new_level in changes:
        if new_level == level:
            continue
        points += [(time, level), (time + EDGE, new_level)]
        level = new_level
    return points


def build_schedule():
    """Edges, PD and the wake-ups that the checks judge."""
    stimulus = Stimulus(start=20e-9)

    # tuner sweep with the bench driving the pins
    sweep_first = stimulus.run(SWEEP_SETTLE + 3 * SWEEP_CODES + 2)
    sweep_edges = stimulus.edges[sweep_first + SWEEP_SETTLE:]
    handover = stimulus.edges[-1] + PERIOD / 2

    # sequencer held in reset by rst_n, then by PD
    first = stimulus.run(10)
    rst_n_release = stimulus.edges[first + 2] + 5e-9

    pd_changes = []

    def release(edge_index, before=2e-9):
        time = stimulus.edges[edge_index] - before
        pd_changes.append((time, 0))
        return time

    def assert_pd(edge_index, after=5e-9):
        time = stimulus.edges[edge_index] + after
        pd_changes.append((time, 1))
        return time

    # first wake-up, untouched
    w1 = stimulus.run(101)
    w1_release = release(w1)

    # a one-cycle PD pulse after READY, then a wake-up whose clock stops for 400 ns in the
    # calibration, during the third bit's discharge, where a held replica is harmless
    tail = stimulus.run(1)
    p1_start = assert_pd(tail - 1)
    w2 = stimulus.run(SAR_START + 7)
    p1_end = stimulus.edges[w2] - 15e-9
    pd_changes.append((p1_end, 0))
    stop_start = stimulus.edges[w2 + SAR_START + 6]
    stimulus.run(101 - (SAR_START + 7), gap=400e-9)
    stop_end = stimulus.edges[w2 + SAR_START + 7]

    # a 4 ns PD pulse between two edges after READY
    p2_start = assert_pd(w2 + 100)
    p2_end = p2_start + 4e-9
    pd_changes.append((p2_end, 0))
    w3 = stimulus.run(21)

    # PD asserted for three cycles in the middle of the calibration, while CAL_GO is high
    p3_start = assert_pd(w3 + 17)
    p3_end = stimulus.edges[w3 + 20] + 5e-9
    pd_changes.append((p3_end, 0))
    w4 = stimulus.run(101)
    end = stimulus.edges[-1] + 15e-9

    edges = np.array(stimulus.edges)
    wakeups = [
        {"name": "first wake-up", "release": w1_release, "edges": edges[w1:w1 + 101], "until": p1_start},
        {"name": "wake-up after a one-cycle PD pulse, clock stopped", "release": p1_end,
         "edges": edges[w2:w2 + 101], "until": p2_start},
        {"name": "wake-up after a 4 ns PD pulse", "release": p2_end, "edges": edges[w3:w3 + 21],
         "until": p3_start},
        {"name": "wake-up after PD in the calibration", "release": p3_end, "edges": edges[w4:w4 + 101],
         "until": end},
    ]
    return {
        "stimulus": stimulus,
        "sweep_edges": np.array(sweep_edges),
        "handover": handover,
        "rst_n_release": rst_n_release,
        "pd_changes": pd_changes,
        "pd_pulses": [("one-cycle PD pulse", p1_start), ("4 ns PD pulse", p2_start),
                      ("PD in the calibration", p3_start)],
        "stop": (stop_start, stop_end),
        "wakeups": wakeups,
        "end": end,
    }


def sweep_sources(schedule):
    """PWL sources that step the tuner through every code with the sequencer's phases."""
    edges = schedule["sweep_edges"]
    delay = 1e-9
    cal = {pin: [] for pin in CAL_PINS}
    code = {bit: [] for bit in range(5)}
    for value in range(SWEEP_CODES):
        base = edges[3 * value] + delay
        cal["cal_rst"] += [(base, 1), (base + PERIOD, 0)]
        cal["cal_go"] += [(base + PERIOD, 1), (base + 2 * PERIOD, 0)]
        cal["cal_strobe"] += [(base + 2 * PERIOD, 1), (base + 3 * PERIOD, 0)]
        for bit in range(5):
            code[bit].append((base, (value >> bit) & 1))
    lines = []
    for pin in CAL_PINS:
        lines.append(f"V{pin}_w {pin}_w 0 {pwl(step_points(cal[pin], 0))}")
    for bit in range(5):
        lines.append(f"Vcode{bit}_w code{bit}_w 0 {pwl(step_points(code[bit], 1 if bit == 4 else 0))}")
    # PD falls at the start of the sweep, and RST is held throughout
    lines.append(f"Vpd_w pd_w 0 {pwl(step_points([(10e-9, 0)], 1))}")
    lines.append("Vrst_w rst_w 0 {vdd}")
    return "\n".join(lines)


def deck(schedule, header, netlist, cosim):
    stimulus = schedule["stimulus"]
    handover = schedule["handover"]
    pd_points = step_points(sorted(schedule["pd_changes"]), 1)
    rst_n_points = step_points([(schedule["rst_n_release"], 1)], 0)
    hand = step_points([(handover, 0)], 1)

    pins = "\n".join(
        f"B{pin}_m {pin}_m 0 v = v(hand)*v({pin}_w) + (1 - v(hand))*v({pin}_q)\nR{pin} {pin}_m {pin} 100"
        for pin in ["pd", "rst"] + CAL_PINS + [f"code{bit}" for bit in range(5)])

    return f"""seqbench: fe_seq in d_cosim with the tuner's transistors
.include {header}
.include {netlist}

Vdd vdd 0 {{vdd}}

* macro blocks
* The chain's Verilog-A model will sit here beside the tuner, on the same pins, once it exists.
XIN vdd 0 pd rst cal_rst cal_go cal_strobe code0 code1 code2 code3 code4
+ pdi pdbi rste rsteb calrst calgo calgob strobe strobeb c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b fe_inbuf
XBIAS vdd 0 pdi pdbi ib_pre ib_s1 ib_s2 vcm vcm1 fe_bias
XTUNE vdd 0 pdbi calrst calgo strobe c0 c1 c2 c3 c4 c0b c1b c2b c3b c4b cmp fe_tune
Cw_ibpre ib_pre 0 20f
Cw_ibs1 ib_s1 0 20f
Cw_ibs2 ib_s2 0 20f
Cw_vcm vcm 0 30f
Cw_vcm1 vcm1 0 30f

* clock, rst_n and the microcontroller's PD
Vclk clk 0 {pwl(stimulus.clock)}
Vrstn rst_n 0 {pwl(rst_n_points)}
Vpd pd_q 0 {pwl(pd_points)}

* sweep sources, which hold the pins until the handover
{sweep_sources(schedule)}

* handover of every macro pin from the sweep to the sequencer
Vhand hand 0 {pwl(hand, scale="1")}
{pins}

* sequencer
* Bridge thresholds are equal because a level between in_low and in_high reaches Icarus as x.
.model seq_in_bridge adc_bridge in_low={{vdd/2}} in_high={{vdd/2}} rise_delay=10p fall_delay=10p
.model seq_out_bridge dac_bridge out_low=0 out_high={{vdd}} t_rise=1n t_fall=1n
.model seq_logic d_cosim simulation="ivlng" sim_args=["{cosim}"] delay=0.5n
aseq_in [clk rst_n pd_q cmp] [clk_d rst_n_d pd_d cmp_d] seq_in_bridge
aseq [clk_d rst_n_d pd_d cmp_d] [rst_d cal_rst_d cal_go_d cal_strobe_d c4_d c3_d c2_d c1_d c0_d ready_d] seq_logic
aseq_out [rst_d cal_rst_d cal_go_d cal_strobe_d c4_d c3_d c2_d c1_d c0_d ready_d]
+ [rst_q cal_rst_q cal_go_q cal_strobe_q code4_q code3_q code2_q code1_q code0_q ready] seq_out_bridge
Cready ready 0 10f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=7
tran 0.1n {schedule["end"]:.4e}
wrdata seqbench.txt v(xtune.vrep) v(xtune.vth) v(clk) v(pd) v(cmp) v(rst) v(cal_rst) v(cal_go) v(cal_strobe) v(code4) v(code3) v(code2) v(code1) v(code0) v(ready)
quit 0
.endc
.end
"""


def read_data(path):
    with open(path) as handle:
        names = handle.readline().split()
    values = np.loadtxt(path, skiprows=1)
    data = {}
    for index, name in enumerate(names):
        key = name.replace("v(", "").replace(")", "").replace("xtune.", "")
        data[key] = values[:, index]
    return data


class Checker:
    def __init__(self, data, vdd):
        self.time = data["time"]
        self.analog = data
        self.digital = {name: data[name] > vdd / 2 for name in data if name != "time"}
        self.vdd = vdd
        self.failures = []

    def level(self, name, time):
        return int(np.interp(time, self.time, self.analog[name]) > self.vdd / 2)

    def code(self, time):
        return sum(self.level(f"code{bit}", time) << bit for bit in range(5))

    def crossings(self, name, start, stop):
        """Times at which a pin crosses mid-rail in [start, stop), with the new level."""
        inside = (self.time >= start) & (self.time < stop)
        levels = self.digital[name][inside]
        times = self.time[inside]
        moves = np.nonzero(levels[1:] != levels[:-1])[0]
        return [(times[index + 1], int(levels[index + 1])) for index in moves]

    def fail(self, message):
        self.failures.append(message)

    def expect(self, condition, message):
        if not condition:
            self.fail(message)


def tuner_answer(checker, sweep_edges):
    """The tuner's own answer, from CMP at the end of each code's strobe phase.

    Before the handover the bench steps the tuner through all 32 codes with the sequencer's three
    phases, so the answer is the highest code that still leaves CMP high (0 if none does).
    """
    decisions = []
    for value in range(SWEEP_CODES):
        read = sweep_edges[3 * value + 3] - 1e-9
        decisions.append(checker.level("cmp", read))
    high = [value for value, decision in enumerate(decisions) if decision]
    answer = max(high) if high else 0
    # A code above the answer that still trips, or one below it that does not, would make the
    # SAR's answer depend on its path, so the reference itself fails.
    checker.expect(decisions == [int(value <= answer) for value in range(SWEEP_CODES)] or not high,
                   f"tuner sweep is not monotonic: CMP by code {''.join(map(str, decisions))}")
    return answer, decisions


def check_reset_state(checker, time, where):
    states = {name: checker.level(name, time) for name in OUTPUTS}
    code = checker.code(time)
    wrong = [name for name in ["cal_rst", "cal_go", "cal_strobe", "ready"] if states[name]]
    if not states["rst"]:
        wrong.append("rst")
    if code != 16:
        wrong.append(f"code {code}")
    checker.expect(not wrong, f"{where}: not in reset {RESPONSE * 1e9:.0f} ns after PD rose ({', '.join(wrong)})")


def check_wakeup(checker, wakeup, answer):
    name = wakeup["name"]
    edges = wakeup["edges"]
    until = wakeup["until"]

    # every output at the cycles that the sequencer defines
    misses = {}
    for cycle, edge in enumerate(edges):
        sample = edge + PERIOD / 2 - 2e-9
        if sample >= until:
            break
        offset = cycle - SAR_START
        in_sar = 0 <= offset < SAR_END - SAR_START
        expected = {
            "rst": int(cycle < RST_RELEASE),
            "ready": int(cycle >= READY_AT),
            "cal_rst": int(in_sar and offset % 3 == 0),
            "cal_go": int(in_sar and offset % 3 == 1),
            "cal_strobe": int(in_sar and offset % 3 == 2),
        }
        for pin, level in expected.items():
            if checker.level(pin, sample) != level and pin not in misses:
                misses[pin] = cycle
    for pin, cycle in misses.items():
        checker.fail(f"{name}: {pin.upper()} wrong first at cycle {cycle}")

    # RST falls and READY rises once each, right after their own edge
    for pin, cycle, level in [("rst", RST_RELEASE, 0), ("ready", READY_AT, 1)]:
        moves = checker.crossings(pin, wakeup["release"] + RESPONSE, until)
        if cycle < len(edges) and edges[cycle] < until:
            edge = edges[cycle]
            good = len(moves) == 1 and moves[0][1] == level and edge < moves[0][0] < edge + RESPONSE
            checker.expect(good, f"{name}: {pin.upper()} moved at "
                           f"{[round(float(t - edge) * 1e9, 2) for t, _ in moves]} ns from edge {cycle}")
        else:
            checker.expect(not moves, f"{name}: {pin.upper()} moved before edge {cycle}")

    # the code found, held until PD returns
    if len(edges) > SAR_END and edges[SAR_END] < until:
        found = checker.code(edges[SAR_END] + PERIOD / 2)
        last = checker.code(until - 1e-9)
        print(f"# {name}: code {found}")
        checker.expect(found == answer, f"{name}: SAR found code {found}, the tuner's answer is {answer}")
        checker.expect(last == found, f"{name}: code moved from {found} to {last} after the SAR")
        moves = sum(len(checker.crossings(f"code{bit}", edges[SAR_END] + RESPONSE, until)) for bit in range(5))
        checker.expect(moves == 0, f"{name}: code lines moved after the SAR")


def check_stop(checker, stop):
    start, end = stop
    moved = [pin for pin in OUTPUTS if checker.crossings(pin, start + RESPONSE, end)]
    checker.expect(not moved, f"stopped clock: {', '.join(moved)} moved while the clock was stopped")


def main():
    for variable in ["SIGNOFF_HEADER", "SIGNOFF_NETLIST"]:
        if not os.environ.get(variable):
            sys.exit(f"seqbench: {variable} is not set, run it through signoff")
    workdir = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "seqbench"))
    workdir.mkdir(parents=True, exist_ok=True)
    cosim = ROOT / "build" / "fe_seq_cosim.vvp"
    if not cosim.exists():
        sys.exit(f"seqbench: {cosim} is missing, run make seq")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.8"))

    # ngspice lowercases sim_args, so the sequencer is copied in and named by a relative path
    shutil.copy(cosim, workdir / "fe_seq_cosim.vvp")
    schedule = build_schedule()
    (workdir / "seqbench.sp").write_text(
        deck(schedule, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], "fe_seq_cosim.vvp"))
    (workdir / ".spiceinit").write_text("set num_threads=1\nset ng_nomodcheck\nset ngbehavior=hsa\n")
    data_file = workdir / "seqbench.txt"
    data_file.unlink(missing_ok=True)

    with open(workdir / "seqbench.log", "w") as log:
        result = subprocess.run(["ngspice", "-b", "seqbench.sp"], cwd=workdir, stdout=log,
                                stderr=subprocess.STDOUT, timeout=600)
    text = (workdir / "seqbench.log").read_text()
    # d_cosim only warns when it cannot load the sequencer, and the outputs then sit at 0
    broken = [word for word in ["rror", "Unable to open", "mismatched XSPICE"] if word in text]
    if result.returncode != 0 or not data_file.exists() or broken:
        print(text[-3000:])
        sys.exit(f"seqbench: ngspice failed (exit status {result.returncode})")

    checker = Checker(read_data(data_file), vdd)
    answer, decisions = tuner_answer(checker, schedule["sweep_edges"])
    print(f"# tuner sweep, CMP by code from 0: {''.join(map(str, decisions))}")
    print(f"tuner_code = {answer}")

    # The two codes either side of the trip show how far the tuner is from a decision that the
    # SAR could take differently.
    for value in [answer, answer + 1]:
        if value < SWEEP_CODES:
            read = schedule["sweep_edges"][3 * value + 3] - 1e-9
            margin = np.interp(read, checker.time, checker.analog["vrep"] - checker.analog["vth"])
            print(f"# replica above threshold at code {value}: {margin * 1e3:.1f} mV")

    for label, time in schedule["pd_pulses"]:
        check_reset_state(checker, time + RESPONSE, label)
    for wakeup in schedule["wakeups"]:
        check_wakeup(checker, wakeup, answer)
    check_stop(checker, schedule["stop"])

    for message in checker.failures:
        print(f"FAIL: {message}")
    print(f"failures = {len(checker.failures)}")


if __name__ == "__main__":
    main()
