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
            f"cwire_top_{side} top_{side} vss 15f ; undrawn route to the comparator, as in the top level\n"
            f"cwire_even_{side} even_{side} vss 20f ; undrawn route, bus from the multiplexer\n"
            f"cwire_odd_{side} odd_{side} vss 20f ; undrawn route, bus from the multiplexer\n"
            f"cwire_input_{side} {vin} vss 10f ; undrawn route, input line\n")


def group_controls(state):
    """Group selects, every group on the odd bus. The control block moves them with alter."""
    lines = []
    for g in range(4):
        lines.append(f"v{state}_even{g} {state}_even{g} 0 0")
        lines.append(f"v{state}_even{g}_b {state}_even{g}_b 0 {{vdd}}")
        lines.append(f"v{state}_odd{g} {state}_odd{g} 0 {{vdd}}")
        lines.append(f"v{state}_odd{g}_b {state}_odd{g}_b 0 0")
    return "\n".join(lines) + "\n"


def group_state(state, even, grouped=True):
    """alter lines that put the groups in even on the even bus, the rest on the odd bus or, ungrouped, on none."""
    lines = []
    for g in range(4):
        on_even = g in even
        on_odd = grouped and not on_even
        for name, level in ((f"even{g}", on_even), (f"odd{g}", on_odd)):
            lines.append(f"alter v{state}_{name} dc = {'$supply' if level else '0'}")
            lines.append(f"alter v{state}_{name}_b dc = {'0' if level else '$supply'}")
    return "\n".join(lines) + "\n"


COMPARATOR_IDLE = "xcomparator top_pos top_neg vss vss vss vss vss high vss comp vdd vss comparator\n"


def latch_nodesets(instance):
    """Latch levels of a comparator with its strobe low, as the operating point's first guess.

    The output latch holds either decision while the strobe is low. Without a
    guess the operating point fails its direct iteration and falls back to gmin
    stepping, which takes about five times the iterations.
    """
    low = ("hold", "setp", "setn")
    high = ("held", "outp", "outn", "latchp", "latchn")
    return (".nodeset " + " ".join(f"v({instance}.{node})=0" for node in low) + " " +
            " ".join(f"v({instance}.{node})={{vdd}}" for node in high) + "\n")


# Nets of the comparator's own level, named alike in its schematic and its
# extracted netlist. Guesses on every extracted node took fewer iterations but
# three times the load time an iteration.
GUESSED_NODES = ("hold", "held", "setp", "setn", "outp", "outn", "latchp", "latchn", "prep", "pren", "nbias")


def nodesets(instance, guess):
    """The comparator's own nets at their levels in the operating point guess."""
    return ".nodeset " + " ".join(f"v({instance}.{node})={guess[node]!r}" for node in GUESSED_NODES) + "\n"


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


# OPERATING POINT GUESS
# The comparator alone at trim code 16, strobe low, both inputs at 0.75 V. Its
# node levels start the operating point of every other deck. That of the DAC deck
# then took 48 iterations at tt, where it took 163 in gmin stepping. The top
# plates, inputs and trim differ a little from deck to deck, so this is only a
# first guess.
def guess_deck(header, netlist):
    return f"""sar_adc model characterisation, comparator operating point
.include {header}
.include {netlist}
vdd vdd 0 {{vdd}}
vss vss 0 0
vinput input 0 0.75
xguess input input vss vss vss vss vss vdd vss comp vdd vss comparator
{latch_nodesets("xguess")}
.control
set num_threads=1
option method=gear reltol=1e-4
op
print all
.endc
.end
"""


def leak_sweeps():
    """Control lines of the two leak sweeps, rows printed in ascending difference."""
    middle = LEAK_DIFFERENCES.index(0)
    lines = []
    for points in (LEAK_DIFFERENCES[middle::-1], LEAK_DIFFERENCES[middle:]):
        lines += [f"dc vdifference 0 {points[-1]:g} {points[1]:g}",
                  f"if length(v(difference)) <> {len(points)}",
                  '  echo "leak sweep ended early"',
                  "  quit 1",
                  "end"]
        indexes = range(len(points) - 1, 0, -1) if points[-1] < 0 else range(len(points))
        for index in indexes:
            lines += [f"let leak_pos = i(vhold_pos)[{index}]",
                      f"let leak_neg = i(vhold_neg)[{index}]",
                      f'echo "leak_current {points[index]:g} $&leak_pos $&leak_neg"']
        lines.append("destroy all")
    return "\n".join(lines)


