"""Model bench: block simulations for the model's parameters, then the model against the channel's LG peaks."""

import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

from . import model
from .measure import MeasurementError, inl_percent_of_full_scale, line_fit, read_values
from .trim_bench import cpu_seconds

ROOT = Path(__file__).resolve().parents[2]

CHARGES_PC = (1, 2, 4, 8, 15, 25, 35, 50)
HG_LINEAR_PC = (1, 2, 4)
FIRST_NS, SPACING_NS, BASELINE_NS, WINDOW_NS = 300, 600, 50, 100
CODE = 32

# drain currents of the mirror's AC runs, from rest to beyond the 50 pC peak
AC_CURRENTS_UA = (0, 25, 60, 130, 250, 450, 800, 1300, 2000, 2700)
SWEEP_START_UA, SWEEP_STOP_UA, SWEEP_STEP_UA = -40, 2800, 10
SHAPER_SWEEP_UA = 200
# shaper inputs whose capacitance the core deck reads, each a load of the shaper deck
INPUTS = ("hg", "lg", "hgn", "lgn")

# The closed-loop factor has a pole-zero pair near 6 MHz beside its poles near 50 MHz and above, so it takes two
# zeros and three poles, fitted up to 60 MHz, where the shaped pulse has long lost its energy.
SHAPER_ORDER, SHAPER_FIT_HZ = (2, 3), 6e7

# a transient operating point leaves the bias loop wherever the ramp put it
FAILURE = re.compile(r"(?im)^\s*(error|.*failed!)|timestep too small|aborted|transient op|no such vector|not found")

# Plain Newton fails on the core's operating point, and every AC run solves it again, so the core goes straight to
# gmin stepping in steps of 3, as the trim bench does.

# the core as in the channel, with the shaper inputs held where the shapers hold them and the conveyor's drain
# current sensed on its way to the mirror
CORE = """
.include {root}/benches/fixture.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.1
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp dump bias
rbias_hg ibhg 0 50k
rbias_lg iblg 0 50k
xconveyor in conveyor_drain vg vbn 0 conveyor
vdrain conveyor_drain drain 0
xmirror vdd drain hg lg feed vcp hgn lgn mirror
xtrim vdd feed lg dump vcp b0 b1 b2 b3 b4 b5 0 trim
xreplica hg lg hgn lgn vbn vcn 0 replica
xpins b0 b1 b2 b3 b4 b5 code_pins code={code} level={{vdd}}

* wiring between the cells, as in the channel
cwire_in in 0 50f
cwire_drain drain 0 100f
cwire_hg hg 0 50f
cwire_lg lg 0 50f
cwire_hgn hgn 0 50f
cwire_lgn lgn 0 50f
cwire_vcp vcp 0 100f
cwire_feed feed 0 10f

* PMT anode
ipmt anode 0 dc 0 ac 1
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

* shaper inputs at VCM, their currents read as voltages for .noise
.param rest_level = {{0.54*vdd}}
vhg hg 0 dc {{rest_level}} ac 0
vlg lg 0 dc {{rest_level}} ac 0
vhgn hgn 0 dc {{rest_level}} ac 0
vlgn lgn 0 dc {{rest_level}} ac 0
hsense_hg sense_hg 0 vhg 1
hsense_lg sense_lg 0 vlg 1

.option method=gear reltol=1e-5 vntol=1e-9 abstol=1e-14 noopiter gminfactor=3

.control
op
let in_rest = v(in)
let hg_rest = i(vhg)
let lg_rest = i(vlg)
let drain_rest = i(vdrain)
echo "in_rest_v = $&in_rest"
echo "hg_rest_a = $&hg_rest"
echo "lg_rest_a = $&lg_rest"
echo "drain_rest_a = $&drain_rest"

dc ipmt {sweep_start}u {sweep_stop}u {sweep_step}u
wrdata core_sweep.txt v(in) i(vdrain) i(vhg) i(vlg)

{ac_runs}

* shaper input capacitance at 10 MHz, PMT source quiet
alter ipmt dc=0
alter ipmt acmag=0
{input_caps}
alter ipmt acmag=1

* parallel noise at rest, referred to the PMT current
noise v(sense_hg) ipmt dec 10 1k 10g
setplot previous
wrdata core_noise_hg.txt inoise_spectrum
noise v(sense_lg) ipmt dec 10 1k 10g
setplot previous
wrdata core_noise_lg.txt inoise_spectrum
echo "core noise done"
.endc
"""

