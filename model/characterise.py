import math
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent

BOLTZMANN = 1.380649e-23
NODES = range(63, 194)
LEAK_DIFFERENCES = [round(-0.56 + 0.14 * k, 2) for k in range(9)]
TRACKING_LEVELS = (0.3, 0.6, 0.9)
TRIM_SETTINGS = {"mid": (16, 0), "mid_bit3": (24, 0), "mid_bit2": (20, 0), "mid_bit1": (18, 0), "mid_bit0": (17, 0),
                 "mid_half": (16, 1), "below": (15, 0)}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

SPICEINIT = """set num_threads=1
set ng_nomodcheck
set norefvalue
osdi {pdk}/libs.tech/ngspice/osdi/psp103.osdi
osdi {pdk}/libs.tech/ngspice/osdi/psp103_nqs.osdi
osdi {pdk}/libs.tech/ngspice/osdi/r3_cmc.osdi
osdi {pdk}/libs.tech/ngspice/osdi/mosvar.osdi
"""


class CharacterisationError(Exception):
    pass


# NETLIST PIECES

def ladder(side, prefix):
    nodes = " ".join(f"{prefix}{k}" for k in NODES)
    return f"xladder_{side} vref_in vss {nodes} ref_ladder\n"


def array(side, prefix, vin, state):
    """cap_dac of one side; state names the nodes of sample, reset and the group selects."""
    groups = " ".join(f"{state}_even{g} {state}_even{g}_b" for g in range(4))
    odd = " ".join(f"{state}_odd{g} {state}_odd{g}_b" for g in range(4))
    return (f"xdac_{side} {vin} even_{side} odd_{side} {prefix}160 top_{side} sample sample_b reset reset_b "
            f"{groups} {odd} vdd vss cap_dac\n"
            f"cwire_top_{side} top_{side} vss 15f ; wire load estimate as in the top level\n")


def group_controls(state):
    """Group selects from parameters, group g on the even bus when select{g} is 1."""
    lines = []
    for g in range(4):
        lines.append(f"v{state}_even{g} {state}_even{g} 0 {{select{g}*vdd}}")
        lines.append(f"v{state}_even{g}_b {state}_even{g}_b 0 {{(1-select{g})*vdd}}")
        lines.append(f"v{state}_odd{g} {state}_odd{g} 0 {{(1-select{g})*vdd*grouped}}")
        lines.append(f"v{state}_odd{g}_b {state}_odd{g}_b 0 {{(1-(1-select{g})*grouped)*vdd}}")
    return "\n".join(lines) + "\n"


COMPARATOR_IDLE = "xcomparator top_pos top_neg vss vss vss vss vss high vss comp vdd vss comparator\n"

SUPPLIES = """vsupply vdd 0 {vdd}
vhigh high 0 {vdd}
vground vss 0 0
* reference through 50 ohm as the converter bench drives it
vreference vref_source 0 {vref}
rreference vref_source vref_in 50
"""


def echo_nodes():
    lines = []
    for side, prefix in (("pos", "lp"), ("neg", "ln")):
        for k in NODES:
            lines.append(f'echo "ladder_{side} {k} $&v({prefix}{k})"')
    return "\n".join(lines)


