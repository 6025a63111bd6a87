import re
import shutil
import subprocess
from pathlib import Path

import numpy as np
import pytest

from wootick import logic

ROOT = Path(__file__).resolve().parents[1]
RTL = sorted((ROOT / "rtl").glob("wootick_*.sv"))
BENCH = ROOT / "tests" / "tb" / "tb_logic_copy.sv"
FIELDS = ["edge", "early", "count", "captured", "half", "half_captured", "hold", "write", "write_data", "state", "band",
          "dac", "acc", "fast", "en", "lock", "weight", "error", "miss", "loss", "status", "prdata"]
LINE = re.compile(r"edge (\d+) early (\d) count (\d+) captured (\d+) half (\d+) half_captured (\d+) hold (\d) "
                  r"write (-?\d+) (\d+) state (\d) band (\d) "
                  r"dac (\d+) acc (\d+) fast (\d) en (\d) lock (\d) weight (\d+) error (\d) miss (\d) loss (\d+) "
                  r"status (\d+) prdata (\d+)$")
COMPARED = {"state": logic.STATE, "band": logic.BAND, "dac": logic.DAC_CODE, "acc": logic.ACC, "fast": logic.FAST,
            "en": logic.EN, "lock": logic.LOCK, "weight": logic.WEIGHT_EXP, "error": logic.ERROR, "miss": logic.HOLD_MISS,
            "loss": logic.LOSS_COUNT}

# cold start at 8 for band 4 code 600, then hold with a miss, a slip in lock and a change to 10
COLD = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
            plant=dict(cycles=6500, seed=11, flip=10, base=4.173, hold_from=2200, hold_to=3600, extra_at=2900,
                       slip_at=4700),
            writes=[(5600, logic.CONTROL, 0x5)])
# the transistor loop's start, then gains, hold by register, presets, enable off and on
SKIP = dict(straps=dict(skip=1, band=4, code=590, weight=5, adapt_off=12, ki=1, kr=6, select=1),
            plant=dict(cycles=3600, seed=5, flip=10, base=4.173),
            writes=[(700, logic.GAINS, 0x52), (1500, logic.CONTROL, 0xB), (1900, logic.CONTROL, 0x3),
                    (2300, logic.PRESETS, (1 << 25) | (5 << 13) | (4 << 10) | 610), (2900, logic.CONTROL, 0x2),
                    (3000, logic.CONTROL, 0x3)])
# targets inside band 0 below code 256 with hold asked during search, and inside band 7 above code 768
# with a presets write during the step
BAND_0 = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
              plant=dict(cycles=1200, seed=7, flip=10, base=7.74, hold_from=100, hold_to=700), writes=[])
BAND_7 = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
              plant=dict(cycles=1300, seed=8, flip=10, base=2.659), writes=[(300, logic.PRESETS, 0xC0A00)])
# targets above band 7 code 1023 and below band 0 code 0
HIGH = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
            plant=dict(cycles=700, seed=3, flip=10, base=1.6), writes=[])
LOW = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
           plant=dict(cycles=700, seed=4, flip=10, base=9.5), writes=[])
# a bias that starts fast or slow misleads the search, and the step then retries in the next band:
# once up from a count far beyond code 1023, twice down from results beyond code 0, and down to the
# limit with a third result near code 0 taken as it stands
RETRY_UP = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                plant=dict(cycles=1000, seed=9, flip=10, base=4.173, sag=-0.2556, sag_cycles=100), writes=[])
RETRY_TWICE = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                   plant=dict(cycles=1000, seed=9, flip=10, base=4.173, sag=0.719, sag_cycles=150), writes=[])
RETRY_LIMIT = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                   plant=dict(cycles=900, seed=9, flip=10, base=4.173, sag=0.89, sag_cycles=120), writes=[])
# a slow bias that leaves the step result at band 6 code 23, inside the band
NEAR_RAIL = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                 plant=dict(cycles=700, seed=9, flip=10, base=4.173, sag=0.6817, sag_cycles=100), writes=[])
# targets near code 2 of band 0 and code 1017 of band 7, whose step results fall beyond the rail
RAIL_0 = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
              plant=dict(cycles=1000, seed=2, flip=10, base=7.997), writes=[])
RAIL_7 = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
              plant=dict(cycles=1000, seed=2, flip=10, base=2.6021), writes=[])