INPUT_CAP = """alter v{net} acmag=1
ac lin 1 10meg 10meg
let {net}_input_f = imag(-i(v{net})) / (2 * pi * 10e6)
echo "{net}_input_f = $&{net}_input_f"
alter v{net} acmag=0"""

AC_RUN = """alter ipmt dc={current}u
ac dec 10 1meg 20meg
wrdata core_ac_{index}.txt i(vdrain) i(vhg) i(vlg)
echo "core ac {index} done"
"""

# both shapers on the bias block, each input loaded with the capacitance that the core leaves on it
SHAPER = """
.include {root}/circuits/shaper.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.1
xbias vdd 0 ibhg iblg vcm vg vbn vcn vcp dump bias
xshaper_hg hg hgn outhg_p outhg_n vcm ibhg vdd 0 shaper
xshaper_lg lg lgn outlg_p outlg_n vcm iblg vdd 0 shaper
ccore_hg hg 0 {hg_input_f:.6g}
ccore_lg lg 0 {lg_input_f:.6g}
ccore_hgn hgn 0 {hgn_input_f:.6g}
ccore_lgn lgn 0 {lgn_input_f:.6g}
cadc_hgp outhg_p 0 1.6p
cadc_hgn outhg_n 0 1.6p
cadc_lgp outlg_p 0 1.6p
cadc_lgn outlg_n 0 1.6p
itest_hg 0 hg dc 0 ac 1
itest_lg 0 lg dc 0 ac 0

* one feedback resistor and one feedback capacitor, alone
vresistor resistor 0 dc 0.1 ac 0
xresistor resistor 0 0 rsil w=1u l=714u
vcapacitor capacitor 0 dc 0 ac 1
xcapacitor capacitor 0 cap_cmim w=57.7u l=57.7u

.option method=gear reltol=1e-6 vntol=1e-9 abstol=1e-14

.control
op
let feedback_ohm = 0.1 / abs(i(vresistor))
let hg_offset = v(outhg_p) - v(outhg_n)
let lg_offset = v(outlg_p) - v(outlg_n)
echo "feedback_ohm = $&feedback_ohm"
echo "hg_offset_v = $&hg_offset"
echo "lg_offset_v = $&lg_offset"

ac dec 10 10k 1g
let feedback_f = imag(-i(vcapacitor)) / (2 * pi * frequency)
wrdata shaper_ac_hg.txt v(outhg_p)-v(outhg_n) feedback_f
alter itest_hg acmag=0
alter itest_lg acmag=1
ac dec 10 10k 1g
wrdata shaper_ac_lg.txt v(outlg_p)-v(outlg_n)

* clipping under a DC input current
dc itest_hg 0 {sweep}u 5u
wrdata shaper_clip_hg.txt v(outhg_p)-v(outhg_n)
dc itest_lg 0 {sweep}u 5u
wrdata shaper_clip_lg.txt v(outlg_p)-v(outlg_n)

* shaper noise referred to its input current, HG
alter itest_lg acmag=0
alter itest_hg acmag=1
noise v(outhg_p,outhg_n) itest_hg dec 10 1k 10g
setplot previous
wrdata shaper_noise_hg.txt inoise_spectrum
echo "shaper noise done"
.endc
"""

# the whole channel, LG peaks from 1 to 50 pC with HG saturated, as in the linearity bench
CHANNEL = """
.include {root}/circuits/channel.sp
.include {root}/benches/fixture.sp
vsupply supply 0 {{vdd}}
rsupply supply vdd 0.1
xdut in outhg_p outhg_n outlg_p outlg_n b0 b1 b2 b3 b4 b5 vdd 0 channel
xpins b0 b1 b2 b3 b4 b5 code_pins code={code} level={{vdd}}
xadc_hg outhg_p outhg_n adc_load
xadc_lg outlg_p outlg_n adc_load

ipmt anode 0 pwl({pulses})
cpmt anode 0 10p
rpmt anode 0 1meg
rseries anode in 10

.option method=gear reltol=1e-4
.save v(outhg_p) v(outhg_n) v(outlg_p) v(outlg_n)

.control
tran 1n {stop}n 0 1n
let hg = v(outhg_p) - v(outhg_n)
let lg = v(outlg_p) - v(outlg_n)
{measures}
.endc
"""

