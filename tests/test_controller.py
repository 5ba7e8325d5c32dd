import bisect
import math
import re
import shutil
import subprocess
from dataclasses import dataclass, field
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
RTL = ROOT / "rtl" / "eritau_controller.sv"
COSIM = ROOT / "rtl" / "eritau_controller_cosim.sv"
BENCH = ROOT / "tests" / "controller_tb.sv"
INCLUDE = ROOT / "benches" / "controller.inc"
SMOKE = ROOT / "tests" / "cases" / "cosim_smoke.sp"

PERIOD = 2500
HALF = 1250
FRAME = 160 * PERIOD
STROBE_DELAY = 20
THRESHOLD = 0.1
TAP16 = 0.0625
TAP128 = 0.0078125
TAU = 40000.0
RELEASE = 10300
# slots of the park after each frame and the slot that ends the auto-zero
PARK = 16
ZERO_END = 60

FIELDS = [
    ("ladder_en", 1), ("rst", 1), ("smp", 1), ("sel_in", 1), ("sel_t16", 1), ("sel_t128", 1),
    ("az", 1), ("ocm", 1), ("amp", 1), ("strobe_en", 1), ("strobe_both", 1), ("trim", 4),
    ("sign", 1), ("code", 7), ("valid", 1), ("trimmed", 1),
]
SWITCHES = ["rst", "smp", "sel_in", "sel_t16", "sel_t128", "az", "ocm", "amp"]
SHARED = [
    ("rst", "smp"), ("rst", "amp"), ("smp", "amp"), ("amp", "az"), ("amp", "ocm"), ("az", "ocm"),
    ("sel_in", "sel_t16"), ("sel_in", "sel_t128"), ("sel_t16", "sel_t128"),
]
SELECT = {"convert": "sel_in", "tap16": "sel_t16", "tap128": "sel_t128"}
SOURCE = {"tap16": TAP16, "tap128": TAP128}
SEARCH = ["autozero"] + ["tap16", "tap128"] * 4
# the whole-frame auto-zero that takes up the offset step of the final code, then conversions
SETTLED = SEARCH + ["autozero"]
FIRST = len(SETTLED)


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH")
    return path


@pytest.fixture(scope="session")
def simulator(tmp_path_factory):
    folder = tmp_path_factory.mktemp("controller")
    image = folder / "controller_tb.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wall", "-Wno-timescale", "-o", str(image), str(BENCH), str(RTL)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    tool("vvp")
    return folder, image


def first_frame(release):
    """Frame 0 starts at the third rising edge after rst_n rises (two synchronizer stages)."""
    edge = HALF + PERIOD * math.ceil((release - HALF) / PERIOD)
    if edge == release:
        edge += PERIOD
    return edge + 2 * PERIOD


def tau_of(tau8, code):
    return tau8 / (1.0 + 0.05 * (code - 8))


def half_count(v, tau):
    """Half periods from amp closing to the first strobe that sees the crossing."""
    crossing = tau * math.log(THRESHOLD / abs(v))
    count = max(1, math.floor((crossing - STROBE_DELAY) / HALF) + 1)
    return 192 if count > 191 else count


def search_reference(tau8, ties_to_later=True):
    trial, best, best_error, tried = 8, None, None, []
    for bit in (3, 2, 1, 0):
        tau = tau_of(tau8, trial)
        difference = half_count(TAP128, tau) - half_count(TAP16, tau)
        error = abs(difference - 66)
        tried.append((trial, difference))
        if best is None or error < best_error or (ties_to_later and error == best_error):
            best, best_error = trial, error
        if not difference > 66:
            trial &= ~(1 << bit)
        if bit:
            trial |= 1 << (bit - 1)
    return best, tried


def nearest_code(tau8):
    return min(range(16), key=lambda code: abs(tau_of(tau8, code) - TAU))