# watchdog: decisions forced down hold acc on code 0 of band 5 until it steps again in band 4 and locks;
# runs of 16 keep w high until the 1024-cycle timeout moves the band and a second timeout fails; a target
# 0.4 % above band 7's top passes the range check and ends in fail
WATCH_RAIL = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                  plant=dict(cycles=1300, seed=7, flip=10, base=3.903, runs_from=274, runs_to=734, runs=100000,
                             runs_first=1), writes=[])
WATCH_TIMEOUT = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                     plant=dict(cycles=2700, seed=7, flip=10, base=3.903, runs_from=274, runs=16, runs_first=1),
                     writes=[])
# decisions forced down until the watchdog moves from band 5 to band 4, lock, a hold by the pin, then decisions
# forced down again after the release until acc rests on code 0 of band 4
WATCH_HOLD = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                  plant=dict(cycles=2700, seed=7, flip=10, base=3.903, runs_from=274, runs_to=734, runs=100000,
                             runs_first=1, hold_from=1400, hold_to=1800, again_from=1803, again_to=2700), writes=[])
WATCH_TOP = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                 plant=dict(cycles=1400, seed=3, flip=10, base=2.5885), writes=[])
# extra divided edges in the first settled window, then control.enable off and on after lock, and a restart
# during the bias wait
FALSE_LOCK = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                  plant=dict(cycles=1500, seed=11, flip=10, base=4.173, extra_at=360),
                  writes=[(900, logic.CONTROL, 0x2), (1000, logic.CONTROL, 0x3), (1030, logic.CONTROL, 0x13)])
# runs of five and of four equal decisions in track hold phase, counts and acc
RUNS_OF_FIVE = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
             plant=dict(cycles=1400, seed=11, flip=3, base=4.173, runs_from=800, runs=5), writes=[])
RUNS_OF_FOUR = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
              plant=dict(cycles=1400, seed=11, flip=3, base=4.173, runs_from=800, runs=4), writes=[])
# both gain registers written to 15 in track, so acc swings far within a window
GAINS_HIGH = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
                  plant=dict(cycles=1200, seed=11, flip=10, base=4.173), writes=[(900, logic.GAINS, 0xFF)])
# a long settled loop with one decision in twenty flipped
SETTLED = dict(straps=dict(skip=0, band=3, code=512, weight=5, adapt_off=0, ki=1, kr=6, select=1),
               plant=dict(cycles=8000, seed=13, flip=5, base=4.173), writes=[])

def parse(text):
    rows = []
    finished = False
    for line in text.splitlines():
        line = line.strip()
        if line == "done":
            finished = True
            continue
        match = LINE.match(line)
        if match:
            rows.append(dict(zip(FIELDS, map(int, match.groups()))))
        elif line.startswith("edge"):
            raise AssertionError(f"unparsed bench line: {line}")
    assert finished, "logic testbench did not finish"
    assert rows and [row["edge"] for row in rows] == list(range(len(rows))), "logic testbench skipped an edge"
    return rows


@pytest.fixture(scope="module")
def image(tmp_path_factory):
    compiler = shutil.which("iverilog")
    runner = shutil.which("vvp")
    assert compiler and runner, "Icarus Verilog (iverilog, vvp) is required"
    path = tmp_path_factory.mktemp("logic") / "tb_logic_copy.vvp"
    subprocess.run([compiler, "-g2012", "-o", str(path), *map(str, RTL), str(BENCH)], check=True)
    return path


def simulate(image, case):
    arguments = [f"+{name}={value}" for name, value in {**case["straps"], **case["plant"]}.items()]
    arguments += [f"+write{index}={edge},{address:x},{data:x}" for index, (edge, address, data) in enumerate(case["writes"])]
    result = subprocess.run(["vvp", "-n", str(image), *arguments], check=True, capture_output=True, text=True, timeout=120)
    return parse(result.stdout)