MEASURE = """meas tran {gain}{index}_base avg {gain} from={base}n to={start}n
meas tran {gain}{index}_top max {gain} from={start}n to={end}n
let {gain}{index} = {gain}{index}_top - {gain}{index}_base
echo "{gain}{index} = $&{gain}{index}"
"""


def pulse_starts():
    return [FIRST_NS + index * SPACING_NS for index in range(len(CHARGES_PC))]


def channel_deck():
    points, measures = ["0 0"], []
    for index, (start, charge) in enumerate(zip(pulse_starts(), CHARGES_PC)):
        rise, fall = model.RISE_S * 1e9, model.FALL_S * 1e9
        points.append(f"{start}n 0 {start + rise:g}n {charge / 20:g}m {start + rise + fall:g}n 0")
        for gain in ("hg", "lg"):
            measures.append(MEASURE.format(gain=gain, index=index, base=start - BASELINE_NS, start=start,
                                           end=start + WINDOW_NS))
    measures.append("echo \"lg_base = $&lg0_base\"\necho \"hg_base = $&hg0_base\"")
    stop = pulse_starts()[-1] + SPACING_NS // 2
    return CHANNEL.format(root=ROOT, code=CODE, pulses=" ".join(points), stop=stop, measures="\n".join(measures))


def core_deck():
    runs = "\n".join(AC_RUN.format(current=current, index=index) for index, current in enumerate(AC_CURRENTS_UA))
    caps = "\n".join(INPUT_CAP.format(net=net) for net in INPUTS)
    return CORE.format(root=ROOT, code=CODE, sweep_start=SWEEP_START_UA, sweep_stop=SWEEP_STOP_UA,
                       sweep_step=SWEEP_STEP_UA, ac_runs=runs, input_caps=caps)


def shaper_deck(input_f):
    return SHAPER.format(root=ROOT, **{f"{net}_input_f": value for net, value in input_f.items()},
                         sweep=SHAPER_SWEEP_UA)


def run(folder, name, body, header, netlist):
    """Write the deck, run ngspice on one thread and return its log. A failed or noisy run raises."""
    # Decks are named apart from the circuits' files, because ngspice looks for a relative .include (channel.sp
    # includes shaper.sp) beside the netlist, which sits in this folder too.
    for stale in folder.glob(f"{name}_*.txt"):
        stale.unlink()
    deck = folder / f"model_{name}.sp"
    deck.write_text(f"* model {name}\n{header}\n.include {netlist}\n{body}\n.end\n")
    log = folder / f"model_{name}.log"
    with open(log, "w") as output:
        result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text()
    if result.returncode != 0 or FAILURE.search(text):
        raise RuntimeError(f"ngspice failed in the {name} deck; see {log}")
    return text


def wrdata(path, width, what):
    """A wrdata file as a finite table of the given width, or an error that names it."""
    if not path.exists():
        raise MeasurementError(f"{path.name} was not written")
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != width or data.shape[0] < 2 or not np.all(np.isfinite(data)):
        raise MeasurementError(f"{path.name}: expected {what}, got {data.shape}")
    return data


def columns(path, count):
    """The value columns of a wrdata file, which repeats the scale before every vector."""
    data = wrdata(path, 2 * count, f"{count} vectors of finite values")
    return data[:, 0], [data[:, 2 * index + 1] for index in range(count)]


def complex_columns(path, count):
    """Scale and complex vectors of an AC wrdata file (real and imaginary part of each)."""
    data = wrdata(path, 3 * count, f"{count} complex vectors of finite values")
    return data[:, 0], [data[:, 3 * index + 1] + 1j * data[:, 3 * index + 2] for index in range(count)]