# DAC DECK
# Ladders, both arrays and the comparator. The top plates are held by sources
# that carry the ac drive and read the current, so one deck gives the ladder
# nodes, the group capacitances, the rest of the top-plate capacitance, the
# leakage of each plate against the plate difference, and the tracking delay.
def dac_deck(header, netlist):
    return f"""sar_adc model characterisation, ladders and arrays
.include {header}
.include {netlist}
.param select0=0 select1=0 select2=0 select3=0 grouped=1 track=0 difference=0 level=0.6
.param bus_ac=0 top_ac=0 input_ac=0
{SUPPLIES}
{ladder("pos", "lp")}{ladder("neg", "ln")}
* CONTROLS
vsample sample 0 {{track*vdd}}
vsample_b sample_b 0 {{(1-track)*vdd}}
vreset reset 0 {{track*vdd}}
vreset_b reset_b 0 {{(1-track)*vdd}}
{group_controls("group")}
* INPUTS THROUGH 1 KOHM
vinput_pos input_pos_source 0 dc {{level}} ac {{input_ac}}
rinput_pos input_pos_source vinp 1k
vinput_neg input_neg_source 0 dc {{1.2-level}} ac {{input_ac}}
rinput_neg input_neg_source vinn 1k

* BUSES AT NODE 128
bbus_pos bus_pos 0 v = v(lp128)
bbus_neg bus_neg 0 v = v(ln128)
vbus_even_pos even_pos bus_pos dc 0 ac {{bus_ac}}
vbus_odd_pos odd_pos bus_pos dc 0
vbus_even_neg even_neg bus_neg dc 0 ac {{bus_ac}}
vbus_odd_neg odd_neg bus_neg dc 0

* ARRAYS
{array("pos", "lp", "vinp", "group")}{array("neg", "ln", "vinn", "group")}
* TOP PLATES
* Held at node 160 plus half the difference while the reset is open. In track the
* reset switch drives them and the holding sources are taken out by a 1 Tohm
* series resistor.
btop_pos top_pos_level 0 v = v(lp160) + {{difference/2}}
btop_neg top_neg_level 0 v = v(ln160) - {{difference/2}}
vhold_pos top_pos_level top_pos_meter dc 0 ac {{top_ac}}
vhold_neg top_neg_level top_neg_meter dc 0 ac {{top_ac}}
rhold_pos top_pos_meter top_pos {{1e-3 + track*1e12}}
rhold_neg top_neg_meter top_neg {{1e-3 + track*1e12}}
{COMPARATOR_IDLE}
.control
set num_threads=1
option method=gear reltol=1e-4

* LADDER NODES
op
{echo_nodes()}

* GROUP CAPACITANCE
* group g alone on the driven even bus, the rest on the quiet odd bus
alterparam bus_ac = 1
foreach g 0 1 2 3
  alterparam select0 = 0
  alterparam select1 = 0
  alterparam select2 = 0
  alterparam select3 = 0
  alterparam select$g = 1
  reset
  ac lin 1 100k 100k
  let c_pos = abs(imag(i(vhold_pos))) / (2*pi*100e3)
  let c_neg = abs(imag(i(vhold_neg))) / (2*pi*100e3)
  echo "group_pos $g $&c_pos"
  echo "group_neg $g $&c_neg"
  destroy all
end

* WHOLE TOP PLATE
alterparam bus_ac = 0
alterparam top_ac = 1
alterparam select3 = 0
reset
ac lin 1 100k 100k
let c_pos = abs(imag(i(vhold_pos))) / (2*pi*100e3)
let c_neg = abs(imag(i(vhold_neg))) / (2*pi*100e3)
echo "plate_pos 0 $&c_pos"
echo "plate_neg 0 $&c_neg"
destroy all

* LEAKAGE AGAINST THE PLATE DIFFERENCE
* every group on the odd bus at node 128, as held between decisions
alterparam top_ac = 0
foreach difference {" ".join(f"{d:g}" for d in LEAK_DIFFERENCES)}
  alterparam difference = $difference
  reset
  op
  let leak_pos = i(vhold_pos)
  let leak_neg = i(vhold_neg)
  echo "leak_current $difference $&leak_pos $&leak_neg"
  destroy all
end

* TRACKING DELAY
* Sample and reset on, groups off both buses. The low-frequency delay from the
* source to the voltage across the largest group is what a slow input lags by.
alterparam difference = 0
alterparam track = 1
alterparam grouped = 0
alterparam input_ac = 1
foreach level {" ".join(f"{v:g}" for v in TRACKING_LEVELS)}
  alterparam level = $level
  reset
  ac lin 1 20k 20k
  let across_pos = v(xdac_pos.bottom0) - v(top_pos)
  let across_neg = v(xdac_neg.bottom0) - v(top_neg)
  let tau_pos = -cph(across_pos) / (2*pi*20e3)
  let tau_neg = -cph(across_neg) / (2*pi*20e3)
  echo "tracking_delay $level $&tau_pos $&tau_neg"
  destroy all
end
.endc
.end
"""


