import bisect
import pathlib
import subprocess

ROOT = pathlib.Path(__file__).resolve().parents[1]
DECK = ROOT / "tests/cases/cosim_smoke.sp"
LIBRARY = ROOT / "build/rtl/sar_sequencer.so"
WAVES = ROOT / "build/rtl/cosim_smoke.txt"

PERIOD = 500e-9
HALF = 250e-9
CAL_CYCLES = 28
FRAME = 20

SIDES = ("pos", "neg")
WEIGHTS = (4, 2, 1, 1)


class Waves:
    def __init__(self, path):
        lines = path.read_text().split("\n")
        self.names = lines[0].split()
        rows = [[float(x) for x in line.split()] for line in lines[1:] if line.strip()]
        self.columns = {name: [row[k] for row in rows] for k, name in enumerate(self.names)}
        self.time = self.columns["time"]
        self.high = 0.5 * max(self.columns["clk"])

    def value(self, name, t):
        k = bisect.bisect_left(self.time, t)
        k = min(max(k, 1), len(self.time) - 1)
        t0, t1 = self.time[k - 1], self.time[k]
        v0, v1 = self.columns[name][k - 1], self.columns[name][k]
        v = v0 + (v1 - v0) * (t - t0) / (t1 - t0) if t1 > t0 else v1
        return 1 if v > self.high else 0

    def word(self, name, width, t):
        return sum(self.value(f"{name}{k}", t) << k for k in range(width))

    def rising(self, name):
        column = self.columns[name]
        return [self.time[k] for k in range(1, len(column))
                if column[k - 1] <= self.high < column[k]]


def onehot(value, width):
    hits = [k for k in range(width) if value >> k & 1]
    return hits[0] if len(hits) == 1 else None


def trial_level(waves, t):
    # Sum of both sides' weighted tap indices in LSB, None when the lines are illegal
    total = 0
    for side in SIDES:
        index = {}
        for parity, offset in (("even", 0), ("odd", 1)):
            tap = onehot(waves.word(f"{side}_{parity}_tap", 8, t), 8)
            segment = onehot(waves.word(f"{side}_{parity}_seg", 9, t), 9)
            if tap is None or segment is None:
                return None
            index[parity] = 2 * (8 * segment + tap) + offset
        if abs(index["even"] - index["odd"]) != 1:
            return None
        even = waves.word(f"{side}_group_even", 4, t)
        odd = waves.word(f"{side}_group_odd", 4, t)
        if even & odd or (even | odd) != 0b1111:
            return None
        total += sum(w * index["even" if even >> k & 1 else "odd"] for k, w in enumerate(WEIGHTS))
    return total // 2


def groups_off(waves, t):
    return all(waves.word(f"{side}_group_{parity}", 4, t) == 0
               for side in SIDES for parity in ("even", "odd"))