def fit_rational(frequency, response, zeros, poles):
    """Numerator and denominator (rising powers of s, denominator[0] = 1) by Levy's linear least squares, each
    equation weighted by 1/|response|, in s scaled to the top frequency. Unstable fits are refused."""
    scale = 2 * np.pi * np.max(frequency)
    x = 2j * np.pi * frequency / scale
    basis = np.array([x ** power for power in range(zeros + 1)] + [-response * x ** power for power in range(1, poles + 1)]).T
    weight = np.concatenate([1 / np.abs(response)] * 2)
    matrix = np.vstack([basis.real, basis.imag]) * weight[:, None]
    solution, *_ = np.linalg.lstsq(matrix, np.concatenate([response.real, response.imag]) * weight, rcond=None)
    numerator = solution[:zeros + 1] / scale ** np.arange(zeros + 1)
    denominator = np.concatenate([[1.0], solution[zeros + 1:] / scale ** np.arange(1, poles + 1)])
    if np.any(np.roots(denominator[::-1]).real >= 0) or numerator[0] <= 0:
        raise MeasurementError(f"a response does not fit a stable low-pass of {zeros} zeros and {poles} poles")
    s = 2j * np.pi * frequency
    fitted = np.polyval(numerator[::-1], s) / np.polyval(denominator[::-1], s)
    return numerator, denominator, float(np.max(np.abs(fitted / response - 1)))


def fit_denominator(frequency, response, order):
    """Real c0..cN with 1/response = c0 + c1 s + ... + cN s^N, by least squares over real and imaginary parts."""
    numerator, denominator, error = fit_rational(frequency, response, 0, order)
    return denominator / numerator[0], error


def core_parameters(folder, text):
    """Conveyor and mirror from the core deck: DC transfer, poles at each current, input capacitances, noise."""
    values = read_values(text, [f"{net}_input_f" for net in INPUTS])
    pulled, (v_in, drain, hg, lg) = columns(folder / "core_sweep.txt", 4)
    drain = -drain
    conductance = -np.gradient(pulled, v_in)
    if np.any(conductance <= 0) or np.any(np.diff(drain) <= 0):
        raise MeasurementError("the conveyor's input conductance or drain current does not rise with current")

    pulled_ac = np.array(AC_CURRENTS_UA) * 1e-6
    drain_ac = np.interp(pulled_ac, pulled, drain)
    conveyor_tau, coefficients, worst = [], {"hg": [], "lg": []}, 0.0
    for index in range(len(AC_CURRENTS_UA)):
        frequency, (drain_response, hg_response, lg_response) = complex_columns(folder / f"core_ac_{index}.txt", 3)
        single, error = fit_denominator(frequency, -drain_response, 1)
        conveyor_tau.append(single[1] / single[0])
        worst = max(worst, error)
        for gain, response in (("hg", hg_response), ("lg", lg_response)):
            fitted, error = fit_denominator(frequency, response / -drain_response, 2)
            coefficients[gain].append(fitted[1:] / fitted[0])
            worst = max(worst, error)

    # the capacitance of IN beside the anode, from the AC poles against the DC conductance
    resistance = model.SERIES_OHM + 1 / np.interp(pulled_ac, pulled, conductance)
    input_f = float(np.median(np.array(conveyor_tau) / resistance)) - model.ANODE_F
    if not 0 <= input_f < model.ANODE_F:
        raise MeasurementError(f"the conveyor's input pole gives {input_f:g} F beside the anode")
    pole_error = np.max(np.abs((model.ANODE_F + input_f) * resistance / np.array(conveyor_tau) - 1))

    mirrors = {}
    for gain, output in (("hg", hg), ("lg", lg)):
        first, second = np.array(coefficients[gain]).T
        mirrors[gain] = model.Mirror(model.Table.of(drain_ac, first, f"{gain} mirror a", positive=True),
                                     model.Table.of(drain_ac, second, f"{gain} mirror b", positive=True),
                                     model.Table.of(drain, output, f"{gain} mirror output"),
                                     model.copy_fingers(gain, CODE))
    parallel = {}
    for gain in ("hg", "lg"):
        frequency, (density,) = columns(folder / f"core_noise_{gain}.txt", 1)
        parallel[gain] = density ** 2
    core = dict(input_conductance=model.Table.of(pulled, conductance, "input conductance", positive=True),
                drain=model.Table.of(pulled, drain, "drain current"), input_f=input_f, hg=mirrors["hg"],
                lg=mirrors["lg"])
    checks = {"fit_error": worst, "conveyor_pole_error": float(pole_error)}
    return core, (frequency, parallel, {net: values[f"{net}_input_f"] for net in INPUTS}), checks


