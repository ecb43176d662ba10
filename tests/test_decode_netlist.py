import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[1]
TOP = ROOT / "spice/sar_adc.sp"
MUX = ROOT / "spice/tap_mux.sp"
COSIM = ROOT / "tests/cases/cosim_smoke.sp"

TAPS = 129
# Ladder node that tap index i reaches on each side
LADDER = {"pos": lambda i: f"ladder_p{64 + i}", "neg": lambda i: f"ladder_n{192 - i}"}


def logical_lines(path):
    lines = []
    for line in path.read_text().splitlines():
        line = line.split(";")[0].split(" $ ")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    return lines


def subckt(path, name):
    ports, devices, inside = None, [], False
    for line in logical_lines(path):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1] == name:
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends" and inside:
            return ports, devices
        elif inside:
            devices.append(words)
    raise AssertionError(f"no subcircuit {name} in {path}")


def vector(line, position):
    groups = re.findall(r"\[([^\]]*)\]", line)
    return groups[position].split()


def sequencer_outputs(path, strip):
    line = next(line for line in logical_lines(path) if line.startswith("asequencer"))
    return [strip(name) for name in vector(line, 1)]


def mux_paths(devices, bus_names):
    """Gates of the NMOS switches on the path from each ladder port to its bus."""
    switches = [(words[1], words[2], words[3]) for words in devices
                if words[0].startswith("xn") and words[5] == "sg13_lv_nmos"]
    paths = {}

    def walk(node, gates, seen):
        if node in bus_names:
            return [(node, gates)]
        found = []
        for drain, gate, source in switches:
            for here, there in ((drain, source), (source, drain)):
                if here == node and there not in seen:
                    found += walk(there, gates + [gate], seen | {there})
        return found

    for drain, _, _ in switches:
        if re.fullmatch(r"t\d+", drain) and drain not in paths:
            paths[drain] = walk(drain, [], {drain})
    return paths


def test_every_tap_index_reaches_its_ladder_node():
    ports, devices = subckt(MUX, "tap_mux")
    paths = mux_paths(devices, {"even", "odd"})
    top = logical_lines(TOP)

    # bridge and driver chain from a sequencer output to a switch gate line
    bridge = next(line for line in top if line.startswith("abridge_out"))
    digital, logic = vector(bridge, 0), vector(bridge, 1)
    driven = {}
    for line in top:
        words = line.split()
        if words[0].startswith("xdrive") and words[-1] == "switch_driver":
            driven[words[2]] = words[1]
    source = dict(zip(logic, digital))

    failures = []
    for side in ("pos", "neg"):
        instance = next(line.split() for line in top if line.startswith(f"xmux_{side} "))
        connect = dict(zip(ports, instance[1:-1]))
        for i in range(TAPS):
            parity = "even" if i % 2 == 0 else "odd"
            found = paths.get(f"t{i}", [])
            if len(found) != 1 or found[0][0] != parity:
                failures.append(f"{side} t{i}: {len(found)} paths to a bus, expected one to {parity}")
                continue
            if connect[f"t{i}"] != LADDER[side](i):
                failures.append(f"{side} t{i} meets {connect[f't{i}']}, expected {LADDER[side](i)}")
            names = sorted(source.get(driven.get(connect[gate], ""), "?").removeprefix("digital_")
                           for gate in found[0][1])
            segment, tap = (i // 2) // 8, (i // 2) % 8
            expected = sorted([f"{side}_{parity}_seg{segment}", f"{side}_{parity}_tap{tap}"])
            if names != expected:
                failures.append(f"{side} t{i} switched by {names}, expected {expected}")
    assert not failures, "\n".join(failures[:20])


def test_sequencer_vectors_agree_with_the_cosim_test():
    top = sequencer_outputs(TOP, lambda name: name.removeprefix("digital_"))
    cosim = sequencer_outputs(COSIM, lambda name: name.removesuffix("_logic"))
    assert top == cosim
