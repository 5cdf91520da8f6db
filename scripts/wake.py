#!/usr/bin/env python3
"""Correlator wake bench around the receiver model"""

import argparse
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
from eyemeasure import MeasureError as ModelError
from wakemeasure import (CLOCK_PERIOD, MeasureError, clock_edges, decided_wakes, match_rises, read_vcd, samples,
                         time_reversals, undecided_edges, wake_edges)

ROOT = Path(__file__).resolve().parent.parent

# Pattern and line
PATTERN = 0xB2E6
WRONG = PATTERN ^ (1 << 8)
BIT_TIME = 10e-6
MARK_DBM = -50
SPACE_DBM = -150
EDGE = 20e-9

# Clock and reset
FIRST_EDGE = CLOCK_PERIOD / 2
RESET_RELEASE = 8.25 * CLOCK_PERIOD
LEAD = 12 * CLOCK_PERIOD
GAP = 100 * CLOCK_PERIOD

# Mark widening at tt
# In rx at tt (signoff sim signoff/instar.toml rx --corner tt of 2026-12-26, extracted
# core) dout rose RX_RISE after the carrier began and fell RX_FALL after it ended.
RX_RISE = 1.231e-6
RX_FALL = 3.395e-6
RX_WIDENING = RX_FALL - RX_RISE

# Stand-in for the receiver in the harness check: dout follows the carrier after
# STAND_IN_DELAY, and marks end later by the group's widening
STAND_IN_DELAY = 1.1e-6
STAND_IN_WIDENING = 0.0

# Wake window after the end of the last bit sent, in clocks
WAKE_EARLY = 2
WAKE_LATE = 8


@dataclass
class Case:
    name: str
    group: str
    marks: list
    length: float
    pattern: int = PATTERN
    wakes: int = 1
    ends: list = field(default_factory=list)
    spacing: int = None
    start: float = 0.0


def runs(durations, bits, offset):
    """Mark intervals of bits sent with the given durations, from offset"""
    marks = []
    time = offset
    for bit, duration in zip(bits, durations):
        if bit:
            if marks and abs(marks[-1][1] - time) < 1e-15:
                marks[-1] = (marks[-1][0], time + duration)
            else:
                marks.append((time, time + duration))
        time += duration
    return marks, time


def word(value):
    return [(value >> j) & 1 for j in range(15, -1, -1)]


def cut(marks, start, end):
    """Marks with the carrier off from start to end"""
    result = []
    for low, high in marks:
        if end <= low or start >= high:
            result.append((low, high))
            continue
        if low < start:
            result.append((low, start))
        if high > end:
            result.append((end, high))
    return result


def cases():
    """Every case, in the order each group runs them"""
    listed = []
    for group in ("own", "rx"):
        prefix = "" if group == "own" else "rx_"

        # Pattern 0 at reset release
        listed.append(Case(f"{prefix}reset_pattern0", group, [], 80 * CLOCK_PERIOD, pattern=0, wakes=0))

        # Pattern at each sample phase
        for phase in range(4):
            offset = phase * CLOCK_PERIOD / 4
            marks, end = runs([BIT_TIME] * 16, word(PATTERN), offset)
            listed.append(Case(f"{prefix}phase{phase}", group, marks, end, ends=[end]))

        # Rate offset each way
        for name, scale in (("rate_fast", 0.99), ("rate_slow", 1.01)):
            marks, end = runs([BIT_TIME * scale] * 16, word(PATTERN), CLOCK_PERIOD / 8)
            listed.append(Case(f"{prefix}{name}", group, marks, end, ends=[end]))

    # Carrier off for one sample in the middle of the isolated mark (bits 5 to 7 are 0 1 0)
    marks, end = runs([BIT_TIME] * 16, word(PATTERN), CLOCK_PERIOD / 8)
    middle = CLOCK_PERIOD / 8 + 6.5 * BIT_TIME
    listed.append(Case("dropout", "own", cut(marks, middle - CLOCK_PERIOD / 2, middle + CLOCK_PERIOD / 2), end,
                       ends=[end]))

    # One bit wrong
    marks, end = runs([BIT_TIME] * 16, word(WRONG), CLOCK_PERIOD / 8)
    listed.append(Case("wrong_pattern", "own", marks, end, wakes=0))

    # Two patterns whose matches rise 63, 64 and 65 samples apart
    # The first pattern's last bit (a space) is one sample short or long.
    for spacing in (63, 64, 65):
        durations = [BIT_TIME] * 15 + [BIT_TIME + (spacing - 64) * CLOCK_PERIOD] + [BIT_TIME] * 16
        marks, end = runs(durations, word(PATTERN) + word(PATTERN), CLOCK_PERIOD / 8)
        first_end = CLOCK_PERIOD / 8 + sum(durations[:16])
        wakes = 2 if spacing > 64 else 1
        listed.append(Case(f"repeat{spacing}", "own", marks, end, wakes=wakes,
                           ends=[first_end, end][:wakes], spacing=spacing))

    # A long carrier against the constant pattern
    listed.append(Case("constant_ones", "own", [(CLOCK_PERIOD / 8, CLOCK_PERIOD / 8 + 16 * BIT_TIME)],
                       16 * BIT_TIME, pattern=0xFFFF, wakes=0))
    return listed