def shaper_parameters(folder, text):
    """Feedback parts, closed-loop factor, swing and offset of each shaper, and the HG shaper's input noise."""
    values = read_values(text, ["feedback_ohm", "hg_offset_v", "lg_offset_v"])
    frequency, (closed_hg, capacitance) = complex_columns(folder / "shaper_ac_hg.txt", 2)
    feedback_f = float(np.median(capacitance.real))
    lg_frequency, (closed_lg,) = complex_columns(folder / "shaper_ac_lg.txt", 1)
    if lg_frequency.shape != frequency.shape:
        raise MeasurementError("the two shapers' AC runs differ in frequency")

    s = 2j * np.pi * frequency
    feedback = values["feedback_ohm"] / (1 + s * values["feedback_ohm"] * feedback_f)
    band = frequency <= SHAPER_FIT_HZ
    stages, worst = {}, 0.0
    for gain, closed in (("hg", closed_hg), ("lg", closed_lg)):
        numerator, denominator, error = fit_rational(frequency[band], closed[band] / feedback[band], *SHAPER_ORDER)
        worst = max(worst, error)
        _, (swing,) = columns(folder / f"shaper_clip_{gain}.txt", 1)
        stages[gain] = model.Shaper(values["feedback_ohm"], feedback_f, tuple(numerator), tuple(denominator),
                                    float(np.max(swing)), values[f"{gain}_offset_v"])
    noise_frequency, (density,) = columns(folder / "shaper_noise_hg.txt", 1)
    return stages, (noise_frequency, density ** 2), {"shaper_fit_error": worst}


def series_density(stage, frequency, input_density, input_f, kelvin):
    """Shaper noise at its input current, less the feedback resistors, as a voltage density at the input."""
    feedback = 2 * 4 * model.BOLTZMANN * kelvin / stage.feedback_ohm
    admittance = np.abs(1 / stage.feedback_ohm + 2j * np.pi * frequency * (stage.feedback_f + input_f)) ** 2
    return (input_density - feedback) / admittance


def transistor_peaks(text):
    names = [f"{gain}{index}" for gain in ("hg", "lg") for index in range(len(CHARGES_PC))]
    values = read_values(text, names + ["hg_base", "lg_base"])
    high = np.array([values[f"hg{index}"] for index in range(len(CHARGES_PC))])
    low = np.array([values[f"lg{index}"] for index in range(len(CHARGES_PC))])
    return high, low, values["hg_base"], values["lg_base"]


def read_from(folder, name, reader, text):
    """What reader takes from a deck's log and files, or an error that names the log."""
    try:
        return reader(folder, text)
    except (MeasurementError, model.ModelError) as error:
        raise RuntimeError(f"{error}; see {folder / f'model_{name}.log'}") from error