# RESET LEVEL DECK
# The plates are reset at node 160, then the reset opens, then the sample
# switches, then every group goes to the bus at node 128. With the inputs at node
# 128 as well, the plates end at the reset level with the charge the reset switch
# injected on opening.
def reset_deck(header, netlist):
    return f"""sar_adc model characterisation, reset level
.include {header}
.include {netlist}
.param select0=1 select1=1 select2=1 select3=1 grouped=1
{SUPPLIES}
{ladder("pos", "lp")}{ladder("neg", "ln")}
* CONTROLS THROUGH THE SWITCH DRIVERS
vlogic_reset logic_reset_source 0 pwl(0 {{vdd}} 0.3u {{vdd}} 0.301u 0)
rlogic_reset logic_reset_source logic_reset 100
vlogic_sample logic_sample_source 0 pwl(0 {{vdd}} 0.55u {{vdd}} 0.551u 0)
rlogic_sample logic_sample_source logic_sample 100
vlogic_group logic_group_source 0 pwl(0 0 0.8u 0 0.801u {{vdd}})
rlogic_group logic_group_source logic_group 100
xdrive_reset0 logic_reset reset reset_b vdd vss switch_driver
xdrive_reset1 logic_reset reset reset_b vdd vss switch_driver
xdrive_sample0 logic_sample sample sample_b vdd vss switch_driver
xdrive_sample1 logic_sample sample sample_b vdd vss switch_driver
xdrive_group_even logic_group group_even group_even_b vdd vss switch_driver
{"".join(f"vtie_even{g} group_even{g} group_even 0{chr(10)}vtie_even{g}_b group_even{g}_b group_even_b 0{chr(10)}vtie_odd{g} group_odd{g} 0 0{chr(10)}vtie_odd{g}_b group_odd{g}_b high 0{chr(10)}" for g in range(4))}
* INPUTS AND BUSES AT NODE 128
binput_pos input_pos 0 v = v(lp128)
rinput_pos input_pos vinp 1k
binput_neg input_neg 0 v = v(ln128)
rinput_neg input_neg vinn 1k
vbus_even_pos even_pos lp128 0
vbus_odd_pos odd_pos lp128 0
vbus_even_neg even_neg ln128 0
vbus_odd_neg odd_neg ln128 0

* ARRAYS
{array("pos", "lp", "vinp", "group")}{array("neg", "ln", "vinn", "group")}
{COMPARATOR_IDLE}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(top_pos) v(top_neg) v(lp160) v(ln160)
tran 2n 1.2u
meas tran reset_pos avg v(top_pos) from=1.1u to=1.2u
meas tran reset_neg avg v(top_neg) from=1.1u to=1.2u
meas tran node_pos avg v(lp160) from=0.2u to=0.3u
meas tran node_neg avg v(ln160) from=0.2u to=0.3u
echo "reset_level $&reset_pos $&reset_neg $&node_pos $&node_neg"
.endc
.end
"""


# COMPARATOR DECK
# The offset bench's input network and strobe. Trip points by bisection at the
# mid code 16, each lower bit and the half step added to it, and code 15, then the
# decision time at 1 mV and 10 mV above the trip point of code 16. The trim is
# taken about the mid code, where the search ends. Near code 0 or 31 the preamp
# is driven into its output clamps at the fast corners, and weights taken there do
# not add near the middle. The windows hold the largest step of any corner with
# room; a trip point that lands on the edge of its window fails the run.
TRIP_WINDOWS = {
    "mid": ("-0.064", "0.064", 11),
    "mid_bit3": ("$trip_mid - 0.0002", "$trip_mid + 0.0245", 10),
    "mid_bit2": ("$trip_mid - 0.0002", "$trip_mid + 0.0125", 9),
    "mid_bit1": ("$trip_mid - 0.0002", "$trip_mid + 0.0065", 8),
    "mid_bit0": ("$trip_mid - 0.0002", "$trip_mid + 0.0035", 7),
    "mid_half": ("$trip_mid - 0.0002", "$trip_mid + 0.002", 7),
    "below": ("$trip_mid - 0.0045", "$trip_mid + 0.0002", 8),
}


