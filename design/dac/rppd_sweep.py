import csv
import statistics
import sys

import kit

CANDIDATES = [(2.0, 3.0), (2.5, 3.6), (2.8, 4.0), (2.8, 4.2), (3.0, 4.4), (3.5, 5.2), (6.0, 4.4), (6.0, 4.2), (6.6, 4.0)]
SAMPLES = 400


def deck(width, length, passives, count, mismatch):
    lines = ["rppd unit", kit.header(passives=passives, mismatch=mismatch)]
    for k in range(count):
        lines.append(f"v{k} a{k} 0 1")
        lines.append(f"xr{k} a{k} 0 0 rppd w={width}u l={length}u b=0")
    lines += [".control", "set num_threads=1", "setseed 11", "op"]
    lines += [f'echo "r{k} = $&v{k}#branch"' for k in range(count)]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistance(values, count):
    return [-1.0 / values[f"r{k}"] for k in range(count)]


def main(path):
    with open(path, "w", newline="") as handle:
        handle.write("# made by design/dac/rppd_sweep.py\n")
        table = csv.writer(handle)
        table.writerow(["w_um", "l_um", "area_um2", "r_typ_ohm", "r_wcs_ohm", "r_bcs_ohm",
                        "sigma_pct"])
        for width, length in CANDIDATES:
            nominal = {p: resistance(kit.run(deck(width, length, p, 1, False)), 1)[0]
                       for p in ("typ", "wcs", "bcs")}
            draws = resistance(kit.run(deck(width, length, "typ", SAMPLES, True)), SAMPLES)
            sigma = 100 * statistics.stdev(draws) / statistics.mean(draws)
            table.writerow([width, length, round(width * length, 2), round(nominal["typ"], 1),
                            round(nominal["wcs"], 1), round(nominal["bcs"], 1), round(sigma, 3)])


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "rppd_unit.csv")