# DAC DECK
# Ladders, both arrays and the comparator. The top plates are held by sources
# that carry the ac drive and read the current, so one deck gives the ladder
# nodes, the group capacitances, the rest of the top-plate capacitance, the
# leakage of each plate against the plate difference, and the tracking delay.
# Every change between analyses is an alter, since a reset parses the kit's
# models again and took 0.7 s each time.
def dac_deck(header, netlist, guess):
    groups = "\n".join(f"""{group_state("group", {g})}ac lin 1 100k 100k
let c_pos = abs(imag(i(vhold_pos))) / (2*pi*100e3)
let c_neg = abs(imag(i(vhold_neg))) / (2*pi*100e3)
echo "group_pos {g} $&c_pos"
echo "group_neg {g} $&c_neg"
destroy all""" for g in range(4))
    return f"""sar_adc model characterisation, ladders and arrays
.include {header}
.include {netlist}
{SUPPLIES}
{ladder("pos", "lp")}{ladder("neg", "ln")}
* CONTROLS
vsample sample 0 0
vsample_b sample_b 0 {{vdd}}
vreset reset 0 0
vreset_b reset_b 0 {{vdd}}
{group_controls("group")}
* INPUTS THROUGH 1 KOHM
vinput_pos input_pos_source 0 dc 0.6 ac 0
rinput_pos input_pos_source vinp 1k
vinput_neg input_neg_source 0 dc 0.6 ac 0
rinput_neg input_neg_source vinn 1k

* BUSES AT NODE 128
bbus_pos bus_pos 0 v = v(lp128)
bbus_neg bus_neg 0 v = v(ln128)
vbus_even_pos even_pos bus_pos dc 0 ac 0
vbus_odd_pos odd_pos bus_pos dc 0
vbus_even_neg even_neg bus_neg dc 0 ac 0
vbus_odd_neg odd_neg bus_neg dc 0

* ARRAYS
{array("pos", "lp", "vinp", "group")}{array("neg", "ln", "vinn", "group")}
* TOP PLATES
* Held at node 160 plus half the difference while the reset is open. In track the
* reset switch drives them and the holding sources are taken out by a 1 Tohm
* series resistor.
vdifference difference 0 0
btop_pos top_pos_level 0 v = v(lp160) + v(difference)/2
btop_neg top_neg_level 0 v = v(ln160) - v(difference)/2
vhold_pos top_pos_level top_pos_meter dc 0 ac 0
vhold_neg top_neg_level top_neg_meter dc 0 ac 0
rhold_pos top_pos_meter top_pos 1e-3
rhold_neg top_neg_meter top_neg 1e-3
{COMPARATOR_IDLE}{nodesets("xcomparator", guess)}
.control
set num_threads=1
option method=gear reltol=1e-4

* SUPPLY
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* GROUP CAPACITANCE
* group g alone on the driven even bus, the rest on the quiet odd bus
alter vbus_even_pos acmag = 1
alter vbus_even_neg acmag = 1
{groups}

* WHOLE TOP PLATE
* The plates are driven in opposite phase, as a conversion moves them, so that the
* comparator's input pair counts with the preamp's Miller gain. Driven together
* they read 52 fF less at ff_hot, and in a converter run at ff_hot the plate
* difference moved 7 % less than the model then had it.
alter vbus_even_pos acmag = 0
alter vbus_even_neg acmag = 0
alter vhold_pos acmag = 1
alter vhold_neg acmag = 1
alter vhold_neg acphase = 180
{group_state("group", set())}ac lin 1 100k 100k
let c_pos = abs(imag(i(vhold_pos))) / (2*pi*100e3)
let c_neg = abs(imag(i(vhold_neg))) / (2*pi*100e3)
echo "plate_pos 0 $&c_pos"
echo "plate_neg 0 $&c_neg"
destroy all

* LEAKAGE AGAINST THE PLATE DIFFERENCE
* Every group on the odd bus at node 128, as held between decisions. Two dc
* sweeps out from a zero difference, where the comparator's guess holds. Apart,
* the larger differences fell back to gmin stepping.
alter vhold_pos acmag = 0
alter vhold_neg acmag = 0
alter vhold_neg acphase = 0
{leak_sweeps()}
* TRACKING DELAY
* Sample and reset on, groups off both buses. The low-frequency delay from the
* source to the voltage across the largest group is what a slow input lags by.
alter vdifference dc = 0
alter vsample dc = $supply
alter vsample_b dc = 0
alter vreset dc = $supply
alter vreset_b dc = 0
alter rhold_pos = 1e12
alter rhold_neg = 1e12
{group_state("group", set(), grouped=False)}alter vinput_pos acmag = 1
alter vinput_neg acmag = 1
foreach level {" ".join(f"{v:g}" for v in TRACKING_LEVELS)}
  alter vinput_pos dc = $level
  let other = 1.2 - $level
  alter vinput_neg dc = $&other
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
def reset_deck(header, netlist, guess):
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
{COMPARATOR_IDLE}{nodesets("xcomparator", guess)}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(top_pos) v(top_neg) v(lp160) v(ln160)
* a 10 ns step limit where the 2 ns print step had set it gave the same levels within 0.1 uV
tran 2n 1.2u 0 10n
meas tran reset_pos avg v(top_pos) from=1.1u to=1.2u
meas tran reset_neg avg v(top_neg) from=1.1u to=1.2u
meas tran node_pos avg v(lp160) from=0.2u to=0.3u
meas tran node_neg avg v(ln160) from=0.2u to=0.3u
echo "reset_level $&reset_pos $&reset_neg $&node_pos $&node_neg"
.endc
.end
"""