def bisection(setting):
    code, half = TRIM_SETTINGS[setting]
    low, high, steps = TRIP_WINDOWS[setting]
    bits = "\n".join(f"alterparam code{bit} = {(code >> bit) & 1}" for bit in range(5))
    text = f"""* {setting.upper()}
{bits}
alterparam half = {half}
let window_low = {low}
let window_high = {high}
set low = "$&window_low"
set high = "$&window_high"
repeat {steps}
  let middle = ($low + $high)/2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  tran 0.5n 20n
  let last = length(time) - 1
  if v(comp)[last] > v(vdd)[last]/2
    set high = $middle
  else
    set low = $middle
  end
  destroy all
end
let trip = ($low + $high)/2
set trip_{setting} = "$&trip"
echo "trip_point {setting} $&trip $&window_low $&window_high"
"""
    return text


def trip_deck(header, netlist):
    searches = "\n".join(bisection(setting) for setting in TRIP_WINDOWS)
    return f"""sar_adc model characterisation, comparator
.include {header}
.include {netlist}
.param vdiff=0 code0=0 code1=0 code2=0 code3=0 code4=0 half=0

vdd vdd 0 {{vdd}}
vss vss 0 0

* INPUTS
vinp srcp 0 {{0.75 + vdiff/2}}
vinn srcn 0 {{0.75 - vdiff/2}}
rinp srcp inp 3k
rinn srcn inn 3k
xcinp inp vss cap_cmim w=20u l=20u
xcinn inn vss cap_cmim w=20u l=20u

* STROBE
vstrobe strobesrc 0 pulse(0 {{vdd}} 2n 1n 1n 40n 100n)
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM
vcode0 codesrc0 0 {{code0*vdd}}
vcode1 codesrc1 0 {{code1*vdd}}
vcode2 codesrc2 0 {{code2*vdd}}
vcode3 codesrc3 0 {{code3*vdd}}
vcode4 codesrc4 0 {{code4*vdd}}
rcode0 codesrc0 trim0 100
rcode1 codesrc1 trim1 100
rcode2 codesrc2 trim2 100
rcode3 codesrc3 trim3 100
rcode4 codesrc4 trim4 100
vhalf halfsrc 0 {{half*vdd}}
rhalf halfsrc trim_half 100

xdut inp inn strobe trim0 trim1 trim2 trim3 trim4 trim_half comp vdd vss comparator
xload comp load loadb vdd vss switch_driver

.control
set num_threads=1
option method=gear reltol=1e-4
save v(comp) v(vdd) v(strobe) v(xdut.setp) v(xdut.setn)

{searches}
* DECISION TIME
* strobe at half supply to the latch outputs split by half supply, at code 16
alterparam code0 = 0
alterparam code1 = 0
alterparam code2 = 0
alterparam code3 = 0
alterparam code4 = 1
alterparam half = 0
foreach overdrive 1e-3 10e-3
  let drive = $trip_mid + $overdrive
  alterparam vdiff = $&drive
  reset
  tran 0.01n 20n
  let either = abs(v(xdut.setp) - v(xdut.setn))
  let half_supply = 0.5*v(vdd)
  let start = 0
  let first = 0
  meas tran start when v(strobe)=half_supply rise=1
  set after = "$&start"
  meas tran first when either=half_supply rise=1 td=$after
  let delay = first - start
  if first <= start
    echo "no decision at $overdrive V"
    quit 1
  end
  echo "decision_delay $overdrive $&delay"
  destroy all
end
.endc
.end
"""