def check(waves):
    failures = []

    def expect(condition, message):
        if not condition:
            failures.append(message)

    edges = waves.rising("clk")
    first = next(k for k, t in enumerate(edges) if waves.value("rst_n", t - 1e-9))
    edges = edges[first:]
    high = lambda k: edges[k] + 0.5 * HALF
    low = lambda k: edges[k] + 1.5 * HALF

    # CALIBRATION
    cal_rise = waves.rising("cal_done")
    expect(len(cal_rise) == 1, "cal_done does not rise once")
    cal_edge = min(range(len(edges)), key=lambda k: abs(edges[k] - cal_rise[0]))
    expect(cal_edge == CAL_CYCLES, f"cal_done at edge {cal_edge}, expected {CAL_CYCLES}")
    strobes = [t for t in waves.rising("strobe") if t < edges[cal_edge]]
    expect(len(strobes) == 9, f"{len(strobes)} calibration strobes, expected 9")
    votes = [waves.value("comp", t + HALF - 5e-9) for t in strobes]
    trim = 0
    for bit, group in ((4, votes[0:1]), (3, votes[1:2]), (2, votes[2:3]),
                       (1, votes[3:6]), (0, votes[6:9])):
        if 2 * sum(group) > len(group):
            trim |= 1 << bit
    expect(waves.word("trim", 5, high(cal_edge)) == trim, f"trim is not {trim}")
    expect(waves.value("trim_half", low(cal_edge - 1)) == 0 and waves.value("trim_half", high(cal_edge)) == 1,
           "trim_half does not rise with cal_done")
    for k in range(cal_edge):
        expect(not waves.value("sample", high(k)) and not waves.value("sample", low(k)),
               f"sample on during calibration at edge {k}")
        expect(waves.word("code", 10, low(k)) == 0 and not waves.value("done", low(k)),
               f"code or done before cal_done at edge {k}")
        expect(trial_level(waves, low(k)) == 512, f"calibration level off 512 at edge {k}")

    # FIRST FRAME
    start = cal_edge
    result = 0
    for phase in range(FRAME):
        k = start + phase
        tracking = phase < 10
        expect(waves.value("sample", high(k)) == (1 if 0 < phase <= 9 else 0),
               f"sample wrong after edge {phase}")
        expect(waves.value("sample", low(k)) == (1 if phase < 9 else 0),
               f"sample wrong after falling edge {phase}")
        expect(waves.value("reset", high(k)) == (1 if phase < 9 else 0), f"reset wrong at edge {phase}")
        expect(waves.value("strobe", high(k)) == 0, f"strobe high after edge {phase}")
        expect(waves.value("strobe", low(k)) == (0 if tracking else 1), f"strobe wrong at edge {phase}")
        if tracking:
            expect(groups_off(waves, high(k)), f"groups on in track at edge {phase}")
            expect(groups_off(waves, edges[k] + 20e-9) or not waves.value("sample", edges[k] + 20e-9),
                   f"sample and groups on together after edge {phase}")
        else:
            bit = 1 << (19 - phase)
            if phase > 10 and not waves.value("comp", edges[k] - 5e-9):
                result |= bit << 1
            level = trial_level(waves, high(k))
            expect(level == (result | bit), f"trial {level} at edge {phase}, expected {result | bit}")
    if not waves.value("comp", edges[start + FRAME] - 5e-9):
        result |= 1
    end = start + FRAME
    expect(waves.value("done", high(end)) == 1 and waves.value("done", high(end + 1)) == 0,
           "done is not a one-cycle pulse")
    code = waves.word("code", 10, high(end))
    expect(code == result, f"code {code}, expected {result}")

    # BREAK BEFORE MAKE
    # Every recorded point, so the end of each frame and the return from en low are seen too.
    groups = [waves.columns[f"{side}_group_{parity}{k}"] for side in SIDES
              for parity in ("even", "odd") for k in range(4)]
    sample = waves.columns["sample"]
    overlaps = [waves.time[k] for k in range(len(waves.time))
                if sample[k] > waves.high and any(group[k] > waves.high for group in groups)]
    expect(not overlaps, f"sample and groups on together at {len(overlaps)} points, first at "
           f"{overlaps[0] if overlaps else 0:g} s")

    # ENABLE LOW
    done = waves.rising("done")
    expect(len(done) == 2, f"{len(done)} done pulses, expected 2")
    for k in range(end + FRAME + 1, len(edges) - 1):
        expect(waves.value("sample", low(k)) and waves.value("reset", low(k))
               and not waves.value("strobe", low(k)), f"not idle in track at edge {k}")

    return failures, cal_edge, trim, code


def test_sequencer_cosim():
    assert LIBRARY.exists(), f"{LIBRARY} is missing, run make sequencer first"
    if WAVES.exists():
        WAVES.unlink()
    run = subprocess.run(["ngspice", "-b", str(DECK)], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0 and WAVES.exists(), run.stdout + run.stderr
    failures, cal_edge, trim, code = check(Waves(WAVES))
    assert not failures, "\n".join(failures)