# COMPARATOR DECK
# The offset bench's input network and strobe. Trip points at the mid code 16,
# each lower bit and the half step added to it, and code 15, and the decision
# time at 1 mV and 10 mV above the trip point of code 16. The trim is taken about
# the mid code, where the search ends. Near code 0 or 31 the preamp is driven into
# its output clamps at the fast corners, and weights taken there do not add near
# the middle. The windows hold the largest step of any corner with room; a trip
# point that lands on the edge of its window fails the run. The trim spans at most
# 31.7 mV at any corner, so code 16 of a comparator it can correct trips within
# 16.4 mV of zero, half the window of code 16. Each search ends when
# its bracket is no wider than the window over 2 to the given steps, the
# resolution of a bisection with that many steps.
TRIP_WINDOWS = {
    "mid": ("-0.032", "0.032", 10),
    "mid_bit3": ("$trip_mid - 0.0002", "$trip_mid + 0.0245", 10),
    "mid_bit2": ("$trip_mid - 0.0002", "$trip_mid + 0.0125", 9),
    "mid_bit1": ("$trip_mid - 0.0002", "$trip_mid + 0.0065", 8),
    "mid_bit0": ("$trip_mid - 0.0002", "$trip_mid + 0.0035", 7),
    "mid_half": ("$trip_mid - 0.0002", "$trip_mid + 0.002", 7),
    "below": ("$trip_mid - 0.0045", "$trip_mid + 0.0002", 8),
}

# Each search run lasts 10 ns at the 0.4 ns step limit of the 20 ns runs before.
# The strobe crosses half supply near 2.5 ns and the output latch holds the
# decision. The decision runs stop at 6 ns, 1.7 ns after the slowest decision at
# 1 mV in the decision bench (1.83 ns at ss_hot). They keep their 10 ps step: at
# 20 ps the regeneration time constant moved by 0.8 % at tt and at ff_hot_low
# sample 1, on top of what the trip point's resolution leaves it.
SEARCH_RUN = "tran 0.5n 10n 0 0.4n"
DECISION_RUN = "tran 0.01n 6n"