def replay(case, rows, slewing=None, probe=None):
    straps = dict(case["straps"])
    straps["div_sel"] = straps.pop("select")
    regs = logic.registers(**straps)
    state = logic.reset(regs)
    writes = {edge: (address, data) for edge, address, data in case["writes"]}
    for row in rows:
        assert row["count"] == row["captured"], f"edge {row['edge']}: gray capture read {row['captured']}, {row['count']} edges"
        assert row["half"] == row["half_captured"], \
            f"edge {row['edge']}: half-rate capture read {row['half_captured']}, {row['half']} edges"
        logic.rising(state, regs, row["early"], row["count"], row["half"], row["hold"])
        if row["edge"] in writes:
            assert row["write"] == writes[row["edge"]][0], f"edge {row['edge']}: write not seen by the bench"
            logic.write(state, regs, *writes[row["edge"]])
        for name, index in COMPARED.items():
            assert state[index] == row[name], f"edge {row['edge']}: {name} copy {state[index]} rtl {row[name]}"
        assert logic.status(state) == row["status"], f"edge {row['edge']}: status"
        if slewing is not None:
            slewing.append((int(state[logic.SLEWING]), int(state[logic.WEIGHT_EXP])))
        if probe is not None:
            probe.append(state.copy())
        # the bench reads status whenever the bus carries no write
        if row["edge"] > 0 and row["edge"] not in writes and row["edge"] + 1 not in writes:
            assert row["prdata"] == row["status"], f"edge {row['edge']}: status read"
    fast = [row["fast"] for row in rows]
    assert fast == expected_fast(rows), "fast differs from off, bias, search and the settling of each step"
    return rows


def expected_fast(rows):
    expected = []
    entry = None
    for row in rows:
        if row["state"] != logic.STEP:
            entry = None
        elif entry is None:
            entry = row["edge"]
        settling = entry is not None and row["edge"] - entry < logic.SETTLE_EDGES
        expected.append(1 if row["state"] in (logic.OFF, logic.BIAS, logic.SEARCH) or settling else 0)
    return expected


def states(rows):
    return [row["state"] for row in rows]


def test_cold_start_hold_slip_and_divider_write(image):
    rows = replay(COLD, simulate(image, COLD))
    visited = states(rows)
    for state in (logic.BIAS, logic.SEARCH, logic.STEP, logic.ACQUIRE, logic.TRACK, logic.HOLD):
        assert state in visited, f"state {state} never reached"
    assert rows[-1]["loss"] >= 1, "no loss of lock"
    assert any(row["miss"] for row in rows), "no hold count miss"
    write = COLD["writes"][0][0]
    assert rows[write + 1]["state"] == logic.SEARCH and rows[write + 1]["fast"] == 1, "divider write did not restart"
    assert any(row["lock"] for row in rows[:2200]), "no lock before hold"
    entry = next(row["edge"] for row in rows if row["state"] == logic.STEP)
    assert all(row["fast"] == 1 for row in rows[entry:entry + 11]), "fast fell on the last band change of the search"
    assert rows[entry + 11]["state"] == logic.STEP and rows[entry + 11]["fast"] == 0
    held = [row for row in rows if row["state"] == logic.HOLD]
    assert len({(row["acc"], row["band"]) for row in held}) == 1, "acc or band moved in hold"


def test_preset_start_and_register_writes(image):
    rows = replay(SKIP, simulate(image, SKIP))
    first = rows[0]
    assert first["state"] == logic.ACQUIRE and first["fast"] == 0 and first["band"] == 4
    assert [row["weight"] for row in rows[:12]] == [5] * 12, "adaptation was not off for 12 decisions"
    assert any(row["lock"] for row in rows[:1500]), "no lock from the preset start"
    assert rows[1503]["state"] == logic.HOLD, "control.hold did not hold"

    # enable written low at 2900 and high at 3000 with the skip bit of the presets written at 2300
    assert [row["en"] for row in rows[2899:2901]] == [1, 0] and [row["en"] for row in rows[2999:3001]] == [0, 1]
    off = [row for row in rows[2901:3001] if row["state"] == logic.OFF]
    assert len(off) == 100 and all(row["fast"] == 1 and row["lock"] == 0 for row in off)
    bias = [row["edge"] for row in rows[3000:] if row["state"] == logic.BIAS]
    assert bias == list(range(3001, 3001 + logic.BIAS_CYCLES)), "the preset start through enable skipped the bias wait"
    assert all(rows[edge]["fast"] == 1 and rows[edge]["band"] == 4 and rows[edge]["dac"] in (610, 611) for edge in bias)
    entry = rows[bias[-1] + 1]
    assert entry["state"] == logic.ACQUIRE and entry["fast"] == 0 and entry["acc"] == 610 * 256
    assert any(row["lock"] for row in rows[entry["edge"]:]), "no lock after the preset start through enable"