def schedule(group_cases):
    """Place the cases of one group one after another; return the run's stop time"""
    time = RESET_RELEASE
    for case in group_cases:
        case.start = time + LEAD
        time = case.start + case.length + GAP
    return time


def picoseconds(time):
    return int(round(time * 1e12))


def control_file(group_cases, stop):
    """d_source lines for clk, rst_n and the pattern"""
    half = picoseconds(CLOCK_PERIOD / 2)
    release = picoseconds(RESET_RELEASE)
    # The pattern changes in the idle time before each case, between clock edges
    pattern_at = [(0, group_cases[0].pattern)]
    for case in group_cases[1:]:
        pattern_at.append((picoseconds(case.start - LEAD / 2) // half * half + half // 2, case.pattern))
    times = set(range(0, picoseconds(stop) + 2 * half, half)) | {release} | {time for time, _ in pattern_at}
    lines = ["* time clk rst_n pattern15 ... pattern0"]
    for time in sorted(times):
        clock = (time // half) % 2
        reset = int(time >= release)
        pattern = [value for start, value in pattern_at if start <= time][-1]
        states = [clock, reset] + word(pattern)
        lines.append(f"{time * 1e-12:.12e} " + " ".join(f"{state}s" for state in states))
    return "\n".join(lines) + "\n"


def stand_in_file(group_cases, widening):
    """d_source lines for din from the stand-in receiver"""
    intervals = []
    for case in group_cases:
        for low, high in case.marks:
            low, high = case.start + low + STAND_IN_DELAY, case.start + high + STAND_IN_DELAY + widening
            if intervals and low <= intervals[-1][1]:
                intervals[-1] = (intervals[-1][0], max(high, intervals[-1][1]))
            else:
                intervals.append((low, high))
    lines = ["* time din", f"{0.0:.12e} 0s"]
    for low, high in intervals:
        lines += [f"{low:.12e} 1s", f"{high:.12e} 0s"]
    return "\n".join(lines) + "\n"


def level_source(group_cases):
    """PWL points of the carrier level in dBm"""
    points = [(0.0, SPACE_DBM)]
    for case in group_cases:
        for low, high in case.marks:
            start, end = case.start + low, case.start + high
            points += [(start, SPACE_DBM), (start + EDGE, MARK_DBM), (end, MARK_DBM), (end + EDGE, SPACE_DBM)]
    return " ".join(f"{time:.12g} {value:g}" for time, value in points)


MODEL_NODES = "level noise vdd det slicer comp dout"
PATTERN_NODES = " ".join(f"p{j}" for j in range(15, -1, -1))

STAND_IN_DECK = """* Correlator on a stand-in receiver
acontrol [clk rst_n {pattern_nodes}] control
.model control d_source(input_file="{control}")
adin [din] dinsource
.model dinsource d_source(input_file="{din}")
adut [clk rst_n din {pattern_nodes}] [wake] correlator
.model correlator d_cosim simulation="ivlng" sim_args=["{image}"]
vdummy dummy 0 0
rdummy dummy 0 1k

.control
set num_threads=1
tran {step} {stop}
eprvcd clk rst_n din wake > {vcd}
.endc
.end
"""

MODEL_DECK = """* Correlator on the receiver model
.control
pre_osdi {osdi}
.endc
.include {header}
.include {netlist}

* Carrier level, supply and noise input of the model
vlevel level 0 pwl({level})
vnoise noise 0 0
vdd vdd 0 {vdd}
{model}

* Correlator input buffer
xload dbuf dout vdd 0 sg13g2_buf_1
abridge [dbuf] [din] bridge
.model bridge adc_bridge(in_low={threshold} in_high={threshold})

acontrol [clk rst_n {pattern_nodes}] control
.model control d_source(input_file="{control}")
adut [clk rst_n din {pattern_nodes}] [wake] correlator
.model correlator d_cosim simulation="ivlng" sim_args=["{image}"]

.control
set num_threads=1
save v(dout) v(dbuf)
tran {step} {stop} 0 {step}
eprvcd clk rst_n din wake > {vcd}
.endc
.end
"""


def compile_image(folder, sources=None):
    """Icarus image of the correlator for d_cosim"""
    sources = sources or [ROOT / "rtl" / "correlator.sv", ROOT / "benches" / "correlator_cosim.sv"]
    image = folder.resolve() / "correlator_cosim.vvp"
    done = subprocess.run(["iverilog", "-g2012", "-s", "correlator_cosim", "-o", str(image), *map(str, sources)],
                          capture_output=True, text=True, timeout=300)
    if done.returncode != 0:
        raise MeasureError(f"iverilog failed:\n{done.stderr}")
    return image


def run_deck(folder, name, deck):
    """Run one deck; return its VCD and its log"""
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=3600)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    # Time reversals of the co-simulator are logged as errors and handled by the checks
    cleaned = re.sub(r"Error: time reversal \([-+0-9.eE]+->[-+0-9.eE]+\) in Icarus Shim VPI!", "", log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error|simulation interrupted|doAnalyses: TRAN|mismatched|"
                                         r"Unable to open|not read successfully", cleaned, re.I):
        raise MeasureError(f"ngspice failed on {name}.sp; see {name}.log")
    vcd = folder / f"{name}.vcd"
    if not vcd.exists():
        raise MeasureError(f"{name}.sp wrote no VCD")
    return vcd.read_text(), log


def check_group(group_cases, text, log, stop):
    """Failed checks of one group's run, the number of checks made and of time reversals"""
    signals = read_vcd(text, ["clk", "rst_n", "din", "wake"])
    edges = clock_edges(signals["clk"], FIRST_EDGE)
    edges = [edge for edge in edges if edge < stop - CLOCK_PERIOD]
    values = samples(signals["din"], edges)

    # A step that ngspice rejects after Icarus has run past a clock edge leaves that
    # edge's din sample undecided, so a case is checked against both values.
    reversals = time_reversals(log)
    undecided = undecided_edges(reversals, edges)

    # Reset clears the register, so samples before release count as 0
    released = next(index for index, edge in enumerate(edges) if edge > RESET_RELEASE)
    values = [0] * released + values[released:]
    failures = []
    checks = 0

    # Wake known from reset on
    checks += 1
    unknown = [time for time, level in signals["wake"] if level not in "01" and time > 0]
    if unknown:
        failures.append(f"wake unknown at {unknown[0] * 1e6:.3f} us")
    wakes = wake_edges([(time, level) for time, level in signals["wake"] if level in "01"], edges)

    # Cases
    for number, case in enumerate(group_cases):
        low = max(released, int((case.start - LEAD) / CLOCK_PERIOD))
        if number + 1 < len(group_cases):
            high = int((group_cases[number + 1].start - LEAD) / CLOCK_PERIOD)
        else:
            high = len(edges)
        expected = decided_wakes(values, case.pattern, low, high, undecided)
        found = [edge for edge in wakes if low <= edge < high]
        rises = match_rises(values[:high], case.pattern, low)

        checks += 1
        if expected is None:
            failures.append(f"{case.name}: undecided, a co-simulation time reversal spans a clock edge that "
                            f"decides the wake")
            continue
        if found != expected:
            failures.append(f"{case.name}: wake at clocks {found}, the sampled din gives {expected}")
        checks += 1
        if len(expected) != case.wakes:
            failures.append(f"{case.name}: the sampled din gives {len(expected)} wakes, the case sends {case.wakes}")
        for index, end in enumerate(case.ends):
            if index >= len(expected):
                break
            checks += 1
            clocks = (edges[expected[index]] - (case.start + end)) / CLOCK_PERIOD
            if not -WAKE_EARLY <= clocks <= WAKE_LATE:
                failures.append(f"{case.name}: wake {index + 1} comes {clocks:.2f} clocks after the last bit")
        if case.spacing is not None:
            checks += 1
            if len(rises) != 2 or rises[1] - rises[0] != case.spacing:
                failures.append(f"{case.name}: matches rise at samples {rises}, not {case.spacing} apart")
        print(f"wake: {case.name}: wake at clocks {found}, expected {expected}", file=sys.stderr)

    # No wake outside the cases
    checks += 1
    first_case = max(released, int((group_cases[0].start - LEAD) / CLOCK_PERIOD))
    stray = [edge for edge in wakes if edge < first_case]
    if stray:
        failures.append(f"wake at clocks {stray} before the first case")
    return failures, checks, len(reversals)


WIDENING_DECK = """* Mark widening of the receiver model
.control
pre_osdi {osdi}
.endc
.include {header}
.include {netlist}

vlevel level 0 pwl({level})
vnoise noise 0 0
vdd vdd 0 {vdd}
{model}
xload dbuf dout vdd 0 sg13g2_buf_1

.control
set num_threads=1
save v(dout)
tran {step} {stop} 0 {step}
meas tran dout_rise when v(dout)={half} rise=last
meas tran dout_fall when v(dout)={half} fall=last
print dout_rise dout_fall
.endc
.end
"""

# Single marks for the widening runs: a few spaced marks bring the coupling to its data
# state, and the last one is read
WIDENING_MARKS = [(20e-6 + index * 40e-6, 30e-6 + index * 40e-6) for index in range(4)]
WIDENING_STOP = WIDENING_MARKS[-1][1] + 30e-6
# At -10 mV the model's dout no longer returned low after a mark
TSHIFT_LOW = -0.008
TSHIFT_HIGH = 0.008
TSHIFT_STEPS = 8
WIDENING_TOLERANCE = 0.1e-6


def widening_of(folder, modelparams, params, tshift, common):
    """dout's mark width less the carrier's on the last of the widening marks"""
    case = Case("widening", "own", WIDENING_MARKS, WIDENING_STOP)
    model = modelparams.model_lines(params, name="xafe", nodes=MODEL_NODES, tshift=tshift)
    name = f"wake_widening_{tshift * 1e6:+.0f}uv"
    deck = WIDENING_DECK.format(level=level_source([case]), model=model, step=f"{CLOCK_PERIOD / 50:g}",
                                stop=f"{WIDENING_STOP:.9g}", **common)
    path = folder / f"{name}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    if done.returncode != 0 or re.search(r"(?m)^\s*Error|simulation interrupted|failed", log, re.I):
        raise MeasureError(f"ngspice failed on {name}.sp; see {name}.log")
    values = dict(re.findall(r"(?m)^(dout_rise|dout_fall)\s*=\s*(\S+)", done.stdout))
    if set(values) != {"dout_rise", "dout_fall"}:
        raise MeasureError(f"{name}.sp found no dout edges")
    rise, fall = float(values["dout_rise"]), float(values["dout_fall"])
    start, end = WIDENING_MARKS[-1]
    if not start < rise < end < fall < WIDENING_STOP:
        raise MeasureError(f"{name}.sp: dout edges at {rise * 1e6:.3f} and {fall * 1e6:.3f} us miss the last mark")
    return (fall - rise) - (end - start)


def widening_shift(folder, modelparams, params, target, common):
    """Threshold shift that widens marks by target, by bisection; returns (tshift, widening, own widening)"""
    own = widening_of(folder, modelparams, params, 0.0, common)
    print(f"wake: model widening {own * 1e6:.3f} us at tshift 0", file=sys.stderr, flush=True)
    if abs(own - target) < WIDENING_TOLERANCE:
        return 0.0, own, own

    # Bracket the target from the model's own threshold, wider toward negative shifts
    if own < target:
        wide, narrow = TSHIFT_LOW, 0.0
        bound = widening_of(folder, modelparams, params, wide, common)
        if bound < target:
            raise MeasureError(f"tshift {wide * 1e3:g} mV widens marks by only {bound * 1e6:.3f} us, "
                               f"short of {target * 1e6:.3f} us")
    else:
        wide, narrow = 0.0, TSHIFT_HIGH
        bound = widening_of(folder, modelparams, params, narrow, common)
        if bound > target:
            raise MeasureError(f"tshift {narrow * 1e3:g} mV still widens marks by {bound * 1e6:.3f} us, "
                               f"past {target * 1e6:.3f} us")

    # Keep the shift whose widening is nearest the target
    best = (abs(own - target), 0.0, own)
    for _ in range(TSHIFT_STEPS):
        middle = (wide + narrow) / 2
        value = widening_of(folder, modelparams, params, middle, common)
        print(f"wake: widening {value * 1e6:.3f} us at tshift {middle * 1e3:.3f} mV", file=sys.stderr, flush=True)
        best = min(best, (abs(value - target), middle, value))
        if value >= target:
            wide = middle
        else:
            narrow = middle
        if best[0] < WIDENING_TOLERANCE:
            break
    if best[0] >= WIDENING_TOLERANCE:
        raise MeasureError(f"no tshift within {TSHIFT_STEPS} steps gave {target * 1e6:.3f} us of widening")
    return best[1], best[2], own


def receiver_model(folder):
    """Model parameters from block runs at this corner, and the compiled model"""
    try:
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
    except KeyError as error:
        raise MeasureError(f"{error.args[0]} is not set") from None
    import modelparams
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "1.2"))
    print(f"wake: block runs for the model at {corner}", file=sys.stderr, flush=True)
    params = modelparams.block_params(header, netlist, folder, corner)
    osdi = modelparams.compile_model(folder)
    common = {"osdi": osdi, "header": header, "netlist": netlist, "vdd": vdd, "half": vdd / 2}
    return modelparams, params, common


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--stand-in", action="store_true",
                        help="drive din from a digital stand-in for the receiver, to check the harness")
    parser.add_argument("--rtl", nargs="*", help="correlator sources in place of rtl/correlator.sv")
    options = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    folder.mkdir(parents=True, exist_ok=True)

    listed = cases()
    groups = {"own": [case for case in listed if case.group == "own"],
              "rx": [case for case in listed if case.group == "rx"]}
    try:
        sources = None
        if options.rtl:
            sources = [Path(name).resolve() for name in options.rtl] + [ROOT / "benches" / "correlator_cosim.sv"]
        image = compile_image(folder, sources)
        figures = {}
        if options.stand_in:
            shifts = {"own": STAND_IN_WIDENING, "rx": RX_WIDENING}
        else:
            modelparams, params, common = receiver_model(folder)
            tshift, widening, own = widening_shift(folder, modelparams, params, RX_WIDENING, common)
            shifts = {"own": 0.0, "rx": tshift}
            figures.update(widening_us=widening * 1e6, widening_own_us=own * 1e6,
                           widening_target_us=RX_WIDENING * 1e6, tshift_mv=tshift * 1e3)
        decks = {}
        stops = {}
        for name, group_cases in groups.items():
            stop = schedule(group_cases)
            stops[name] = stop
            control = folder / f"wake_{name}_control.txt"
            control.write_text(control_file(group_cases, stop))
            if options.stand_in:
                din = folder / f"wake_{name}_din.txt"
                din.write_text(stand_in_file(group_cases, shifts[name]))
                decks[name] = STAND_IN_DECK.format(pattern_nodes=PATTERN_NODES, control=control.name, din=din.name,
                                                   image=image, step=f"{CLOCK_PERIOD / 10:g}", stop=f"{stop:.9g}",
                                                   vcd=f"wake_{name}.vcd")
            else:
                model = modelparams.model_lines(params, name="xafe", nodes=MODEL_NODES, tshift=shifts[name])
                decks[name] = MODEL_DECK.format(level=level_source(group_cases), model=model, threshold=common["half"],
                                                pattern_nodes=PATTERN_NODES, control=control.name, image=image,
                                                step=f"{CLOCK_PERIOD / 50:g}", stop=f"{stop:.9g}",
                                                vcd=f"wake_{name}.vcd", **common)
        print(f"wake: running {len(listed)} cases in {len(decks)} runs", file=sys.stderr)
        with ThreadPoolExecutor(max_workers=2) as pool:
            texts = dict(zip(decks, pool.map(lambda name: run_deck(folder, f"wake_{name}", decks[name]), decks)))
        failures = []
        checks = 0
        reversals = 0
        for name, group_cases in groups.items():
            found, counted, reversed_steps = check_group(group_cases, *texts[name], stops[name])
            failures += found
            checks += counted
            reversals += reversed_steps
    except (MeasureError, ModelError, OSError, subprocess.TimeoutExpired) as error:
        sys.exit(f"wake: {error}")

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    for line in failures:
        print(f"failed: {line}")
    print(f"cases = {len(listed)}")
    print(f"cases_rx = {len(groups['rx'])}")
    print(f"checks = {checks}")
    print(f"time_reversals = {reversals}")
    print(f"failures = {len(failures)}")


if __name__ == "__main__":
    main()
