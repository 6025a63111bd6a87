import re
import shutil
import subprocess
from pathlib import Path

import pytest

from wootick import logic
from wootick import strobe_logic as sl

ROOT = Path(__file__).resolve().parents[1]
BENCH = ROOT / "tests" / "tb" / "tb_strobe_copy.sv"
RTL = sorted((ROOT / "rtl").glob("wootick_*.sv"))
STROBE_RTL = [ROOT / "rtl" / "wootick_reset_sync.sv", ROOT / "rtl" / "wootick_strobe.sv"]

INPUTS = ["late", "far", "over", "lock", "hold", "restart", "enable", "strobe_enable", "skip", "preset", "select"]
OUTPUTS = {"state": sl.STATE, "code": sl.CODE, "range": sl.RANGE, "qlock": sl.QLOCK, "decisions": sl.DECISIONS}
FIELDS = ["edge", *INPUTS, *OUTPUTS]
LINE = re.compile(r"edge (\d+) " + " ".join(rf"{name} (\d+)" for name in FIELDS[1:])
                  + r" delay (-?[\d.]+) period ([\d.]+)$")
LOGIC_FIELDS = ["edge", "late", "far", "over", "write", "write_data", "pll", "lock", "select", "strobe", "code", "range",
                "qlock", "prdata", "pslverr", "address"]
LOGIC_LINE = re.compile(r"edge (\d+) late (\d) far (\d) over (\d) write (-?\d+) (\d+) pll (\d) lock (\d) select (\d) "
                        r"strobe (\d) code (\d+) range (\d) qlock (\d) prdata (\d+) pslverr (\d) address (\d+)$")

HOLD, DROP, DIV_WRITE, ENABLE, STROBE_ENABLE, SKIP, CODE, RESTART, JUMP = range(1, 10)

# a search from the minimum in each mode
COLD = [dict(cycles=400, seed=1, select=select) for select in (0, 1, 2)]
# a hold in track, the release and relock, then a loss of pll lock
HOLD_CASE = dict(cycles=900, seed=2, flip=20, events=[(300, HOLD, 200), (700, DROP, 0)])
# a hold in the near band, before qlock
HOLD_SEARCH = dict(cycles=500, seed=3, events=[(20, HOLD, 50)])
# a divider-select write to 10 in track, and the same value written again
DIVIDER = dict(cycles=800, seed=4, select=1, events=[(300, DIV_WRITE, 2), (600, DIV_WRITE, 2)])
# preset starts below and above the floor
PRESET_LOW = dict(cycles=300, seed=5, skip=1, code=300)
PRESET_HIGH = dict(cycles=300, seed=5, skip=1, code=760)
# the line jumps 45 % longer in track, so far returns it to the minimum
JUMP_CASE = dict(cycles=700, seed=6, events=[(300, JUMP, 1450)])
# strobe enable off and on in track, then control.enable off and on
DISABLE = dict(cycles=900, seed=7, events=[(300, STROBE_ENABLE, 0), (350, STROBE_ENABLE, 1), (600, ENABLE, 0),
                                           (620, ENABLE, 1)])
# random events, flipped decisions and jitter
RANDOM = [dict(cycles=20000, seed=seed, random=6, flip=30, jitter=1.5, latency=latency)
          for seed, latency in ((11, 2), (12, 1), (13, 3))]


def parse(text, pattern=LINE, fields=FIELDS):
    rows = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "done":
            finished = True
            continue
        match = pattern.match(line)
        if match:
            values = match.groups()
            row = dict(zip(fields, map(int, values[:len(fields)])))
            if pattern is LINE:
                row["delay"], row["period"] = float(values[-2]), float(values[-1])
            rows.append(row)
        elif line.startswith("edge"):
            raise AssertionError(f"unparsed bench line: {line}")
    assert finished, "strobe testbench did not finish"
    assert rows and [row["edge"] for row in rows] == list(range(len(rows))), "strobe testbench skipped an edge"
    return rows


def build(folder, top, sources):
    compiler = shutil.which("iverilog")
    assert compiler and shutil.which("vvp"), "Icarus Verilog (iverilog, vvp) is required"
    path = folder / f"{top}.vvp"
    subprocess.run([compiler, "-g2012", "-s", top, "-o", str(path), *map(str, sources), str(BENCH)], check=True)
    return path


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("strobe"), "tb_strobe_copy", STROBE_RTL)


@pytest.fixture(scope="module")
def logic_image(tmp_path_factory):
    return build(tmp_path_factory.mktemp("strobe_logic"), "tb_strobe_logic", RTL)