# RUNS

def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    (folder / f"{name}.sp").write_text(text)
    # Notes on stderr break echoed lines when both share one file.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as errors:
        status = subprocess.run(["ngspice", "-b", f"{name}.sp"], cwd=folder, stdout=log, stderr=errors)
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    both = log_text + (folder / f"{name}.err").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "timestep too small", "aborted"):
        if marker in both:
            raise CharacterisationError(f"ngspice reported '{marker}' in {folder / name}.log or .err")
    if status.returncode:
        raise CharacterisationError(f"ngspice exited with {status.returncode} on {folder / name}.log")
    return log_text


def rows(text, tag, count):
    """Lines 'tag v1 v2 ...' with count numbers each."""
    pattern = re.compile(rf"^{tag}((?:[ \t]+\S+)+)[ \t]*$", re.M)
    found = []
    for match in pattern.finditer(text):
        fields = match.group(1).split()
        if len(fields) != count:
            raise CharacterisationError(f"'{tag}' line with {len(fields)} fields: {match.group(0)}")
        found.append(fields)
    return found


def number(text):
    try:
        value = float(text)
    except ValueError:
        raise CharacterisationError(f"'{text}' is no number")
    if not math.isfinite(value):
        raise CharacterisationError(f"'{text}' is not finite")
    return value


def printed(text, name):
    values = re.findall(rf"^{name}\s*=\s*({NUMBER})\s*$", text, re.M)
    if len(values) != 1:
        raise CharacterisationError(f"{name} printed {len(values)} times")
    return number(values[0])


def bench_deck(name, header, netlist):
    """A plain bench deck of the project with the models and cells put in front."""
    lines = (ROOT / "benches" / f"{name}.sp").read_text().splitlines()
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + lines[1:]) + "\n"


# PARAMETERS

def dac_parameters(text):
    parameters = {}
    for side in ("pos", "neg"):
        nodes = {int(k): number(v) for k, v in rows(text, f"ladder_{side}", 2)}
        if sorted(nodes) != list(NODES):
            raise CharacterisationError(f"ladder_{side} nodes missing")
        for k in NODES:
            parameters[(f"ladder_{side}", k)] = nodes[k]
        groups = {int(g): number(c) for g, c in rows(text, f"group_{side}", 2)}
        if sorted(groups) != [0, 1, 2, 3]:
            raise CharacterisationError(f"group_{side} capacitances missing")
        for g in range(4):
            parameters[(f"group_{side}", g)] = groups[g]
        plate = rows(text, f"plate_{side}", 2)
        if len(plate) != 1:
            raise CharacterisationError(f"plate_{side} printed {len(plate)} times")
        rest = number(plate[0][1]) - sum(groups.values())
        if rest <= 0:
            raise CharacterisationError(f"top_{side} comes out at {rest:g} F")
        parameters[(f"top_{side}", 0)] = rest

    leaks = rows(text, "leak_current", 3)
    if [number(d) for d, _, _ in leaks] != LEAK_DIFFERENCES:
        raise CharacterisationError("leakage sweep incomplete")
    for index, (difference, positive, negative) in enumerate(leaks):
        parameters[("leak_difference", index)] = number(difference)
        # the holding source's current flows out of the plate through it
        parameters[("leak_pos", index)] = number(positive)
        parameters[("leak_neg", index)] = number(negative)

    tracking = rows(text, "tracking_delay", 3)
    if [number(level) for level, _, _ in tracking] != list(TRACKING_LEVELS):
        raise CharacterisationError("tracking levels incomplete")
    # the negative input sits at 1.2 V less the level, so its rows run backwards
    last = len(TRACKING_LEVELS) - 1
    for index, (_, positive, negative) in enumerate(tracking):
        for side, value, slot in (("pos", positive, index), ("neg", negative, last - index)):
            tau = number(value)
            if not 0 < tau < 1e-6:
                raise CharacterisationError(f"tracking delay {tau:g} s on the {side} side")
            parameters[(f"tracking_tau_{side}", slot)] = tau
    return parameters


