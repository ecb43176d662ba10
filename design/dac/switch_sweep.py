import csv
import sys

import kit

# ss_cold: slow MOS, 1.08 V, -20 C
PROCESS, VDD, TEMP, PASSIVES = kit.CORNERS["ss_cold"]
LEVELS = [round(0.3 + 0.05 * k, 2) for k in range(13)]
LENGTHS = [0.13, 0.2, 0.3, 0.4, 0.5, 0.7, 1.0, 1.5, 2.0]

# name: nmos w, l, pmos w, l (um)
CANDIDATES = {
    "tg_a": (2.0, 0.4, 4.0, 0.2),
    "tg_b": (4.0, 0.4, 4.0, 0.2),
    "tg_c": (4.0, 0.5, 6.0, 0.3),
    "tg_d": (6.0, 0.5, 6.0, 0.3),
    "tg_e": (4.0, 1.0, 4.0, 1.0),
    "tg_f": (8.0, 1.0, 8.0, 1.0),
    "tg_g": (3.0, 0.5, 3.0, 0.3),
    "tg_h": (2.0, 0.4, 2.0, 0.2),
    "sample_unit": (2.0, 0.5, 2.0, 0.3),
    "reset_top": (0.15, 0.5, 0.15, 3.0),
}
LEAK_LENGTHS = [0.13, 0.2, 0.3, 0.5, 1.0, 2.0]


def mos(name, kind, drain, gate, source, body, width, length):
    area = width * 0.34
    perimeter = 2 * (width + 0.34)
    return (f"x{name} {drain} {gate} {source} {body} sg13_lv_{kind} w={width}u l={length}u ng=1 "
            f"as={area:.4f}p ad={area:.4f}p ps={perimeter:.3f}u pd={perimeter:.3f}u")


def deck(devices):
    """Each device or gate sits between its own level source and 1 mV below it."""
    lines = ["switch on-resistance", kit.header(PROCESS, PASSIVES, TEMP),
             f"vdd vdd 0 {VDD}", "vss vss 0 0", "vlevel level 0 0.6"]
    for k, (nmos, pmos) in enumerate(devices):
        lines.append(f"vprobe{k} level a{k} 0.001")
        if nmos:
            lines.append(mos(f"n{k}", "nmos", f"a{k}", "vdd", "level", "vss", *nmos))
        if pmos:
            lines.append(mos(f"p{k}", "pmos", f"a{k}", "vss", "level", "vdd", *pmos))
    lines += [".control", "set num_threads=1"]
    for level in LEVELS:
        lines += [f"alter vlevel dc = {level}", "op"]
        tag = f"{int(round(level * 1000))}"
        lines += [f'echo "r{k}_{tag} = $&vprobe{k}#branch"' for k in range(len(devices))]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def resistances(devices):
    values = kit.run(deck(devices))
    return [[abs(0.001 / values[f"r{k}_{int(round(v * 1000))}"]) for v in LEVELS]
            for k in range(len(devices))]


def leak_deck():
    """Off PMOS and NMOS at ff_hot_low, held plate at 1.02 V, far side at 0.75 V."""
    process, vdd, temp, passives = kit.CORNERS["ff_hot_low"]
    lines = ["held plate leakage", kit.header(process, passives, temp),
             f"vdd vdd 0 {vdd}", "vss vss 0 0", "vplate plate 0 1.02", "vfar far 0 0.75"]
    for k, length in enumerate(LEAK_LENGTHS):
        lines.append(f"vp{k} plate p{k} 0")
        lines.append(mos(f"p{k}", "pmos", f"p{k}", "vdd", "far", "vdd", 1.0, length))
        lines.append(f"vn{k} plate q{k} 0")
        lines.append(mos(f"n{k}", "nmos", f"q{k}", "vss", "far", "vss", 1.0, length))
    lines += [".control", "set num_threads=1", "op"]
    for k in range(len(LEAK_LENGTHS)):
        lines += [f'echo "p{k} = $&vp{k}#branch"', f'echo "n{k} = $&vn{k}#branch"']
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def main(device_path, gate_path, leak_path="leak_off.csv"):
    devices = [((1.0, length), None) for length in LENGTHS]
    devices += [(None, (1.0, length)) for length in LENGTHS]
    table = resistances(devices)
    with open(device_path, "w", newline="") as handle:
        handle.write("# made by design/dac/switch_sweep.py, ss_cold, W = 1 um, ohm\n")
        writer = csv.writer(handle)
        writer.writerow(["kind", "l_um"] + [f"r_{v}" for v in LEVELS])
        for k, length in enumerate(LENGTHS):
            writer.writerow(["nmos", length] + [round(r) for r in table[k]])
        for k, length in enumerate(LENGTHS):
            writer.writerow(["pmos", length] + [round(r) for r in table[len(LENGTHS) + k]])

    names = list(CANDIDATES)
    table = resistances([((w_n, l_n), (w_p, l_p))
                         for w_n, l_n, w_p, l_p in (CANDIDATES[n] for n in names)])
    with open(gate_path, "w", newline="") as handle:
        handle.write("# made by design/dac/switch_sweep.py, ss_cold, ohm\n")
        writer = csv.writer(handle)
        writer.writerow(["name", "wn_um", "ln_um", "wp_um", "lp_um"]
                        + [f"r_{v}" for v in LEVELS] + ["r_max", "r_spread"])
        for name, row in zip(names, table):
            writer.writerow([name, *CANDIDATES[name]] + [round(r) for r in row]
                            + [round(max(row)), round(max(row) - min(row))])

    values = kit.run(leak_deck())
    with open(leak_path, "w", newline="") as handle:
        handle.write("# made by design/dac/switch_sweep.py, ff_hot_low, W = 1 um, 1.02 V to 0.75 V\n")
        writer = csv.writer(handle)
        writer.writerow(["l_um", "pmos_pa", "nmos_pa"])
        for k, length in enumerate(LEAK_LENGTHS):
            writer.writerow([length, round(values[f"p{k}"] * 1e12, 2),
                             round(values[f"n{k}"] * 1e12, 2)])


if __name__ == "__main__":
    main(*(sys.argv[1:4] if len(sys.argv) > 3 else ("device_ron.csv", "switch_ron.csv")))
