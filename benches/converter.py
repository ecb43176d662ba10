import os
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from measure import converter  # noqa: E402
from measure.waveform import RecordError, read_table  # noqa: E402
from model import run as model_run  # noqa: E402
from model.characterise import SPICEINIT, CharacterisationError, characterise, ngspice  # noqa: E402

# SCHEDULE
PERIOD = 500e-9
FRAME = 20 * PERIOD
RELEASE = 1.0e-6                # rst_n rises between clock edges
CALIBRATION_CYCLES = 29         # nominal from reset release, only to place the inputs; the figure is measured
TARGETS = (100, 900, 400, 650)  # four DC inputs held mid-code, 100 then 900 for the largest input step
EDGE = 10e-9
RAMP = 200e-9                   # supply ramp at power-up
SETTLE = 1e-6                   # the input must be still over the last part of tracking
LIBRARY = ROOT / "build" / "rtl" / "sar_sequencer.so"

SIGNALS = ["clk", "rst_n", "done", "cal_done", "sample", "vinp", "vinn", "vdd", "idd", "vref", "vref_pin", "iref"] + \
    [f"code{bit}" for bit in range(converter.BITS)] + [f"trim{bit}" for bit in range(5)]


def first_frame():
    return RELEASE + (CALIBRATION_CYCLES + 1) * PERIOD


def input_steps():
    """PWL points of vinp and vinn.

    Input k changes three quarters into frame k-1, after that frame has sampled, so a
    calibration a few cycles longer or shorter than nominal still finds it settled.
    """
    points_p, points_n = [(0.0, 0.6)], [(0.0, 0.6)]
    for index, code in enumerate(TARGETS):
        differential = (code + 0.5) * converter.LSB - 0.6
        change = first_frame() + (index - 0.25) * FRAME if index else 2e-6
        points_p += [(change, points_p[-1][1]), (change + EDGE, 0.6 + differential / 2)]
        points_n += [(change, points_n[-1][1]), (change + EDGE, 0.6 - differential / 2)]
    return points_p, points_n


def pwl(points):
    return "pwl(" + " ".join(f"{t:.9g} {v:.9g}" for t, v in points) + ")"


