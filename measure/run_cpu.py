import argparse
import re
import sys
from pathlib import Path

FIGURE = re.compile(r"^cpu_seconds\s*=\s*(\S+)\s*$", re.M)
LOGS = ("run.log", "command.log")


class CpuError(ValueError):
    pass


def run_seconds(log):
    """The last cpu_seconds a run printed, or None where it printed none."""
    found = FIGURE.findall(Path(log).read_text(errors="replace"))
    if not found:
        return None
    try:
        seconds = float(found[-1])
    except ValueError:
        raise CpuError(f"{log}: cpu_seconds is '{found[-1]}', no number") from None
    if not seconds >= 0:
        raise CpuError(f"{log}: cpu_seconds is {seconds}")
    return seconds


def bench_runs(spec):
    """{bench: [seconds or None for each run]} from signoff's spec folder, one folder a run."""
    benches = {}
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for point in sorted(path for path in bench.iterdir() if path.is_dir()):
            logs = [point / name for name in LOGS if (point / name).exists()]
            if logs:
                benches.setdefault(bench.name, []).append(run_seconds(logs[0]))
    if not benches:
        raise CpuError(f"{spec}: no run logs")
    return benches


def table(benches):
    lines = ["| Bench | Runs | CPU s a run, largest | Total CPU s |", "|---|---|---|---|"]
    total = 0.0
    for name, seconds in benches.items():
        known = [value for value in seconds if value is not None]
        missing = len(seconds) - len(known)
        share = sum(known)
        total += share
        largest = f"{max(known):.0f}" if known else "none printed"
        note = f", {missing} of {len(seconds)} printed none" if missing else ""
        lines.append(f"| {name} | {len(seconds)} | {largest} | {share:.0f}{note} |")
    lines.append(f"| all | {sum(map(len, benches.values()))} | | {total:.0f} |")
    return "\n".join(lines)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", nargs="+", type=Path, help="spec folders of signoff runs")
    arguments = parser.parse_args()
    status = 0
    for spec in arguments.spec:
        print(f"CPU by bench in {spec}")
        try:
            print(table(bench_runs(spec)))
        except (CpuError, OSError) as error:
            print(f"no CPU table: {error}")
            status = 1
    return status


if __name__ == "__main__":
    sys.exit(main())