def test_band_0_and_band_7_targets(image):
    rows = replay(BAND_0, simulate(image, BAND_0))
    stepped = [row for row in rows if row["state"] == logic.STEP]
    assert stepped[0]["band"] == 0 and stepped[0]["dac"] == 0, "no range check at band 0 code 0"
    entry = next(row for row in rows if row["state"] == logic.ACQUIRE)
    assert entry["dac"] < 256, "step did not go below code 256"
    assert rows[entry["edge"] + 3]["state"] == logic.HOLD, "hold asked during search was not taken"

    rows = replay(BAND_7, simulate(image, BAND_7))
    assert rows[301]["state"] == logic.SEARCH, "presets write did not restart the step"
    entry = next(row for row in rows if row["state"] == logic.ACQUIRE)
    assert entry["band"] == 7 and entry["dac"] > 768 and not any(row["error"] for row in rows)


@pytest.mark.parametrize("case", [HIGH, LOW], ids=["above_band_7", "below_band_0"])
def test_calibration_failure(image, case):
    rows = replay(case, simulate(image, case))
    assert rows[-1]["state"] == logic.FAIL and rows[-1]["error"] == 1
    assert not any(row["lock"] for row in rows)


def test_copy_catches_a_changed_gain(image):
    rows = simulate(image, SKIP)[:400]
    changed = dict(SKIP, straps=dict(SKIP["straps"], kr=5))
    with pytest.raises(AssertionError):
        replay(changed, rows)


def test_parser_rejects_truncated_output():
    with pytest.raises(AssertionError):
        parse("edge 0 early 0 count 0 captured 0 half 0 half_captured 0 hold 0 write -1 0 state 1 band 3 dac 512 "
              "acc 131072 fast 1 en 1 lock 0 weight 5 error 0 miss 0 loss 0 status 0 prdata 0\n")
    with pytest.raises(AssertionError):
        parse("edge 0 early 0 count x\ndone\n")


def test_reset_state_without_jit_arrays():
    regs = logic.registers(preset_skip=1, preset_code=700, preset_band=2)
    state = logic.reset(regs)
    assert state.dtype == np.int64 and state[logic.STATE] == logic.ACQUIRE
    assert state[logic.ACC] == 700 * 256 and state[logic.BAND] == 2 and state[logic.FAST] == 0
    with pytest.raises(KeyError):
        logic.registers(nofield=1)


def retries(rows):
    """Band moves from the frequency step back to search, and the rows where each begins."""
    moves = []
    for before, after in zip(rows, rows[1:]):
        if before["state"] == logic.STEP and after["state"] == logic.SEARCH:
            moves.append((after["edge"], after["band"] - before["band"]))
    return moves


def test_retry_up_after_a_count_beyond_the_band(image):
    rows = replay(RETRY_UP, simulate(image, RETRY_UP))
    moves = retries(rows)
    assert [move for _, move in moves] == [1], f"retries {moves}"
    edge = moves[0][0]
    settle = rows[edge:edge + 11]
    assert all(row["state"] == logic.SEARCH and row["fast"] == 1 for row in settle), "fast not high for the band change"
    stepping = rows[edge + 11:edge + 22]
    assert all(row["state"] == logic.STEP and row["fast"] == 1 for row in stepping), "fast fell before the first count"
    assert rows[edge + 22]["state"] == logic.STEP and rows[edge + 22]["fast"] == 0
    assert any(row["lock"] for row in rows) and not any(row["error"] for row in rows)


def test_retry_twice_down(image):
    rows = replay(RETRY_TWICE, simulate(image, RETRY_TWICE))
    assert [move for _, move in retries(rows)] == [-1, -1]
    assert any(row["state"] == logic.ACQUIRE for row in rows) and not any(row["error"] for row in rows)


def test_retry_limit(image):
    rows = replay(RETRY_LIMIT, simulate(image, RETRY_LIMIT))
    assert [move for _, move in retries(rows)] == [-1, -1]
    entry = next(row for row in rows if row["state"] == logic.ACQUIRE)
    assert entry["acc"] < 70 * 256, "third result was not near code 0"


def test_result_near_a_rail_stands(image):
    rows = replay(NEAR_RAIL, simulate(image, NEAR_RAIL))
    assert retries(rows) == []
    entry = next(row for row in rows if row["state"] == logic.ACQUIRE)
    assert entry["band"] == 6 and 0 < entry["acc"] < 70 * 256, f"entry band {entry['band']} acc {entry['acc']}"


@pytest.mark.parametrize("case, band, acc", [(RAIL_0, 0, 0), (RAIL_7, 7, logic.CODE_MAX)], ids=["band_0", "band_7"])
def test_result_beyond_the_end_rail_acquires(image, case, band, acc):
    rows = replay(case, simulate(image, case))
    assert retries(rows) == []
    entry = next(row for row in rows if row["state"] == logic.ACQUIRE)
    assert entry["band"] == band and entry["acc"] == acc, f"entry band {entry['band']} acc {entry['acc']}"
    assert any(row["lock"] for row in rows) and not any(row["error"] for row in rows)