def deck(header, netlist, vdd, vref):
    points_p, points_n = input_steps()
    stop = first_frame() + len(TARGETS) * FRAME + PERIOD
    save = " ".join(SIGNALS)
    return f"""* sar_adc converter bench
.include {header}
.include {netlist}
.include {ROOT}/spice/sar_adc.sp
* The top plates float through the conversion, so their charge is only as good
* as the solver's current tolerance. At reltol 1e-3 the error reached 1 fC, about
* 2 LSB, and moved codes by one when a probe was added.
* KLU is 18 % faster here than the default solver, with the same codes.
* Trapezoidal integration takes 10 to 18 % less CPU than gear, with the same codes
* at every corner and on both samples, and power within 0.03 %.
.option method=trap reltol=1e-4 klu

* SUPPLIES
* Both ramp up from zero and the run starts from rest (uic). The operating point
* with the sequencer outputs still undefined does not converge at ss_cold.
vsupply vdd 0 pwl(0 0 {RAMP:.9g} {vdd})
vreference vref_source 0 pwl(0 0 {RAMP:.9g} {vref})
rreference vref_source vref 50

* INPUTS THROUGH 1 KOHM
vsignalp vinp_source 0 {pwl(points_p)}
vsignaln vinn_source 0 {pwl(points_n)}
rsignalp vinp_source vinp 1k
rsignaln vinn_source vinn 1k

* CLOCK, RESET, ENABLE
vclock clk_source 0 pulse(0 {vdd} {PERIOD / 2:.9g} 1n 1n {PERIOD / 2 - 1e-9:.9g} {PERIOD:.9g})
rclock clk_source clk 100
vreset rst_source 0 pwl(0 0 {RELEASE:.9g} 0 {RELEASE + 1e-9:.9g} {vdd})
rreset rst_source rst_n 100
venable en_source 0 pwl(0 0 0.5u 0 0.501u {vdd})
renable en_source en 100

xadc vinp vinn vref vdd 0 clk rst_n en code0 code1 code2 code3 code4 code5 code6 code7 code8 code9 done cal_done sar_adc

* OUTPUT LOADS
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
ccode6 code6 0 20f
ccode7 code7 0 20f
ccode8 code8 0 20f
ccode9 code9 0 20f
cdone done 0 20f
ccaldone cal_done 0 20f

.control
set wr_singlescale
set wr_vecnames
* XSPICE devices make ngspice cut trtol to 1, which held the step near 10 ps
* through every switching edge. xtrtol restores the default of 7, which every
* other bench runs at. The plates moved by at most 5 uV at the strobes and the
* codes stayed (see the note on converter run time). Looser settings flipped a
* marginal code or drew a false supply current after a strobe, and a longer
* step limit than 20 ns cut the DAC settling tails short.
set xtrtol=7
save v(clk) v(rst_n) v(done) v(cal_done) v(xadc.sample) v(vinp_source) v(vinn_source) v(vdd) v(vref_source) v(vref) i(vsupply) i(vreference) {' '.join(f'v(code{b})' for b in range(10))} {' '.join(f'v(xadc.trim{b})' for b in range(5))}
tran 2n {stop:.9g} 0 20n uic
let clk = v(clk)
let rst_n = v(rst_n)
let done = v(done)
let cal_done = v(cal_done)
let sample = v(xadc.sample)
let vinp = v(vinp_source)
let vinn = v(vinn_source)
let vdd = v(vdd)
let idd = -i(vsupply)
let vref_pin = v(vref)
* the node vector vref is only read before this line, which reuses its name
let vref = v(vref_source)
let iref = -i(vreference)
{chr(10).join(f'let code{b} = v(code{b})' for b in range(10))}
{chr(10).join(f'let trim{b} = v(xadc.trim{b})' for b in range(5))}
wrdata waves.txt {save}
.endc
.end
"""


def simulate(folder, text):
    (folder / "converter.sp").write_text(text)
    pdk = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
    (folder / ".spiceinit").write_text(SPICEINIT.format(pdk=pdk))
    link = folder / LIBRARY.name
    if not LIBRARY.exists():
        raise RecordError(f"{LIBRARY} is missing: run 'make sequencer' first")
    if link.is_symlink() or link.exists():
        link.unlink()
    link.symlink_to(LIBRARY)
    with open(folder / "converter.log", "w") as log:
        status, seconds = ngspice(folder, "converter.sp", log, subprocess.STDOUT)
    text = (folder / "converter.log").read_text(errors="replace")
    for marker in ("Error", "error:", "Timestep too small", "timestep too small", "aborted"):
        if marker in text:
            raise RecordError(f"ngspice reported '{marker}', see {folder / 'converter.log'}")
    if status:
        raise RecordError(f"ngspice exited with {status}, see {folder / 'converter.log'}")
    return seconds