@dataclass
class Trace:
    times: list = field(default_factory=list)
    states: list = field(default_factory=list)
    strobes: list = field(default_factory=list)
    amps: list = field(default_factory=list)
    errors: list = field(default_factory=list)
    resets: list = field(default_factory=list)

    def at(self, time):
        index = bisect.bisect_right(self.times, time) - 1
        assert index >= 0, f"no state at {time} ns"
        return self.states[index]

    def changes(self):
        for index in range(1, len(self.times)):
            yield self.times[index], self.states[index - 1], self.states[index]

    def in_reset(self, time):
        return any(start <= time < end for start, end in self.resets)

    def edges(self, name, rising=True):
        return [t for t, old, new in self.changes() if old[name] != new[name] and new[name] == int(rising)]


def parse(text):
    trace = Trace()
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0] == "O":
            time, bits = int(words[1]), words[2]
            assert len(bits) == 25 and set(bits) <= {"0", "1"}, f"unknown output at {time} ns: {bits}"
            state, position = {}, 0
            for name, width in FIELDS:
                state[name] = int(bits[position:position + width], 2)
                position += width
            if trace.times and trace.times[-1] == time:
                trace.states[-1] = state
            elif not trace.states or trace.states[-1] != state:
                trace.times.append(time)
                trace.states.append(state)
        elif words[0] == "S":
            trace.strobes.append((int(words[1]), int(words[2]), float(words[3])))
        elif words[0] == "A":
            trace.amps.append((int(words[1]), int(words[2]), float(words[3]), float(words[4])))
        elif words[0] == "E":
            trace.errors.append(line)
    return trace


def run(simulator, commands, tmp_path, name="case"):
    folder, image = simulator
    command_file = tmp_path / f"{name}.txt"
    lines = sorted(commands, key=lambda item: item[0])
    command_file.write_text("".join(f"{time} {key} {value}\n" for time, key, value in lines))
    result = subprocess.run(
        [tool("vvp"), "-n", str(image), f"+commands={command_file}"],
        capture_output=True, text=True, cwd=folder,
    )
    assert result.returncode == 0, result.stderr
    trace = parse(result.stdout)
    assert trace.errors == []
    assert trace.times, "no output trace"
    low = None
    for time, key, value in lines:
        if key == "rst_n" and not value and low is None:
            low = time
        elif key == "rst_n" and value and low is not None:
            trace.resets.append((low, first_frame(time)))
            low = None
    return trace


def start_commands(vin_mv=0.0, tau8_us=40.0, release=RELEASE):
    return [(0, "tau8_us", tau8_us), (0, "vin_mv", vin_mv), (0, "rst_n", 0), (release, "rst_n", 1)]


def frame_start(release, index):
    return first_frame(release) + index * FRAME


def expected_switches(kind, slot, last_amp):
    if kind == "standby" or slot < PARK:
        return {"rst", "ocm"}
    if kind == "autozero" or slot < ZERO_END:
        return {"rst", "az"}
    if slot == ZERO_END:
        return {"rst", "ocm"}
    if slot < 64:
        return {"smp", "ocm", SELECT[kind]}
    if slot <= last_amp:
        return {"amp"}
    return {"rst", "ocm"}


def closed(state):
    return {name for name in SWITCHES if state[name]}


def first_crossing(trace, start, end):
    for time, edge, v in trace.strobes:
        if start <= time < end and abs(v) > THRESHOLD:
            return time, edge, v
    return None


def amp_close(trace, frame):
    times = [time for time, _, _, _ in trace.amps if frame <= time < frame + FRAME]
    assert len(times) == 1, f"amp closed {len(times)} times in the frame at {frame} ns"
    return times[0]


def last_amp_slot(trace, frame):
    """The slot whose end opens amp: the slot of the strobe that saw the crossing."""
    crossing = first_crossing(trace, amp_close(trace, frame), frame + FRAME)
    return 159 if crossing is None else (crossing[0] - frame) // PERIOD