def trim_lines(code, half):
    """alter lines that set the trim inputs to a code and the half step."""
    lines = [f"alter vcode{bit} dc = {'$supply' if (code >> bit) & 1 else '0'}" for bit in range(5)]
    lines.append(f"alter vhalf dc = {'$supply' if half else '0'}")
    return "\n".join(lines)


def input_lines(level, indent=""):
    """alter lines that put a differential input, a vector expression, on the two sides."""
    return "\n".join([f"{indent}let half_pos = ({level})/2", f"{indent}let half_neg = -({level})/2",
                      f"{indent}alter vinp dc = $&half_pos", f"{indent}alter vinn dc = $&half_neg"])


def decision_delay(indent=""):
    """Control lines that leave in delay the time from the strobe at half supply to the latch
    outputs split by half supply, or 0 where the latch has not split."""
    return "\n".join(indent + line for line in [
        "let either = abs(v(xdut.setp) - v(xdut.setn))",
        "let half_supply = 0.5*v(vdd)",
        "let start = 0",
        "let first = 0",
        "meas tran start when v(strobe)=half_supply rise=1",
        'set after = "$&start"',
        "meas tran first when either=half_supply rise=1 td=$after",
        "let delay = first - start",
        "if first <= start",
        "  let delay = 0",
        "end"])


def latch_split(indent=""):
    """Control lines that leave in split the latch output difference at the time a 1 mV
    overdrive takes to decide, counted from the strobe at half supply."""
    return "\n".join(indent + line for line in [
        "let half_supply = 0.5*v(vdd)",
        "let start = 0",
        "meas tran start when v(strobe)=half_supply rise=1",
        "let split_at = start + $split_time",
        'set split_at = "$&split_at"',
        "let output_split = v(xdut.outp) - v(xdut.outn)",
        "meas tran split find output_split at=$split_at"])


# SEARCH
# A bracket of the trip point shrinks run by run. Once both ends have been run,
# the next input is where the line through the latch output difference at the
# two ends crosses zero. At that time a run 1 mV from the trip point has just
# decided, so runs nearer to it are still in the latch's linear growth, where
# the difference is in proportion to the overdrive. The guess is kept a little
# less than a resolution inside the bracket, so that a good one closes the
# bracket in two runs. When the same end moves twice running, the difference
# kept for the other end is halved (the Illinois rule), so that a far end in the
# latch's saturation does not hold the guesses on one side.
#
# The searches after code 16 and bit 0 start with two probes, one either side of
# the trip point predicted from the weight w0 of bit 0. Each bit is taken at
# twice the one before, within 10 %, the half step at 0.49 w0 and code 15 at
# 0.97 w0 below code 16, within 0.06 w0. Over tt and two ff_hot_low samples bits
# 1 to 3 came to 0.99 to 1.08 of their binary weights, the half step to 0.48 to
# 0.50 w0 and code 15 to 0.96 to 0.99 w0. A probe that misses leaves the search
# in the rest of the window.
PROBES = {
    "mid_bit1": ("$trip_mid + 2*$unit", "0.1*2*$unit"),
    "mid_bit2": ("$trip_mid + 2*($trip_mid_bit1 - $trip_mid)", "0.1*4*$unit"),
    "mid_bit3": ("$trip_mid + 2*($trip_mid_bit2 - $trip_mid)", "0.1*8*$unit"),
    "mid_half": ("$trip_mid + 0.49*$unit", "0.06*$unit"),
    "below": ("$trip_mid - 0.97*$unit", "0.06*$unit"),
}
SEARCH_ORDER = ("mid", "mid_bit0", "mid_bit1", "mid_bit2", "mid_bit3", "mid_half", "below")