def reset_parameters(text):
    found = rows(text, "reset_level", 4)
    if len(found) != 1:
        raise CharacterisationError("reset levels missing")
    positive, negative, _, _ = (number(value) for value in found[0])
    return {("reset_pos", 0): positive, ("reset_neg", 0): negative}


def trip_parameters(text):
    trips = {}
    for name, value, low, high in rows(text, "trip_point", 4):
        value, low, high = number(value), number(low), number(high)
        steps = TRIP_WINDOWS[name][2]
        if min(value - low, high - value) < (high - low) / 2**steps:
            raise CharacterisationError(f"trip point {name} at {value:g} V is on the edge of {low:g} to {high:g} V")
        trips[name] = value
    if sorted(trips) != sorted(TRIM_SETTINGS):
        raise CharacterisationError(f"trip points for {sorted(trips)} only")
    # Code 15 lies one step below code 16 through bits 0 to 3, so it fixes the
    # base that the model adds the bits to. The weights near code 16 already hold
    # the bow of the trim units there, and the cubic term stays out.
    parameters = {("trip_half", 0): trips["mid_half"] - trips["mid"], ("trip_cubic", 0): 0.0}
    for bit in range(4):
        parameters[("trip_bit", bit)] = trips[f"mid_bit{bit}"] - trips["mid"]
    base = trips["below"] - sum(parameters[("trip_bit", bit)] for bit in range(4))
    parameters[("trip_base", 0)] = base
    parameters[("trip_bit", 4)] = trips["mid"] - base
    delays = {round(number(drive), 6): number(delay) for drive, delay in rows(text, "decision_delay", 2)}
    if sorted(delays) != [0.001, 0.01]:
        raise CharacterisationError("decision times missing")
    if not 0 < delays[0.01] < delays[0.001]:
        raise CharacterisationError(f"decision times {delays} do not fall with overdrive")
    parameters[("decision_time", 0)] = delays[0.001]
    parameters[("regeneration_tau", 0)] = (delays[0.001] - delays[0.01]) / math.log(10)
    return parameters


def noise_parameters(comparator_text, dac_text):
    comparator = printed(comparator_text, "input_uv") * 1e-6
    # The DAC path bench refers its noise to the converter input, so it is taken
    # back to the top plates with the attenuation it printed.
    attenuation = re.findall(rf"attenuation a ({NUMBER})", dac_text)
    if len(attenuation) != 1:
        raise CharacterisationError("the DAC path bench printed no attenuation")
    dac = printed(dac_text, "input_uv") * 1e-6 * number(attenuation[0])
    return {("noise_comparator", 0): comparator, ("noise_dac", 0): dac}


def write(path, parameters, corner):
    lines = [f"# {corner}, from block simulations of this run"]
    for (name, index), value in parameters.items():
        lines.append(f"{name} {index} {value:.9g}")
    path.write_text("\n".join(lines) + "\n")
    return path


def characterise(folder):
    """Block simulations at this run's corner and sample, then the model's parameter file."""
    folder = Path(folder)
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    work = folder / "characterise"
    parameters = {("temperature", 0): float(os.environ["SIGNOFF_TEMP"]) + 273.15}
    parameters.update(dac_parameters(run(work, "dac", dac_deck(header, netlist))))
    parameters.update(reset_parameters(run(work, "reset", reset_deck(header, netlist))))
    parameters.update(trip_parameters(run(work, "trip", trip_deck(header, netlist))))
    parameters.update(noise_parameters(run(work, "noise", bench_deck("noise", header, netlist)),
                                       run(work, "dacnoise", bench_deck("dacnoise", header, netlist))))
    return write(folder / "parameters.txt", parameters, os.environ.get("SIGNOFF_CORNER", ""))