def simulate(image, case, pattern=LINE, fields=FIELDS):
    arguments = []
    for name, value in case.items():
        if name == "events":
            arguments += [f"+event{index}={','.join(map(str, event))}" for index, event in enumerate(value)]
        elif name == "writes":
            arguments += [f"+write{index}={edge},{address:x},{data:x}" for index, (edge, address, data) in enumerate(value)]
        else:
            arguments.append(f"+{name}={value}")
    result = subprocess.run(["vvp", "-n", str(image), *arguments], check=True, capture_output=True, text=True, timeout=300)
    return parse(result.stdout, pattern, fields)


def replay(case, rows, changed=None):
    first = rows[0]
    state = sl.reset_state(1, case.get("strobe_enable", 1), case.get("skip", 0), case.get("code", 1023),
                           case.get("select", 1))
    for row in rows:
        inputs = [row[name] for name in INPUTS]
        if changed is not None and row["edge"] == changed:
            inputs[0] ^= 1
        sl.rising(state, *inputs)
        for name, index in OUTPUTS.items():
            assert state[index] == row[name], f"edge {row['edge']}: {name} copy {state[index]} rtl {row[name]}"
    assert first["edge"] == 0
    return rows


def run(image, case):
    return replay(case, simulate(image, case))


def lsb(row):
    """The line's delay step at the row's code, in ps."""
    return row["period"] * 1.9 / 1023


@pytest.mark.parametrize("case", COLD, ids=["div6", "div8", "div10"])
def test_search_from_the_minimum(image, case):
    rows = run(image, case)
    start = next(row["edge"] for row in rows if row["state"] == sl.COARSE)
    assert rows[start]["code"] == sl.MINIMUM_DELAY and rows[start]["decisions"] == 0
    assert all(row["range"] == case["select"] for row in rows)
    steps = [abs(after["code"] - before["code"]) for before, after in zip(rows[start:], rows[start + 1:])
             if before["state"] == sl.COARSE and after["state"] == sl.COARSE]
    assert steps and set(steps) == {sl.COARSE_STEP}, f"coarse steps {steps}"
    locked = next(row for row in rows if row["qlock"])
    assert locked["state"] == sl.TRACK and locked["decisions"] == locked["edge"] - start
    tracked = rows[locked["edge"] + 20:]
    assert all(row["qlock"] for row in tracked)
    assert max(abs(row["delay"] - row["period"]) for row in tracked) < 2 * lsb(tracked[0])
    moves = [after["code"] - before["code"] for before, after in zip(tracked, tracked[1:]) if after["code"] != before["code"]]
    assert moves and all(abs(move) == 1 for move in moves), "track moved by more than one lsb"
    gaps = [index for index, (before, after) in enumerate(zip(tracked, tracked[1:])) if after["code"] != before["code"]]
    assert all((second - first) % 3 == 0 for first, second in zip(gaps, gaps[1:])), "track moved between groups of three"


def test_near_band_halves_on_reversals(image):
    rows = run(image, COLD[1])
    moves = [abs(after["code"] - before["code"]) for before, after in zip(rows, rows[1:])
             if after["state"] == sl.NEAR and before["state"] in (sl.COARSE, sl.NEAR)]
    assert moves[0] == sl.NEAR_STEP
    assert moves == sorted(moves, reverse=True) and moves[-1] == 1, f"near band steps {moves}"


def test_hold_freezes_and_resumes_without_a_search(image):
    rows = run(image, HOLD_CASE)
    entry = next(row["edge"] for row in rows if row["state"] == sl.HOLD)
    assert rows[entry - 1]["state"] == sl.TRACK and rows[entry]["qlock"] == 1
    held = rows[entry - 1]["code"]
    resumed = next(row["edge"] for row in rows[entry:] if row["state"] == sl.TRACK)
    frozen = rows[entry:resumed]
    assert {row["state"] for row in frozen} == {sl.HOLD, sl.RESUME}
    assert all(row["code"] == held for row in frozen), "the code moved while held"
    release = next(row["edge"] for row in frozen if row["state"] == sl.RESUME)
    assert rows[release]["lock"] == 0 and rows[release]["qlock"] == 0
    assert all(row["qlock"] == 1 for row in rows[entry:release])
    assert rows[resumed]["qlock"] == 1 and rows[resumed]["lock"] == 1
    assert all(row["code"] != sl.MINIMUM_DELAY and row["state"] == sl.TRACK for row in rows[resumed:700])

    # the loss of pll lock at 700 restarts the line from the minimum
    assert rows[700]["state"] == sl.WAIT and rows[700]["code"] == sl.MINIMUM_DELAY and rows[700]["qlock"] == 0
    assert any(row["qlock"] for row in rows[700:])