def trial(indent):
    """Control lines that run the input in $target and narrow the bracket by its decision."""
    lines = input_lines("$target").splitlines() + [SEARCH_RUN]
    lines += latch_split().splitlines()
    lines += ["let last = length(time) - 1",
              "if v(comp)[last] > v(vdd)[last]/2",
              "  set high = $target",
              '  set high_split = "$&split"',
              "  set high_run = 1",
              "  if $last_side = 1",
              "    let kept = $low_split/2",
              '    set low_split = "$&kept"',
              "  end",
              "  set last_side = 1",
              "else",
              "  set low = $target",
              '  set low_split = "$&split"',
              "  set low_run = 1",
              "  if $last_side = -1",
              "    let kept = $high_split/2",
              '    set high_split = "$&kept"',
              "  end",
              "  set last_side = -1",
              "end",
              "let runs = $runs + 1",
              'set runs = "$&runs"',
              "destroy all"]
    return "\n".join(indent + line for line in lines) + "\n"


def probe(side, center, margin):
    """A first run at the predicted trip point less or plus the margin, if still inside the bracket."""
    sign = "-" if side == "low" else "+"
    return f"""let target = {center} {sign} {margin}
if target > $low
  if target < $high
    set target = "$&target"
{trial("    ")}  end
end
"""


def search(setting):
    code, half = TRIM_SETTINGS[setting]
    low, high, steps = TRIP_WINDOWS[setting]
    guess = f"""      if $low_run = 1
        if $high_run = 1
          if width > 2*$resolution
            let target = $low + width*(-$low_split)/($high_split - $low_split)
            if target < $low + 0.98*$resolution
              let target = $low + 0.98*$resolution
            end
            if target > $high - 0.98*$resolution
              let target = $high - 0.98*$resolution
            end
          end
        end
      end
"""
    probes = ""
    if setting in PROBES:
        center, margin = PROBES[setting]
        probes = probe("low", center, margin) + probe("high", center, margin)
    return f"""* {setting.upper()}
{trim_lines(code, half)}
let window_low = {low}
let window_high = {high}
let resolution = (window_high - window_low)/{2 ** steps}
set resolution = "$&resolution"
set low = "$&window_low"
set high = "$&window_high"
set low_run = 0
set high_run = 0
set last_side = 0
set done = 0
set runs = 0
{probes}repeat {2 * steps + 1}
  if $done = 0
    let width = $high - $low
    if width <= $resolution
      set done = 1
    else
      let target = ($low + $high)/2
{guess}      set target = "$&target"
{trial("      ")}    end
  end
end
if $done = 0
  echo "trip point {setting} not found within {2 * steps} runs"
  quit 1
end
let trip = ($low + $high)/2
let width = $high - $low
set trip_{setting} = "$&trip"
echo "trip_point {setting} $&trip $&window_low $&window_high $&width $runs"
"""


def trip_deck(header, netlist, guess):
    unit = 'let unit = $trip_mid_bit0 - $trip_mid\nset unit = "$&unit"\n'
    searches = "\n".join(search(setting) + (unit if setting == "mid_bit0" else "")
                          for setting in SEARCH_ORDER[1:])
    return f"""sar_adc model characterisation, comparator
.include {header}
.include {netlist}

vdd vdd 0 {{vdd}}
vss vss 0 0

* INPUTS
* half the difference on each side of the common mode, set by alter
vcommon common 0 0.75
vinp srcp common 0
vinn srcn common 0
rinp srcp inp 3k
rinn srcn inn 3k
xcinp inp vss cap_cmim w=20u l=20u
xcinn inn vss cap_cmim w=20u l=20u

* STROBE
vstrobe strobesrc 0 pulse(0 {{vdd}} 2n 1n 1n 40n 100n)
rstrobe strobesrc strobein 100
xstrobe strobein strobe strobeb vdd vss switch_driver

* TRIM
vcode0 codesrc0 0 0
vcode1 codesrc1 0 0
vcode2 codesrc2 0 0
vcode3 codesrc3 0 0
vcode4 codesrc4 0 0
rcode0 codesrc0 trim0 100
rcode1 codesrc1 trim1 100
rcode2 codesrc2 trim2 100
rcode3 codesrc3 trim3 100
rcode4 codesrc4 trim4 100
vhalf halfsrc 0 0
rhalf halfsrc trim_half 100

xdut inp inn strobe trim0 trim1 trim2 trim3 trim4 trim_half comp vdd vss comparator
xload comp load loadb vdd vss switch_driver
{nodesets("xdut", guess)}
.control
set num_threads=1
option method=gear reltol=1e-4
save v(comp) v(vdd) v(strobe) v(xdut.setp) v(xdut.setn) v(xdut.outp) v(xdut.outn)
op
let supply = v(vdd)
set supply = "$&supply"
destroy all

* The latch split is read 1.2 ns after the strobe until the decision runs give
* the time at 1 mV, which is 1.1 to 1.8 ns over the corners
set split_time = 1.2e-9
{search("mid")}
* DECISION TIME
* at 1 mV and 10 mV above the trip point of code 16
{trim_lines(16, 0)}
{input_lines("$trip_mid + 1e-3")}
{DECISION_RUN}
{decision_delay()}
if delay <= 0
  echo "no decision at 1 mV"
  quit 1
end
echo "decision_delay 1e-3 $&delay"
set split_time = "$&delay"
destroy all
{input_lines("$trip_mid + 10e-3")}
{DECISION_RUN}
{decision_delay()}
if delay <= 0
  echo "no decision at 10 mV"
  quit 1
end
echo "decision_delay 10e-3 $&delay"
destroy all

{searches}
.endc
.end
"""