def test_slew_outlasts_the_first_sign_change(image):
    slewing = []
    replay(COLD, simulate(image, COLD), slewing)
    after_change = [index for index in range(1, len(slewing))
                    if slewing[index][0] and slewing[index - 1][0] and slewing[index][1] < slewing[index - 1][1]]
    assert after_change, "slew ended at its first sign change"
    ends = [index for index in range(1, len(slewing)) if slewing[index - 1][0] and not slewing[index][0]]
    assert ends and all(slewing[index][1] == logic.SLEW_LAST - 1 for index in ends), f"slew ends {ends}"


def test_watchdog_moves_a_band_from_a_rail(image):
    rows = replay(WATCH_RAIL, simulate(image, WATCH_RAIL))
    moves = [(before["band"], after["band"]) for before, after in zip(rows, rows[1:])
             if before["state"] == logic.ACQUIRE and after["state"] == logic.SEARCH]
    assert moves == [(5, 4)], f"watchdog moves {moves}"
    resting = next(row for row in rows if row["state"] == logic.ACQUIRE)["edge"]
    moved = next(row["edge"] for row in rows[resting:] if row["state"] == logic.SEARCH)
    assert rows[moved - 1]["acc"] == 0 and moved - resting > logic.RAIL_LAST
    assert any(row["lock"] for row in rows[moved:]) and not any(row["error"] for row in rows)


def test_watchdog_timeout_moves_once_then_fails(image):
    rows = replay(WATCH_TIMEOUT, simulate(image, WATCH_TIMEOUT))
    entries = [row["edge"] for before, row in zip(rows, rows[1:])
               if row["state"] == logic.ACQUIRE and before["state"] != logic.ACQUIRE]
    assert len(entries) == 2, f"acquisitions at {entries}"
    assert rows[entries[0] + logic.WATCH_LAST + 1]["state"] == logic.SEARCH
    assert rows[entries[1] + logic.WATCH_LAST + 1]["state"] == logic.FAIL
    assert rows[-1]["state"] == logic.FAIL and rows[-1]["error"] == 1 and not any(row["lock"] for row in rows)


def test_hold_release_renews_the_watchdog_allowance(image):
    rows = replay(WATCH_HOLD, simulate(image, WATCH_HOLD))
    moves = [(before["band"], after["band"]) for before, after in zip(rows, rows[1:])
             if before["state"] == logic.ACQUIRE and after["state"] == logic.SEARCH]
    assert moves == [(5, 4), (4, 3)], f"watchdog moves {moves}"
    locked = [row["edge"] for row in rows if row["lock"]]
    release = WATCH_HOLD["plant"]["hold_to"]
    assert locked and locked[0] < WATCH_HOLD["plant"]["hold_from"], "no lock after the first move"
    assert any(row["state"] == logic.HOLD for row in rows[:release + 3])
    moved = next(row["edge"] for row in rows[release:] if row["state"] == logic.SEARCH)
    assert rows[moved - 1]["state"] == logic.ACQUIRE and rows[moved - 1]["acc"] == 0 and rows[moved - 1]["error"] == 0
    assert rows[moved]["band"] == 3 and rows[moved]["error"] == 0, "the second rail event failed at once"


def test_target_beyond_band_7_passes_the_range_check_and_fails(image):
    rows = replay(WATCH_TOP, simulate(image, WATCH_TOP))
    assert any(row["state"] == logic.ACQUIRE and row["band"] == 7 for row in rows), "range check failed the target"
    assert rows[-1]["state"] == logic.FAIL and rows[-1]["error"] == 1 and not any(row["lock"] for row in rows)


def test_false_lock_searches_again_and_enable_waits_the_bias(image):
    rows = replay(FALSE_LOCK, simulate(image, FALSE_LOCK))
    first = next(row["edge"] for row in rows if row["state"] == logic.ACQUIRE)
    again = next(row["edge"] for row in rows[first:] if row["state"] != logic.ACQUIRE)
    assert rows[again]["state"] == logic.SEARCH and not any(row["lock"] for row in rows[:again])
    assert any(row["lock"] for row in rows[again:900])

    # enable written low at 900 and high at 1000, restart written at 1030
    assert rows[902]["state"] == logic.OFF and rows[902]["fast"] == 1 and rows[902]["en"] == 0
    assert all(row["en"] == 0 for row in rows[900:1000]) and rows[1000]["en"] == 1
    bias = [row["edge"] for row in rows[1000:] if row["state"] == logic.BIAS]
    assert bias == list(range(1001, 1001 + logic.BIAS_CYCLES)), "the restart cut the bias wait short"
    assert all(rows[edge]["fast"] == 1 for edge in bias) and rows[bias[-1] + 1]["state"] == logic.SEARCH
    assert any(row["lock"] for row in rows[bias[-1]:])