def test_hold_in_the_search_resumes_the_search(image):
    rows = run(image, HOLD_SEARCH)
    entry = next(row["edge"] for row in rows if row["state"] == sl.HOLD)
    before = rows[entry - 1]
    assert before["state"] in (sl.COARSE, sl.NEAR) and not before["qlock"]
    resumed = next(row["edge"] for row in rows[entry:] if row["state"] not in (sl.HOLD, sl.RESUME))
    assert rows[resumed]["state"] == before["state"] and rows[resumed]["code"] == before["code"]
    assert rows[resumed]["decisions"] == before["decisions"]
    assert any(row["qlock"] for row in rows[resumed:])


def test_divider_write_restarts_with_the_new_range(image):
    rows = run(image, DIVIDER)
    assert rows[299]["qlock"] == 1 and rows[299]["range"] == 1
    assert rows[300]["state"] == sl.WAIT and rows[300]["range"] == 2 and rows[300]["code"] == sl.MINIMUM_DELAY
    relocked = next(row for row in rows[300:] if row["qlock"])
    assert relocked["range"] == 2 and abs(relocked["delay"] - relocked["period"]) < 8 * lsb(relocked)
    assert all(row["qlock"] for row in rows[relocked["edge"]:]), "a write of the same select restarted the line"


@pytest.mark.parametrize("case, code", [(PRESET_LOW, sl.PRESET_FLOOR), (PRESET_HIGH, 760)], ids=["below", "above"])
def test_preset_start(image, case, code):
    rows = run(image, case)
    start = next(row for row in rows if row["state"] != sl.WAIT)
    assert start["state"] == sl.NEAR and start["code"] == code and start["decisions"] == 0
    # the first decision moves by the near step, or by the coarse step where the line starts outside the near band
    first = rows[start["edge"] + 1]
    assert abs(first["code"] - code) == (sl.COARSE_STEP if first["far"] else sl.NEAR_STEP)
    assert any(row["qlock"] for row in rows)


def test_far_in_track_returns_to_the_minimum(image):
    rows = run(image, JUMP_CASE)
    assert rows[299]["qlock"] == 1
    dropped = next(row["edge"] for row in rows[300:] if not row["qlock"])
    assert rows[dropped]["state"] == sl.COARSE and rows[dropped]["code"] == sl.MINIMUM_DELAY
    assert rows[dropped]["decisions"] == 0 and rows[dropped - 1]["far"] == 0 and rows[dropped]["far"] == 1
    assert any(row["qlock"] for row in rows[dropped:])


def test_disable_returns_to_the_start(image):
    rows = run(image, DISABLE)
    assert rows[299]["qlock"] == 1
    off = [row for row in rows[300:350]]
    assert all(row["state"] == sl.OFF and row["code"] == sl.MINIMUM_DELAY and not row["qlock"] for row in off)
    assert rows[350]["state"] == sl.WAIT and any(row["qlock"] for row in rows[350:600])
    assert rows[600]["state"] == sl.OFF and rows[620]["state"] == sl.WAIT
    assert all(row["code"] == sl.MINIMUM_DELAY for row in rows[600:621])


@pytest.mark.parametrize("case", RANDOM, ids=["latency2", "latency1", "latency3"])
def test_random_events(image, case):
    rows = run(image, case)
    seen = {row["state"] for row in rows}
    assert seen == {sl.OFF, sl.WAIT, sl.COARSE, sl.NEAR, sl.TRACK, sl.HOLD, sl.RESUME}, f"states {seen}"
    assert sum(1 for before, after in zip(rows, rows[1:]) if after["qlock"] and not before["qlock"]) >= 5


def test_copy_catches_a_flipped_decision(image):
    rows = simulate(image, COLD[1])
    near = next(row["edge"] for row in rows if row["state"] == sl.NEAR)
    with pytest.raises(AssertionError):
        replay(COLD[1], rows, changed=near + 3)


def test_parser_rejects_truncated_output():
    with pytest.raises(AssertionError):
        parse("edge 0 late 0 far 1 over 0 lock 0 hold 0 restart 0 enable 1 strobe_enable 1 skip 0 preset 1023 "
              "select 1 state 1 code 1023 range 1 qlock 0 decisions 0 delay 156.250 period 312.500\n")
    with pytest.raises(AssertionError):
        parse("edge 0 late x\ndone\n")