# RUNS

def ngspice(folder, deck, log, errors):
    """Runs ngspice on deck in folder, writing to the open files; its exit code and its own CPU seconds.

    wait4 gives this run's own CPU, also while another ngspice runs beside it.
    """
    process = subprocess.Popen(["ngspice", "-b", deck], cwd=folder, stdout=log, stderr=errors)
    _, wait_status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(wait_status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run(folder, name, text):
    folder.mkdir(parents=True, exist_ok=True)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    (folder / f"{name}.sp").write_text(text)
    # Notes on stderr break echoed lines when both share one file.
    with open(folder / f"{name}.log", "w") as log, open(folder / f"{name}.err", "w") as errors:
        status, seconds = ngspice(folder, f"{name}.sp", log, errors)
    with open(folder / "cpu_seconds.txt", "a") as record:
        record.write(f"{name} {seconds:.2f}\n")
    log_text = (folder / f"{name}.log").read_text(errors="replace")
    both = log_text + (folder / f"{name}.err").read_text(errors="replace")
    # a guess on a node that is not there means the deck names the wrong comparator
    for marker in ("Error", "error:", "Timestep too small", "timestep too small", "aborted", "non-existent node"):
        if marker in both:
            raise CharacterisationError(f"ngspice reported '{marker}' in {folder / name}.log or .err")
    if status:
        raise CharacterisationError(f"ngspice exited with {status} on {folder / name}.log")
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


def bench_deck(name, header, netlist, guess, comparators, leave_out=None):
    """A plain bench deck of the project with the models, cells and operating point guesses put in front.

    leave_out names a section of the control block, from its title comment to the
    first 'end' after it, that the model does not need.
    """
    # signoff puts the project's root for $ROOT, and so does this
    lines = (ROOT / "benches" / f"{name}.sp").read_text().replace("$ROOT", str(ROOT)).splitlines()
    if leave_out:
        first = lines.index(f"* {leave_out}") if f"* {leave_out}" in lines else None
        if first is None or "end" not in lines[first:]:
            raise CharacterisationError(f"benches/{name}.sp has no section '{leave_out}' closed by 'end'")
        last = lines.index("end", first)
        lines = lines[:first] + lines[last + 1:]
    guesses = [nodesets(instance, guess).rstrip() for instance in comparators]
    return "\n".join([lines[0], f".include {header}", f".include {netlist}"] + guesses + lines[1:]) + "\n"


# DAC LEVELS DECK
# The tap multiplexers and the array switches leak into the buses, and the bus
# current lifts the ladder node that the bus is on. At ff_hot that raised the low
# taps by about 0.4 mV (failure note 'Model codes a quarter LSB high at ff_hot').
# Ladders, multiplexers and arrays as in the converter, groups on the even bus,
# inputs at the level of the even bus's node and top plates held at 0.75 V,
# give both buses of each side at a set of tap indexes, and every ladder node
# with the buses at tap index 64. The comparator draws nothing from the buses and
# is left out, so each operating point converges in a few iterations. The bus
# level of any other node is its ladder node plus the bus's lift over it,
# interpolated over the tap index. Ladder nodes and buses come from one deck, so
# that on a mismatch sample they hold the same draws.
BUS_INDEXES = (0, 16, 32, 48, 64, 80, 96, 112, 128)
LADDER_INDEX = 64


def multiplexer(side, prefix):
    """tap_mux of one side on its ladder, every select line on a source of its own, all off."""
    taps = " ".join(f"{prefix}{64 + i}" if side == "pos" else f"{prefix}{192 - i}" for i in range(130))
    lines = []
    for bus in ("e", "o"):
        for kind, count in (("tap", 8), ("seg", 9)):
            lines += [f"{side}_{bus}{kind}{k}" for k in range(count)] + [f"{side}_{bus}{kind}b{k}" for k in range(count)]
    sources = [f"v{line} {line} 0 {{vdd}}" if line[-2] == "b" else f"v{line} {line} 0 0" for line in lines]
    return f"xmux_{side} vdd vss {taps} {' '.join(lines)} even_{side} odd_{side} tap_mux\n" + "\n".join(sources) + "\n"


def select(index):
    """alter lines that put both sides' even bus on tap index index and the odd bus on the next."""
    segment, position = divmod(index // 2, 8)
    lines = []
    for side in ("pos", "neg"):
        for bus in ("e", "o"):
            for kind, count, chosen in (("tap", 8, position), ("seg", 9, segment)):
                for k in range(count):
                    on = k == chosen
                    lines.append(f"alter v{side}_{bus}{kind}{k} dc = {'$supply' if on else '0'}")
                    lines.append(f"alter v{side}_{bus}{kind}b{k} dc = {'0' if on else '$supply'}")
    return "\n".join(lines)


def levels_deck(header, netlist):
    runs = []
    for index in BUS_INDEXES:
        runs += [select(index),
                 f"let level_pos = $reference*{64 + index}/256",
                 f"let level_neg = $reference*{192 - index}/256",
                 "alter vinput_pos dc = $&level_pos",
                 "alter vinput_neg dc = $&level_neg",
                 "op",
                 f'echo "bus_level {index} $&v(even_pos) $&v(odd_pos) $&v(even_neg) $&v(odd_neg)"']
        if index == LADDER_INDEX:
            runs.append(echo_nodes())
        runs.append("destroy all")
    newline = "\n"
    return f"""sar_adc model characterisation, bus levels
.include {header}
.include {netlist}
{SUPPLIES}
{ladder("pos", "lp")}{ladder("neg", "ln")}
* MULTIPLEXERS
{multiplexer("pos", "lp")}{multiplexer("neg", "ln")}
* ARRAYS
* every group on the even bus, sample and reset open
vsample sample 0 0
vsample_b sample_b 0 {{vdd}}
vreset reset 0 0
vreset_b reset_b 0 {{vdd}}
{group_controls("group")}{array("pos", "lp", "vinp", "group")}{array("neg", "ln", "vinn", "group")}
vinput_pos vinp 0 0.6
vinput_neg vinn 0 0.6
vtop_pos top_pos 0 0.75
vtop_neg top_neg 0 0.75
* KLU orders the matrix of the two multiplexers in a hundredth of the time of the
* default solver, and gave the same bus levels
.option klu

.control
set num_threads=1
option method=gear reltol=1e-4
op
let supply = v(vdd)
set supply = "$&supply"
let reference = v(vref_in)
set reference = "$&reference"
destroy all
{group_state("group", {0, 1, 2, 3})}
{newline.join(runs)}
.endc
.end
"""




# PARAMETERS

def guess_levels(text):
    """Levels of the comparator's own nets in the guess deck."""
    levels = {node: number(value) for node, value in re.findall(rf"^xguess\.(\w+) = ({NUMBER})\s*$", text, re.M)}
    missing = [node for node in GUESSED_NODES if node not in levels]
    if missing:
        raise CharacterisationError(f"the operating point guess has no level for {', '.join(missing)}")
    return {node: levels[node] for node in GUESSED_NODES}


def dac_parameters(text):
    parameters = {}
    for side in ("pos", "neg"):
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
    for name, value, low, high, width, _ in rows(text, "trip_point", 6):
        value, low, high, width = number(value), number(low), number(high), number(width)
        resolution = (high - low) / 2**TRIP_WINDOWS[name][2]
        # the printed figures carry six digits
        if width > resolution * (1 + 1e-5):
            raise CharacterisationError(f"trip point {name} left in a bracket of {width:g} V, more than {resolution:g} V")
        if min(value - low, high - value) < resolution:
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


def dac_levels(text):
    """Bus level of each ladder node as the sequencer picks it: the node with the buses at tap
    index 64, and the lift of the bus over its node interpolated over the tap index."""
    parameters = {}
    nodes = {}
    for side in ("pos", "neg"):
        found = {int(k): number(v) for k, v in rows(text, f"ladder_{side}", 2)}
        if sorted(found) != list(NODES):
            raise CharacterisationError(f"ladder_{side} nodes missing")
        nodes[side] = found
    lifts = {}
    for fields in rows(text, "bus_level", 5):
        index = int(number(fields[0]))
        if index not in BUS_INDEXES or any(index in found for found in lifts.values()):
            raise CharacterisationError(f"bus levels at tap index {index} unexpected or repeated")
        for (side, odd), value in zip((("pos", 0), ("pos", 1), ("neg", 0), ("neg", 1)), fields[1:]):
            node = 64 + index + odd if side == "pos" else 192 - index - odd
            lifts.setdefault((side, odd), {})[index] = number(value) - nodes[side][node]
    if len(lifts) != 4 or any(sorted(found) != list(BUS_INDEXES) for found in lifts.values()):
        raise CharacterisationError(f"bus levels missing, tap indexes {sorted(lifts.get(('pos', 0), {}))}")
    for side in ("pos", "neg"):
        for node in NODES:
            # tap index of the node, and the bus that reaches it
            index = node - 64 if side == "pos" else 192 - node
            odd = index % 2
            found = lifts[(side, odd)]
            position = min(max(index - odd, BUS_INDEXES[0]), BUS_INDEXES[-1])
            for first, last in zip(BUS_INDEXES, BUS_INDEXES[1:]):
                if position <= last:
                    lift = found[first] + (found[last] - found[first]) * (position - first) / (last - first)
                    break
            parameters[(f"ladder_{side}", node)] = nodes[side][node] + lift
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
    (work / "cpu_seconds.txt").unlink(missing_ok=True)
    parameters = {("temperature", 0): float(os.environ["SIGNOFF_TEMP"]) + 273.15}
    guess = guess_levels(run(work, "guess", guess_deck(header, netlist)))
    decks = {"dac": dac_deck(header, netlist, guess),
             "reset": reset_deck(header, netlist, guess),
             "trip": trip_deck(header, netlist, guess),
             "noise": bench_deck("noise", header, netlist, guess, ["xdut"],
                                 leave_out="PREAMP GAIN OVER THE TOP-PLATE COMMON MODE"),
             "dacnoise": bench_deck("dacnoise", header, netlist, guess, ["xcomparator", "xcomparator_clean"]),
             "levels": levels_deck(header, netlist)}
    # One deck at a time. Side by side they raised the linearity bench's CPU by 13%
    # in a whole run, where every core already has a run of its own.
    logs = {name: run(work, name, text) for name, text in decks.items()}
    parameters.update(dac_parameters(logs["dac"]))
    parameters.update(reset_parameters(logs["reset"]))
    parameters.update(trip_parameters(logs["trip"]))
    parameters.update(noise_parameters(logs["noise"], logs["dacnoise"]))
    parameters.update(dac_levels(logs["levels"]))
    return write(folder / "parameters.txt", parameters, os.environ.get("SIGNOFF_CORNER", ""))