def check_frames(trace, release, kinds):
    """Switch states just after each rising and each falling edge of every slot."""
    for index, kind in enumerate(kinds):
        frame = frame_start(release, index)
        last = last_amp_slot(trace, frame) if kind in SELECT else None
        previous = None
        for slot in range(160):
            want = expected_switches(kind, slot, last)
            edge = frame + slot * PERIOD
            if previous is not None:
                assert closed(trace.at(edge + HALF // 2)) == want & previous, f"frame {index} {kind} slot {slot} before close"
            assert closed(trace.at(edge + HALF + HALF // 2)) == want, f"frame {index} {kind} slot {slot}"
            strobing = kind in SELECT and 64 <= slot <= last
            assert trace.at(edge + HALF + HALF // 2)["strobe_en"] == strobing, f"frame {index} {kind} slot {slot} strobe_en"
            previous = want
        state = trace.at(frame + 100 * PERIOD)
        assert state["ladder_en"] == (kind != "standby"), f"frame {index} ladder_en"
        assert state["strobe_both"] == (kind in ("tap16", "tap128")), f"frame {index} strobe_both"


def check_break_before_make(trace):
    for time, old, new in trace.changes():
        if trace.in_reset(time):
            continue
        for name in SWITCHES:
            if old[name] and not new[name]:
                assert (time - HALF) % PERIOD == 0, f"{name} opened off a rising edge at {time} ns"
            if new[name] and not old[name]:
                assert time % PERIOD == 0, f"{name} closed off a falling edge at {time} ns"
        for one, other in SHARED:
            assert not (new[one] and new[other]), f"{one} and {other} closed together at {time} ns"
    for time in trace.edges("strobe_en") + trace.edges("strobe_en", False):
        if not trace.in_reset(time):
            assert time % PERIOD == 0, f"strobe_en moved off a falling edge at {time} ns"


def check_valid(trace):
    rises, falls = trace.edges("valid"), trace.edges("valid", False)
    assert len(rises) == len(falls)
    for rise, fall in zip(rises, falls):
        assert fall - rise == PERIOD, f"valid at {rise} ns is {fall - rise} ns wide"
        assert (rise - HALF) % PERIOD == 0
    return rises


def results(trace, release, frames):
    """(sign, code) delivered for each listed frame, read in slot 1 of the frame after it."""
    found = []
    for index in frames:
        time = frame_start(release, index + 1) + PERIOD + HALF // 2
        state = trace.at(time)
        assert state["valid"] == 1, f"no valid after frame {index}"
        found.append((state["sign"], state["code"]))
    return found


def counted(trace, release, index):
    """Whole clock periods from amp closing to the strobe that first saw the crossing."""
    frame = frame_start(release, index)
    closing = amp_close(trace, frame)
    crossing = first_crossing(trace, closing, frame + FRAME + HALF)
    if crossing is None:
        return 0, 96
    time, _, v = crossing
    return int(v > 0), (time - closing) // PERIOD


def counted_half(trace, release, index):
    frame = frame_start(release, index)
    closing = amp_close(trace, frame)
    crossing = first_crossing(trace, closing, frame + FRAME + HALF)
    if crossing is None:
        return 192
    return (crossing[0] - closing) // HALF


def search_trials(trace, release):
    return [trace.at(frame_start(release, index) + 30 * PERIOD)["trim"] for index in range(1, 9)]


def test_testbench_rejects_bad_commands(simulator, tmp_path):
    folder, image = simulator
    cases = {"garbled": "0 rst_n\n10300 rst_n 1\n20000 end 0\n", "unknown": "0 rst 0\n20000 end 0\n",
             "endless": "0 rst_n 0\n"}
    for name, text in cases.items():
        path = tmp_path / f"{name}.txt"
        path.write_text(text)
        result = subprocess.run([tool("vvp"), "-n", str(image), f"+commands={path}"],
                                capture_output=True, text=True, cwd=folder, timeout=60)
        assert parse(result.stdout).errors, name
    result = subprocess.run([tool("vvp"), "-n", str(image), f"+commands={tmp_path / 'missing.txt'}"],
                            capture_output=True, text=True, cwd=folder, timeout=60)
    assert parse(result.stdout).errors


# normal conversion


CONVERSIONS = [
    (1.0, 1, (73, 75)), (-1.0, 0, (73, 75)), (50.0, 1, (11, 11)), (-50.0, 0, (11, 11)),
    (80.0, 1, (3, 4)), (0.1, 0, (96, 96)), (-0.1, 0, (96, 96)), (150.0, 1, (0, 0)),
    (-150.0, 0, (0, 0)), (10.0, 1, (37, 37)), (0.2643, 1, (95, 95)), (0.25, 0, (96, 96)),
    (0.0, 0, (96, 96)),
]


@pytest.fixture(scope="module")
def conversion_run(simulator, tmp_path_factory):
    commands = start_commands(vin_mv=CONVERSIONS[0][0])
    for number, (vin, _, _) in enumerate(CONVERSIONS):
        commands.append((frame_start(RELEASE, FIRST + number) + 10 * PERIOD, "vin_mv", vin))
    commands.append((frame_start(RELEASE, FIRST + len(CONVERSIONS)) + 20 * PERIOD, "end", 0))
    return run(simulator, commands, tmp_path_factory.mktemp("conversion"))


def test_phase_sequence(conversion_run):
    kinds = SETTLED + ["convert"] * len(CONVERSIONS)
    check_frames(conversion_run, RELEASE, kinds)


def test_break_before_make(conversion_run):
    check_break_before_make(conversion_run)


def test_valid_one_clock_each_frame(conversion_run):
    rises = check_valid(conversion_run)
    assert rises == [frame_start(RELEASE, FIRST + 1 + n) + PERIOD for n in range(len(CONVERSIONS))]


def test_count_law(conversion_run):
    found = results(conversion_run, RELEASE, range(FIRST, FIRST + len(CONVERSIONS)))
    for (vin, sign, (low, high)), (got_sign, got_code) in zip(CONVERSIONS, found):
        assert got_sign == sign, f"{vin} mV sign"
        assert low <= got_code <= high, f"{vin} mV read {got_code}"


def test_count_matches_strobe_that_saw_crossing(conversion_run):
    found = results(conversion_run, RELEASE, range(FIRST, FIRST + len(CONVERSIONS)))
    for number, (got_sign, got_code) in enumerate(found):
        assert (got_sign, got_code) == counted(conversion_run, RELEASE, FIRST + number)


def test_count_rounds_to_nearest(conversion_run):
    found = results(conversion_run, RELEASE, range(FIRST, FIRST + len(CONVERSIONS)))
    for (vin, _, _), (_, got_code) in zip(CONVERSIONS, found):
        if vin == 0.0:
            continue
        ideal = 16 * math.log(THRESHOLD / abs(vin * 1e-3))
        if abs(ideal % 1 - 0.5) < 0.05:
            continue
        want = min(96, max(0, math.floor(ideal + 0.5)))
        assert got_code == want, f"{vin} mV: ideal {ideal:.2f}, read {got_code}"


def test_amp_closes_on_falling_edge_of_slot_64(conversion_run):
    for number in range(len(CONVERSIONS)):
        frame = frame_start(RELEASE, FIRST + number)
        assert amp_close(conversion_run, frame) == frame + 64 * PERIOD + HALF


def test_strobes_rising_edges_only_in_conversion(conversion_run):
    begin = frame_start(RELEASE, 9)
    edges = {edge for time, edge, _ in conversion_run.strobes if time > begin + HALF}
    assert edges == {1}
    for time, _, _ in conversion_run.strobes:
        if time > begin + HALF:
            assert (time - STROBE_DELAY - HALF) % PERIOD == 0


# start-up search


@pytest.mark.parametrize("scale", [0.7, 1.0, 1.3])
def test_search_converges(simulator, tmp_path, scale):
    tau8 = TAU * scale
    commands = start_commands(vin_mv=1.0, tau8_us=tau8 / 1000)
    commands.append((frame_start(RELEASE, FIRST + 2), "end", 0))
    trace = run(simulator, commands, tmp_path)
    want, tried = search_reference(tau8)
    check_frames(trace, RELEASE, SETTLED + ["convert"])
    check_break_before_make(trace)

    assert search_trials(trace, RELEASE) == [code for code, _ in tried for _ in range(2)]
    for pair, (code, difference) in enumerate(tried):
        measured = counted_half(trace, RELEASE, 2 + 2 * pair) - counted_half(trace, RELEASE, 1 + 2 * pair)
        assert measured == difference, f"trial {code}"

    assert trace.edges("trimmed") == [frame_start(RELEASE, 9) + PERIOD]
    final = trace.at(frame_start(RELEASE, 10))
    assert final["trim"] == want
    assert abs(final["trim"] - nearest_code(tau8)) <= 1
    assert trace.at(frame_start(RELEASE, 9) - 1)["trimmed"] == 0
    assert check_valid(trace) == [frame_start(RELEASE, FIRST + 1) + PERIOD]


def test_search_strobes_both_edges(simulator, tmp_path):
    commands = start_commands()
    commands.append((frame_start(RELEASE, 2), "end", 0))
    trace = run(simulator, commands, tmp_path)
    frame = frame_start(RELEASE, 1)
    edges = [edge for time, edge, _ in trace.strobes if frame <= time < frame + FRAME]
    assert 0 in edges and 1 in edges
    rising = [time for time, edge, _ in trace.strobes if edge == 1 and frame <= time < frame + FRAME]
    falling = [time for time, edge, _ in trace.strobes if edge == 0 and frame <= time < frame + FRAME]
    assert all((time - STROBE_DELAY) % PERIOD == HALF for time in rising)
    assert all((time - STROBE_DELAY) % PERIOD == 0 for time in falling)


def tie_case():
    for step in range(2500, 5600):
        tau8 = step * 10.0
        later, tried = search_reference(tau8, True)
        earlier, _ = search_reference(tau8, False)
        if later != earlier:
            return tau8, later, earlier
    pytest.fail("no tau8 gives a tie between two tried codes")


def test_tie_keeps_later_code(simulator, tmp_path):
    tau8, later, earlier = tie_case()
    commands = start_commands(tau8_us=tau8 / 1000)
    commands.append((frame_start(RELEASE, 10), "end", 0))
    trace = run(simulator, commands, tmp_path)
    trials = search_trials(trace, RELEASE)[::2]
    differences = [counted_half(trace, RELEASE, 2 + 2 * pair) - counted_half(trace, RELEASE, 1 + 2 * pair)
                   for pair in range(4)]
    errors = {code: abs(d - 66) for code, d in zip(trials, differences)}
    assert errors[later] == errors[earlier] == min(errors.values())
    assert trials.index(later) > trials.index(earlier)
    assert trace.at(frame_start(RELEASE, 9) + 2 * PERIOD)["trim"] == later


# override, reset and enable


def test_trim_override(simulator, tmp_path):
    commands = start_commands(vin_mv=50.0) + [(0, "trim_ovr", 1), (0, "trim_in", 11)]
    commands.append((frame_start(RELEASE, 4), "end", 0))
    trace = run(simulator, commands, tmp_path)
    check_frames(trace, RELEASE, ["autozero", "convert", "convert", "convert"])
    check_break_before_make(trace)
    assert trace.edges("trimmed") == [frame_start(RELEASE, 1)]
    assert trace.at(frame_start(RELEASE, 0) + PERIOD)["trim"] == 11
    assert not trace.edges("sel_t16") and not trace.edges("sel_t128") and not trace.edges("strobe_both")
    assert check_valid(trace) == [frame_start(RELEASE, n) + PERIOD for n in (2, 3)]
    assert all(tau == pytest.approx(tau_of(TAU, 11)) for _, _, _, tau in trace.amps)


def test_both_comparators_at_once_is_no_decision(simulator, tmp_path):
    commands = start_commands(vin_mv=1.0) + [(0, "trim_ovr", 1), (0, "trim_in", 8)]
    commands.append((frame_start(RELEASE, 1) + 90 * PERIOD, "glitch", 1))
    commands.append((frame_start(RELEASE, 3), "end", 0))
    trace = run(simulator, commands, tmp_path)
    assert results(trace, RELEASE, [1]) == [(1, 74)]


def test_reset_mid_frame(simulator, tmp_path):
    middle = frame_start(RELEASE, 4) + 90 * PERIOD + 300
    release = middle + 7 * PERIOD
    commands = start_commands(vin_mv=-1.0) + [(middle, "rst_n", 0), (release, "rst_n", 1)]
    commands.append((frame_start(release, FIRST + 2), "end", 0))
    trace = run(simulator, commands, tmp_path)

    assert trace.at(middle - 1)["amp"] == 1
    state = trace.at(middle)
    assert closed(state) == {"rst", "ocm", "az"}
    assert (state["ladder_en"], state["strobe_en"], state["strobe_both"]) == (1, 0, 0)
    assert (state["valid"], state["trimmed"], state["trim"]) == (0, 0, 8)
    assert trace.at(release + 2 * PERIOD) == state

    check_frames(trace, release, SETTLED + ["convert"])
    check_break_before_make(trace)
    assert search_trials(trace, release) == [code for code, _ in search_reference(TAU)[1] for _ in range(2)]
    assert trace.edges("trimmed") == [frame_start(release, 9) + PERIOD]
    assert results(trace, release, [FIRST]) == [(0, 74)]


def test_release_with_en_low(simulator, tmp_path):
    commands = start_commands() + [(0, "en", 0)]
    commands.append((frame_start(RELEASE, 12), "end", 0))
    trace = run(simulator, commands, tmp_path)
    check_frames(trace, RELEASE, SEARCH + ["standby"] * 3)
    check_break_before_make(trace)
    assert trace.edges("ladder_en", False) == [frame_start(RELEASE, 9) + HALF]
    assert trace.edges("trimmed") == [frame_start(RELEASE, 9) + PERIOD]
    assert trace.at(frame_start(RELEASE, 10))["trim"] == search_reference(TAU)[0]
    assert not trace.edges("valid")
    late = [time for time, _, _ in trace.strobes if time > frame_start(RELEASE, 9) + HALF]
    assert late == []


def test_en_falls_during_search(simulator, tmp_path):
    commands = start_commands() + [(frame_start(RELEASE, 3) + 30 * PERIOD, "en", 0)]
    commands.append((frame_start(RELEASE, 11), "end", 0))
    trace = run(simulator, commands, tmp_path)
    check_frames(trace, RELEASE, SEARCH + ["standby"] * 2)
    assert search_trials(trace, RELEASE) == [code for code, _ in search_reference(TAU)[1] for _ in range(2)]
    assert trace.edges("trimmed") == [frame_start(RELEASE, 9) + PERIOD]
    assert not trace.edges("valid")


def test_standby_and_two_autozero_frames(simulator, tmp_path):
    fall = frame_start(RELEASE, FIRST + 1) + 80 * PERIOD
    rise = frame_start(RELEASE, FIRST + 4) + 40 * PERIOD
    commands = start_commands(vin_mv=50.0) + [(fall, "en", 0), (rise, "en", 1)]
    commands.append((frame_start(RELEASE, FIRST + 10), "end", 0))
    trace = run(simulator, commands, tmp_path)
    kinds = SETTLED + ["convert", "convert", "standby", "standby", "standby",
                       "autozero", "autozero", "convert", "convert"]
    check_frames(trace, RELEASE, kinds)
    check_break_before_make(trace)

    # the frame under way when en fell still delivers its result
    assert check_valid(trace) == [frame_start(RELEASE, FIRST + n) + PERIOD for n in (1, 2, 8, 9)]
    assert results(trace, RELEASE, [FIRST + n for n in (0, 1, 7, 8)]) == [(1, 11)] * 4
    for index in (FIRST + 2, FIRST + 3, FIRST + 4):
        frame = frame_start(RELEASE, index)
        assert all(not (frame + HALF < time < frame + FRAME) for time, _, _ in trace.strobes)
    assert trace.edges("ladder_en", False) == [frame_start(RELEASE, FIRST + 2) + HALF]
    assert trace.edges("ladder_en") == [frame_start(RELEASE, FIRST + 5) + HALF]


# d_cosim in ngspice


def test_cosim_vectors_match_ports():
    text = COSIM.read_text()
    inputs = re.search(r"assign \{([^}]*)\} = inputs;", text)[1].split(",")
    outputs = re.search(r"assign outputs = \{([^}]*)\};", re.sub(r"\s+", " ", text))[1].split(",")
    assert [word.strip() for word in inputs] == ["clk", "rst_n", "en", "trim_ovr", "trim_in", "cmp_hi", "cmp_lo"]
    assert [word.strip() for word in outputs] == [name for name, _ in FIELDS]
    assert "`timescale" in text


def cosim_deck(folder):
    """Lay the deck out as the sign-off tool does: $ROOT replaced, the Icarus image linked by a short name."""
    root = folder / "root"
    (root / "build" / "rtl").mkdir(parents=True)
    (root / "benches").mkdir()
    (root / "tests" / "cases").mkdir(parents=True)
    image = root / "build" / "rtl" / "eritau_controller.vvp"
    result = subprocess.run(
        [tool("iverilog"), "-g2012", "-Wno-timescale", "-o", str(image), "-s", "eritau_controller_cosim",
         str(COSIM), str(RTL)],
        capture_output=True, text=True,
    )
    assert result.returncode == 0, result.stderr
    text = INCLUDE.read_text()
    assert '"$ROOT/build/rtl/eritau_controller.vvp"' in text
    (folder / "controller.vvp").symlink_to(image)
    text = text.replace("$ROOT/build/rtl/eritau_controller.vvp", "./controller.vvp")
    (root / "benches" / "controller.inc").write_text(text)
    deck = root / "tests" / "cases" / "cosim_smoke.sp"
    deck.write_text(SMOKE.read_text())
    return deck


def test_cosim_smoke(tmp_path):
    deck = cosim_deck(tmp_path)
    result = subprocess.run(
        [tool("ngspice"), "-b", str(deck)], capture_output=True, text=True, cwd=tmp_path, timeout=600,
    )
    assert result.returncode == 0, result.stdout + result.stderr
    figures = dict(re.findall(r"(?m)^(\w+) = (\S+)$", result.stdout))
    figures = {name: float(value) for name, value in figures.items()}
    # +5 mV at tau = 40 us, trim_in = 10, frame 0 starting 16.25 us
    assert figures["code"] == 48
    assert figures["sign"] == 1
    assert figures["trim"] == 10
    assert figures["trimmed"] == 1
    assert figures["amp_us"] == pytest.approx(577.5, abs=0.05)
    assert figures["open_us"] == pytest.approx(701.25, abs=0.05)
    assert figures["valid_us"] == pytest.approx(818.75, abs=0.05)
    assert figures["valid_width_us"] == pytest.approx(2.5, abs=0.01)