def test_class_matches_the_array_copy():
    strobe = sl.StrobeLogic(strobe_code=300, strobe_skip=1, div_sel=2)
    assert strobe.reset(strobe_code=300, strobe_skip=1, div_sel=2) == dict(code=1023, range=2, qlock=0, state=sl.WAIT,
                                                                           decisions=0)
    first = strobe.rising(0, 0, 0, 1, 0)
    assert first["state"] == sl.NEAR and first["code"] == sl.PRESET_FLOOR
    assert strobe.rising(1, 0, 0, 1, 0)["code"] == sl.PRESET_FLOOR + sl.NEAR_STEP
    assert strobe.rising(1, 0, 0, 1, 0, strobe_enable=0)["state"] == sl.OFF
    with pytest.raises(KeyError):
        sl.StrobeLogic(nostrap=1)


# the whole logic: register map, and the strobe's lock, hold and restart taken from the sequencer
STROBE = 0x10
STROBE_STATUS = 0x14
LOGIC_CASE = dict(cycles=1500, target=600, strobe_code=700, read=STROBE_STATUS,
                  writes=[(400, logic.CONTROL, 0xB), (500, logic.CONTROL, 0x3), (800, STROBE, 0x0),
                          (820, STROBE, (650 << 2) | 3), (1000, STROBE_STATUS, 0x0), (1100, logic.CONTROL, 0x5)])


def logic_replay(case, rows):
    """Replays the strobe copy with its inputs taken from the logic's outputs on the edge before."""
    strobe_enable, skip, code, select, enable = 1, 0, case["strobe_code"], 1, 1
    state = sl.reset_state(enable, strobe_enable, skip, code, select)
    writes = {edge: (address, data) for edge, address, data in case["writes"]}
    lock, pll, restart = 0, logic.ACQUIRE, 0
    for row in rows:
        sl.rising(state, row["late"], row["far"], row["over"], lock, int(pll == logic.HOLD), restart, enable, strobe_enable,
                  skip, code, select)
        for name, index in (("strobe", sl.STATE), ("code", sl.CODE), ("range", sl.RANGE), ("qlock", sl.QLOCK)):
            assert state[index] == row[name], f"edge {row['edge']}: {name} copy {state[index]} rtl {row[name]}"
        restart = 0
        if row["edge"] in writes:
            address, data = writes[row["edge"]]
            assert row["write"] == address, f"edge {row['edge']}: write not seen by the bench"
            if address == logic.CONTROL:
                restart = 1 if ((data >> 4) & 1 or (data >> 1) & 3 != select) else 0
                enable, select = data & 1, (data >> 1) & 3
            elif address == logic.PRESETS:
                restart = 1
            elif address == STROBE:
                strobe_enable, skip, code = data & 1, (data >> 1) & 1, (data >> 2) & 1023
        else:
            assert row["pslverr"] == 0
            if row["edge"] > 0 and row["edge"] + 1 not in writes:
                assert row["prdata"] == sl.status(state), f"edge {row['edge']}: strobe status read"
        lock, pll = row["lock"], row["pll"]
    return rows


def test_logic_registers_and_hookup(logic_image):
    rows = logic_replay(LOGIC_CASE, simulate(logic_image, LOGIC_CASE, LOGIC_LINE, LOGIC_FIELDS))
    locked = next(row["edge"] for row in rows if row["lock"])
    assert all(row["strobe"] == sl.WAIT for row in rows[:locked + 1])
    assert any(row["qlock"] for row in rows[locked:400]), "no qlock before the hold"
    assert rows[401]["pll"] == logic.HOLD and rows[402]["strobe"] == sl.HOLD
    resumed = next(row["edge"] for row in rows[502:] if row["strobe"] == sl.TRACK)
    assert rows[resumed]["lock"] == 1 and all(row["code"] == rows[400]["code"] for row in rows[400:resumed + 1])
    assert rows[801]["strobe"] == sl.OFF and rows[821]["strobe"] == sl.WAIT
    preset = next(row for row in rows[821:] if row["strobe"] != sl.WAIT)
    assert preset["strobe"] == sl.NEAR and preset["code"] == 650
    assert rows[1000]["pslverr"] == 1, "a write to the strobe status was accepted"
    assert rows[1101]["strobe"] == sl.WAIT and rows[1101]["range"] == 2 and rows[1101]["select"] == 2


def test_logic_register_map(logic_image):
    rows = simulate(logic_image, dict(cycles=30, strobe_code=645, strobe_skip=1, read=STROBE), LOGIC_LINE, LOGIC_FIELDS)
    assert all(row["prdata"] == (645 << 2) | 3 and row["pslverr"] == 0 for row in rows[1:])
    for address in (0x18, 0x1C, 0x20):
        rows = simulate(logic_image, dict(cycles=4, read=address), LOGIC_LINE, LOGIC_FIELDS)
        assert all(row["prdata"] == 0 and row["pslverr"] == 1 for row in rows[1:]), f"address {address:#x}"
