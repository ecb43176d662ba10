import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = Path(__file__).parent / "cases"


# BENCH CONTROL ON A SYNTHETIC CIRCUIT
def control(bench):
    # signoff puts the project's root for $ROOT
    text = (ROOT / "benches" / bench).read_text().replace("$ROOT", str(ROOT))
    return text[text.index(".control"):text.index(".endc") + len(".endc")]


def run(tmp_path, case, bench, **parameters):
    lines = [f".param {name}={value}" for name, value in parameters.items()]
    netlist = (CASES / case).read_text()
    deck = tmp_path / "deck.sp"
    deck.write_text(netlist + "\n" + "\n".join(lines) + "\n" + control(bench) + "\n.end\n")
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=tmp_path, capture_output=True, text=True)
    figures = {}
    for name, value in re.findall(r"^(\w+) = (\S+)$", result.stdout, flags=re.M):
        figures[name] = float(value)
    return result.returncode, figures


# TRACKING
def tracking(tmp_path, pos, neg, step_neg="5m"):
    return run(tmp_path, "tracking_levels.sp", "tracking.sp", step_neg=step_neg,
               pos_low=pos[0], pos_high=pos[1], neg_low=neg[0], neg_high=neg[1])


def test_tracking_takes_each_side_on_its_own(tmp_path):
    # Over both sides at once the change would read 11 ns.
    code, figures = tracking(tmp_path, ("100n", "102n"), ("110n", "111n"))
    assert code == 0
    assert figures["delta_tau_ns"] == pytest.approx(2.0, abs=0.05)
    assert figures["side_difference_ns"] == pytest.approx(10.0, abs=0.05)


def test_tracking_worse_side_in_either_order(tmp_path):
    code, figures = tracking(tmp_path, ("100n", "101n"), ("110n", "112n"))
    assert code == 0
    assert figures["delta_tau_ns"] == pytest.approx(2.0, abs=0.05)


def test_tracking_side_without_a_step_fails(tmp_path):
    code, figures = tracking(tmp_path, ("100n", "102n"), ("110n", "111n"), step_neg=0)
    assert code != 0
    assert "delta_tau_ns" not in figures


# DROOP
def droop(tmp_path, hold, conversion, stop="1"):
    return run(tmp_path, "droop_plates.sp", "droop.sp", stop=stop,
               hold_pos=hold[0], hold_neg=hold[1], conversion_pos=conversion[0], conversion_neg=conversion[1])


def test_droop_reads_the_plate_difference(tmp_path):
    # The worse plate alone would read 0.3 mV.
    code, figures = droop(tmp_path, ("0.1m", "-0.3m"), ("0.02m", "-0.04m"))
    assert code == 0
    assert figures["top_mv"] == pytest.approx(0.4, abs=1e-4)
    assert figures["conversion_mv"] == pytest.approx(0.06, abs=1e-4)


def test_droop_in_either_direction(tmp_path):
    code, figures = droop(tmp_path, ("-0.3m", "0.1m"), ("-0.04m", "0.02m"))
    assert code == 0
    assert figures["top_mv"] == pytest.approx(0.4, abs=1e-4)
    assert figures["conversion_mv"] == pytest.approx(0.06, abs=1e-4)


def test_droop_transient_cut_short_fails(tmp_path):
    code, figures = droop(tmp_path, ("0.1m", "-0.3m"), ("0.02m", "-0.04m"), stop="10u")
    assert code != 0
    assert "top_mv" not in figures