# listed miss: in this plant every decision is flipped with a 10 % chance whatever the phase error, so an
# acquisition can settle into a slipping lock that one 64-cycle window passes and the next one drops. seed 11
# ends with two losses since the ninth equal sign doubles w, and 22 of seeds 1 to 40 lose lock with either
# run length
@pytest.mark.xfail(strict=True, reason="listed in signoff/pending as false-lock-relock")
def test_false_lock_relock_holds(image):
    rows = replay(FALSE_LOCK, simulate(image, FALSE_LOCK))
    assert rows[-1]["loss"] == 0


@pytest.mark.parametrize("case", [RUNS_OF_FIVE, RUNS_OF_FOUR], ids=["five", "four"])
def test_runs_of_equal_decisions_keep_lock(image, case):
    """Long runs of equal decisions alone no longer drop lock, since track judges only counts and the swing of acc."""
    copies = []
    rows = replay(case, simulate(image, case), probe=copies)
    start = case["plant"]["runs_from"]
    assert rows[start]["lock"] == 1 and rows[start]["state"] == logic.TRACK, "not locked when the runs begin"
    assert all(row["lock"] == 1 for row in rows[start:]) and rows[-1]["loss"] == 0
    widest = max(window_swing(copies[edge]) for edge in range(start, len(rows)))
    assert widest <= logic.SWING_LAST // 4, f"acc swung by {widest} lsb in a window"


def window_swing(state):
    """Swing of acc's integer part over the lock window so far, as the sequencer judges it on the next edge."""
    code = state[logic.ACC] >> 8
    return max(code, state[logic.ACC_HIGH]) - min(code, state[logic.ACC_LOW])


def test_acc_swing_drops_lock(image):
    copies = []
    rows = replay(GAINS_HIGH, simulate(image, GAINS_HIGH), probe=copies)
    write = GAINS_HIGH["writes"][0][0]
    assert rows[write]["lock"] == 1 and rows[write]["state"] == logic.TRACK, "not locked at the gain write"
    fell = next(row["edge"] for row in rows[write:] if not row["lock"])
    assert fell - write <= 8 and rows[fell]["state"] == logic.SEARCH and rows[fell]["loss"] == rows[write]["loss"] + 1
    before = copies[fell - 1]
    assert window_swing(before) > logic.SWING_LAST, "lock fell without the swing"
    assert before[logic.TIMER] != logic.LOCK_COUNT - 1, "lock fell on a count"


def test_settled_loop_keeps_lock(image):
    copies = []
    rows = replay(SETTLED, simulate(image, SETTLED), probe=copies)
    first = next(row["edge"] for row in rows if row["lock"])
    assert all(row["lock"] == 1 for row in rows[first:]) and rows[-1]["loss"] == 0
    widest = max(window_swing(copies[edge]) for edge in range(first, len(rows)))
    assert widest <= logic.SWING_LAST // 4, f"acc swung by {widest} lsb in a window"


def test_weight_holds_over_the_opening_decisions(image):
    """A calibrated acquisition keeps w_max over its opening decisions whatever their signs, and halves it on a
    sign change after them."""
    changed = 0
    for case in (COLD, BAND_7, RAIL_0, RAIL_7, FALSE_LOCK, GAINS_HIGH, SETTLED):
        probe = []
        rows = replay(case, simulate(image, case), probe=probe)
        entry = next(row["edge"] for row in rows if row["state"] == logic.ACQUIRE)
        span = range(entry, entry + logic.OPENING_DECISIONS)
        weights = [int(probe[edge][logic.WEIGHT_EXP]) for edge in span]
        assert weights == [logic.ACQUIRE_WEIGHT] * logic.OPENING_DECISIONS, f"weights {weights}"
        signs = [rows[edge]["early"] for edge in span]
        changed += any(first != second for first, second in zip(signs, signs[1:]))
    assert changed, "no case changed sign over its opening decisions"