def measure(folder, vdd):
    half = vdd / 2
    table = read_table(folder / "waves.txt", SIGNALS)
    cycles, cal_done = converter.calibration_cycles(table, half)
    early = converter.early_outputs(table, half, cal_done)
    # the edge that raises cal_done also writes trim bit 0, so the code is read a cycle later
    trim = converter.trim_code(table, cal_done + PERIOD, half)
    windows = [window for window in converter.track_windows(table, half) if window[1] > cal_done]
    inputs = converter.frame_inputs(table, windows, SETTLE)
    results = [(when, code) for when, code in converter.conversions(table, half) if when > cal_done]
    if len(results) < len(TARGETS) or len(inputs) < len(TARGETS):
        raise RecordError(f"{len(results)} conversions and {len(inputs)} tracking phases after cal_done, "
                          f"expected {len(TARGETS)}")
    # The converter is ratiometric, so the ideal code takes the reference at the macro pin.
    expected, measured = [], []
    for (stop, differential, spread), (when, code) in zip(inputs, results):
        if spread > converter.LSB / 4:
            raise RecordError(f"input moved by {spread * 1e3:.3f} mV while tracking before {stop:g} s")
        reference = converter.value_at(table["time"], table["vref_pin"], stop)
        expected.append(int(converter.ideal_code(differential, reference)))
        measured.append(code)
        print(f"input {differential * 1e3:+.2f} mV: code {code}, ideal {expected[-1]} at vref {reference:.5f} V")
    starts = [start for start, _ in windows[:len(TARGETS)]] + [results[len(TARGETS) - 1][0]]
    power = converter.frame_power(table, starts)
    gain_error = converter.reference_gain_error(table, starts[0], starts[-1])
    current, resistance = converter.reference_input(table, starts[0], starts[-1])
    figures = {"cal_cycles": cycles, "early_outputs": early, "trim_code": trim,
               "code_error_lsb": converter.code_errors(expected, measured), "power_uw": power * 1e6,
               "reference_gain_error_pct": gain_error * 100, "reference_current_ua": current * 1e6,
               "reference_input_kohm": resistance * 1e-3}
    return figures, [differential for _, differential, _ in inputs[:len(TARGETS)]], measured


def agreement(folder, parameters, differentials, measured, trim, sample):
    """Worst code difference of the model's noise-free codes against the transistors on the same inputs,
    and the same for the model's codes with its noise drawn.

    ngspice devices make no noise in a transient, so the transistors are held to the model's
    noise-free codes. The model's parameters come from block simulations at this run's corner.
    At the nominal point the model takes the trim code that the transistors chose. Mismatch
    is drawn device by device in netlist order, so on a mismatch sample the block decks hold
    other draws than the converter, and the model calibrates itself.
    """
    forced = None if sample else trim
    seed = sample or 1
    quiet = model_run.convert_dc(folder / "model_quiet", parameters, differentials, seed=seed, trim=forced, noise=False)
    noisy = model_run.convert_dc(folder / "model", parameters, differentials, seed=seed, trim=forced)
    print(f"model trim code {quiet['trim']}, " + ("its own calibration" if sample else "from the transistors"))
    for differential, code, quiet_code, noisy_code in zip(differentials, measured, quiet["codes"], noisy["codes"]):
        print(f"model input {differential * 1e3:+.2f} mV: noise-free code {quiet_code}, with noise {noisy_code}, "
              f"transistors {code}")
    return converter.code_errors(quiet["codes"], measured), converter.code_errors(noisy["codes"], measured)


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    vref = float(os.environ.get("SIGNOFF_VREF", "1.2"))
    sample = int(os.environ.get("SIGNOFF_SEED") or 0)
    try:
        # The model's block decks do not depend on the transient, so they run beside it.
        # On a mismatch sample they would draw other mismatch than the converter, and
        # model_agreement is judged on the nominal sample alone, so the model is not run there.
        with ThreadPoolExecutor(1) as pool:
            parameters = None if sample else pool.submit(characterise, folder)
            seconds = simulate(folder, deck(os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"], vdd, vref))
            figures, differentials, measured = measure(folder, vdd)
            if parameters is None:
                print(f"model not run on mismatch sample {sample}")
            else:
                figures["model_diff_lsb"], figures["model_noisy_diff_lsb"] = agreement(
                    folder, parameters.result(), differentials, measured, figures["trim_code"], sample)
    except (RecordError, CharacterisationError) as error:
        print(f"converter bench failed: {error}", file=sys.stderr)
        return 1
    figures["transient_cpu_seconds"] = round(seconds, 1)
    # the whole bench: transient, characterisation and model
    figures["cpu_seconds"] = round(model_run.bench_cpu_seconds(), 1)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