def main():
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = os.environ["SIGNOFF_NETLIST"]
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    started = time.monotonic()

    # the channel's transient runs beside the block decks, which follow one another
    with ThreadPoolExecutor(1) as pool:
        channel = pool.submit(run, folder, "channel", channel_deck(), header, netlist)
        try:
            core_text = run(folder, "core", core_deck(), header, netlist)
            core, (frequency, parallel, input_f), checks = read_from(folder, "core", core_parameters, core_text)
            shaper_text = run(folder, "shaper", shaper_deck(input_f), header, netlist)
            stages, (noise_frequency, shaper_density), shaper_checks = read_from(folder, "shaper", shaper_parameters,
                                                                                 shaper_text)
        finally:
            channel_text = channel.result()

    if not np.allclose(noise_frequency, frequency, rtol=1e-9):
        raise MeasurementError("the core and shaper noise runs differ in frequency")
    series = series_density(stages["hg"], frequency, shaper_density, input_f["hg"], kelvin)
    noise = model.Noise(frequency, parallel, series, input_f, kelvin)
    parameters = model.Parameters(shaper_hg=stages["hg"], shaper_lg=stages["lg"], noise=noise, **core)
    figures = model.summary(parameters, CHARGES_PC, HG_LINEAR_PC, CODE)

    high, low, hg_base, lg_base = read_from(folder, "channel", lambda _, text: transistor_peaks(text), channel_text)
    error = figures["lg_peaks"] / low - 1
    transistor_hg_gain = line_fit(HG_LINEAR_PC, high[:len(HG_LINEAR_PC)])[0]
    transistor_lg_gain = line_fit(HG_LINEAR_PC, low[:len(HG_LINEAR_PC)])[0]

    # parameters
    print(f"conveyor_input_ohm_at_rest = {1 / parameters.input_conductance(0.0):.2f}")
    print(f"conveyor_input_pf = {core['input_f'] * 1e12:.4f}")
    for gain in ("hg", "lg"):
        mirror, stage = getattr(parameters, gain), getattr(parameters, f"shaper_{gain}")
        rest = parameters.drain(0.0)
        print(f"{gain}_mirror_pole_ns_at_rest = {mirror.first(rest) * 1e9:.3f}")
        print(f"{gain}_mirror_pole_ns_at_peak = {mirror.first(rest + 2.5e-3) * 1e9:.3f}")
        print(f"{gain}_residual_ua = {mirror.output(rest) * 1e6:.4f}")
        print(f"{gain}_shaper_loop_gain = {stage.loop_gain:.2f}")
        print(f"{gain}_shaper_clip_v = {stage.clip_v:.4f}")
    print(f"feedback_ohm = {stages['hg'].feedback_ohm:.1f}")
    print(f"feedback_pf = {stages['hg'].feedback_f * 1e12:.4f}")
    print(f"block_fit_error_pct = {max(checks['fit_error'], shaper_checks['shaper_fit_error']) * 100:.3f}")
    print(f"conveyor_pole_error_pct = {checks['conveyor_pole_error'] * 100:.3f}")

    # side by side
    for charge, model_peak, peak in zip(CHARGES_PC, figures["lg_peaks"], low):
        print(f"model_lg_peak_v = {model_peak:.5f} at {charge} pC")
        print(f"transistor_lg_peak_v = {peak:.5f} at {charge} pC, extracted core")
        print(f"lg_peak_difference_pct = {(model_peak / peak - 1) * 100:+.3f} at {charge} pC")
    side_by_side = [("hg_gain_v_per_pc", figures["hg_gain"], transistor_hg_gain, 5),
                    ("lg_gain_v_per_pc", figures["lg_gain"], transistor_lg_gain, 6),
                    ("ratio", figures["ratio"], transistor_hg_gain / transistor_lg_gain, 5),
                    ("ratio_error_pct", figures["ratio_error_pct"], (transistor_hg_gain / transistor_lg_gain / model.TARGET_RATIO - 1) * 100, 4),
                    ("hg_pedestal_v", figures["hg_pedestal"], hg_base, 5),
                    ("lg_pedestal_v", figures["lg_pedestal"], lg_base, 5),
                    ("lg_inl_pct_fs", figures["lg_inl_pct_fs"], inl_percent_of_full_scale(CHARGES_PC, low), 4)]
    for name, from_model, from_transistors, digits in side_by_side:
        print(f"model_{name} = {from_model:.{digits}f}")
        print(f"transistor_{name} = {from_transistors:.{digits}f} extracted core")
    print(f"model_hg_enc_fc = {figures['hg_enc_fc']:.4f} estimated from .noise of the blocks")
    print(f"model_lg_enc_fc = {figures['lg_enc_fc']:.4f} estimated from .noise of the blocks")
    print(f"model_seconds = {time.monotonic() - started:.1f}")
    print(f"model_cpu_seconds = {cpu_seconds():.1f}")
    print(f"lg_peak_error_pct = {np.max(np.abs(error)) * 100:.4f}")


if __name__ == "__main__":
    try:
        main()
    except (model.ModelError, MeasurementError, RuntimeError, KeyError, ValueError, OSError) as error:
        print(f"model bench failed: {error}", file=sys.stderr)
        sys.exit(1)
