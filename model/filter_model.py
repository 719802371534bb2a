"""Cutoff runs of the filter, and the Verilog-A conveyor fitted to cell runs, for the trim and model benches."""

import math
import os
import re
import subprocess
from pathlib import Path

import numpy

ROOT = Path(__file__).resolve().parent.parent
MODEL_SOURCE = ROOT / "model" / "ccii.va"
LEVELS = [ROOT / "spice" / "lpf_core.spice", ROOT / "spice" / "ledgelowpass.spice"]
FIXTURES = [ROOT / "benches" / "trim_drive.inc", ROOT / "benches" / "fixture.inc"]

TARGET_HZ = 4000.0
PICK_TEMP = 27
PICK_VDD = 0.5
CONVEYORS = ("ccii", "ccii_buffer")
LOAD_F = 2e-12
DC_STEP = 0.025
DC_STEPS = 3
SWEEP_SPAN = 0.1
SWEEP_STEP = 0.005
CAPACITANCE_OFFSET = 0.05
CURRENT_OFFSET = 4e-9
VBP_CURRENT = 1e-9
VBP_LEAST_MOVE = 1e-3
AC_BAND_HZ = (1e3, 10e3)
REPLICA_BAND_HZ = (100, 10e3)


class MeasurementError(RuntimeError):
    pass


# ngspice runs

def run_deck(text, folder, name):
    folder = Path(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True)
    (folder / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise MeasurementError(f"ngspice exited with {result.returncode} on {path}")
    return result.stdout


def simulate(text, folder, name):
    return parse_cutoff(run_deck(text, folder, name))


def pick_header(text, mismatch_free=True):
    """The run's header moved to the pick point, with every mismatch section swapped for its mismatch-free
    twin unless the run's own draw is kept."""
    lines = []
    temps = supplies = libraries = 0
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            if len(words) != 3:
                raise MeasurementError(f"unexpected library line in the header: {line}")
            libraries += 1
            section = words[2]
            if mismatch_free and section.endswith("_mismatch"):
                section = section[: -len("_mismatch")]
            line = f"{words[0]} {words[1]} {section}"
        elif keyword == ".temp":
            temps += 1
            line = f".temp {PICK_TEMP:g}"
        elif keyword == ".param":
            line, count = re.subn(r"(?<![\w])vdd\s*=\s*\S+", f"vdd={PICK_VDD:g}", line)
            supplies += count
        lines.append(line)
    if libraries == 0 or temps != 1 or supplies != 1:
        raise MeasurementError(
            f"the header has {libraries} library lines, {temps} .temp lines and "
            f"{supplies} vdd parameters; expected libraries, one .temp and one vdd")
    return "\n".join(lines) + "\n"


# filter cutoff

def deck(header, netlists, code, levels=LEVELS, fixtures=FIXTURES, response=None):
    """Cutoff run at one code; with response, the output in dB is written to that file too."""
    includes = [header, *netlists, *levels, *fixtures]
    lines = ["ledgelowpass cutoff at one trim code"]
    lines += [f".include {path}" for path in includes]
    lines += [
        f".param code={code}",
        "vdd vdd 0 dc {vdd}",
        "vddd vddd 0 dc {vddd}",
        "iref vdd ibias dc 10n",
        "vsig sig 0 dc 0 ac 1",
        "",
        ".ac dec 200 100 100k",
        "",
        ".control",
        "set num_threads=1",
        "save out",
        "run",
        "let relative = vdb(out) - vdb(out)[0]",
        "meas ac fc_hz when relative=-3.0103 cross=1",
        *([f"wrdata {response} vdb(out)"] if response else []),
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def parse_cutoff(log):
    found = re.findall(r"^fc_hz\s+=\s+(\S+)\s*$", log, re.M)
    if len(found) != 1:
        raise MeasurementError("no single fc_hz in the ngspice output")
    try:
        value = float(found[0])
    except ValueError as error:
        raise MeasurementError(f"fc_hz is not a number: {found[0]}") from error
    if not value > 0:
        raise MeasurementError(f"fc_hz is not positive: {value}")
    return value


def error_pct(cutoff_hz, target_hz=TARGET_HZ):
    return 100.0 * (cutoff_hz / target_hz - 1.0)


# cell characterisation

def bench_lines(header, netlist):
    return [
        f".include {header}",
        f".include {netlist}",
        "vdd vdd 0 dc {vdd}",
        "iref vdd ibias dc 10n",
        "rref ibias 0 1g",
        "cref ibias 0 1p",
        "xbias vdd 0 ibias vcm bias",
        ".nodeset v(vcm)={vdd/2}",
        "* the well currents are a few pA, so the default abstol of 1 pA would hide them",
        ".options abstol=1e-16",
    ]


def follower_deck(header, netlist, cell):
    """One conveyor alone, fed from the bias cell, with Y on VCM.

    The filter conveyor has X joined to XD and open, and Z held at VCM by a
    source that reads its current, as the filter holds Z near VCM. The buffer
    has Z joined to XD and X, with its 2 pF load. For the large-signal fit the
    responses to Y and to X are run again with Y moved below and above VCM and
    with a steady current into X, and Y, and Z of the filter conveyor, are
    swept about VCM one at a time. The replica bias VBP is read in the
    response to Y, and both responses are run again with VBP moved below and
    above rest by a steady current into it.
    """
    if cell == "ccii":
        cell_lines = ["xcell y x x z ibias vdd 0 ccii", "ez zb 0 vcm 0 1", "vz z zb dc 0 ac 0"]
        reads = "v(x) i(vz)"
    elif cell == "ccii_buffer":
        cell_lines = ["xcell y x x x ibias vdd 0 ccii_buffer", f"cload x 0 {LOAD_F:g}"]
        reads = "v(x)"
    else:
        raise MeasurementError(f"no characterisation for cell {cell}")
    lines = [
        f"{cell} alone, follower characterisation",
        *bench_lines(header, netlist),
        "ey yb 0 vcm 0 1",
        "vy y yb dc 0 ac 0",
        "ix 0 x dc 0 ac 0",
        *cell_lines,
        "* ngspice joins this node to the cell's internal VBP by its flattened name",
        "ivbp 0 xcell.vbp dc 0",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "op",
        f"wrdata {cell}_rest.txt v(vdd) v(y) {reads}",
        f"wrdata {cell}_vbp_rest.txt v(xcell.vbp)",
        "alter @vy[acmag]=1",
        "ac dec 20 100 100k",
        f"wrdata {cell}_ac_y.txt {reads} i(vy)",
        f"wrdata {cell}_ac_vbp.txt v(xcell.vbp)",
        "alter @vy[acmag]=0",
        "alter @ix[acmag]=1",
        "ac dec 20 100 100k",
        f"wrdata {cell}_ac_x.txt {reads}",
    ]
    if cell == "ccii":
        lines += [
            "alter @ix[acmag]=0",
            "alter @vz[acmag]=1",
            "ac dec 20 100 100k",
            f"wrdata {cell}_ac_z.txt i(vz)",
        ]

    # large-signal runs
    lines += ["alter @ix[acmag]=0", "alter @vz[acmag]=0"] if cell == "ccii" else ["alter @ix[acmag]=0"]
    runs = [("vy", "vy", CAPACITANCE_OFFSET, "ac_y", " i(vy)"), ("ix", "ix", CURRENT_OFFSET, "ac_x", ""),
            ("vy", "ix", CURRENT_OFFSET, "ac_y_pushed", " i(vy)")]
    for driven, moved, offset, name, extra in runs:
        lines.append(f"alter @{driven}[acmag]=1")
        for side, sign in (("low", -1), ("high", 1)):
            lines += [f"alter @{moved}[dc]={sign * offset:g}", "ac dec 20 100 100k",
                      f"wrdata {cell}_{name}_{side}.txt {reads}{extra}"]
        lines += [f"alter @{moved}[dc]=0", f"alter @{driven}[acmag]=0"]

    # follower with VBP moved
    for side, sign in (("low", -1), ("high", 1)):
        lines += [f"alter @ivbp[dc]={sign * VBP_CURRENT:g}", "op", f"wrdata {cell}_vbp_{side}.txt v(xcell.vbp)",
                  "alter @vy[acmag]=1", "ac dec 20 100 100k", f"wrdata {cell}_ac_y_vbp_{side}.txt {reads} i(vy)",
                  "alter @vy[acmag]=0", "alter @ix[acmag]=1", "ac dec 20 100 100k",
                  f"wrdata {cell}_ac_x_vbp_{side}.txt {reads}", "alter @ix[acmag]=0"]
    lines.append("alter @ivbp[dc]=0")

    sweep = f"{-SWEEP_SPAN:g} {SWEEP_SPAN:g} {SWEEP_STEP:g}"
    lines += [f"dc vy {sweep}", f"wrdata {cell}_transfer.txt v(y) {reads}"]
    if cell == "ccii":
        lines += [f"dc vz {sweep}", f"wrdata {cell}_z_sweep.txt v(z) i(vz)"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def well_deck(header, netlist, cell):
    """Every signal pin of one conveyor on one swept source, so that Y and X carry only their well current."""
    if cell not in CONVEYORS:
        raise MeasurementError(f"no characterisation for cell {cell}")
    span = DC_STEP * DC_STEPS
    lines = [
        f"{cell} alone, well currents",
        *bench_lines(header, netlist),
        "ew wb 0 vcm 0 1",
        "vw w wb dc 0",
        "vy y w dc 0",
        "vx x w dc 0",
        "vxd xd w dc 0",
        "vz z w dc 0",
        f"xcell y x xd z ibias vdd 0 {cell}",
        "",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        f"dc vw {-span:g} {span:g} {DC_STEP:g}",
        f"wrdata {cell}_wells.txt v(w) i(vy) i(vx)",
        ".endc",
        ".end",
    ]
    return "\n".join(lines) + "\n"


def read_table(path, columns, complex_values, rows=2):
    """Columns of a wrdata file with one shared scale, as arrays: the scale, then each vector."""
    try:
        data = numpy.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise MeasurementError(f"cannot read {path}: {error}") from error
    width = 1 + columns * (2 if complex_values else 1)
    if data.shape[1] != width or data.shape[0] < rows or not numpy.all(numpy.isfinite(data)):
        raise MeasurementError(f"{path} has {data.shape[1]} columns and {data.shape[0]} rows, "
                               f"expected {width} columns of finite numbers")
    scale = data[:, 0]
    if complex_values:
        return scale, [data[:, 1 + 2 * k] + 1j * data[:, 2 + 2 * k] for k in range(columns)]
    return scale, [data[:, 1 + k] for k in range(columns)]


# fits

def scan_exponential(voltage, current, slopes, with_line):
    """Best slope of c [+ g v] + I0 exp(v/slope) over the slopes given, and I0 at v = 0.

    The slope is scanned and the rest is linear least squares, with v shifted to its
    largest value so that the exponential stays in range.
    """
    shift = numpy.max(voltage)
    best = None
    for slope in slopes:
        columns = [numpy.ones_like(voltage)] + ([voltage - shift] if with_line else [])
        basis = numpy.column_stack(columns + [numpy.exp((voltage - shift) / slope)])
        solution, *_ = numpy.linalg.lstsq(basis, current, rcond=None)
        residual = numpy.sum((basis @ solution - current) ** 2)
        if best is None or residual < best[0]:
            best = (residual, slope, solution[-1] * math.exp(-shift / slope))
    return best[2], best[1]


def fit_exponential(voltage, current, slopes, with_line, least, name, no_growth):
    """Saturation current and slope of an exponential fit, with its input and its result checked.

    A garbled or short input, a current that does not grow, or a slope at an end of the
    search fails; no_growth says what a current that does not grow means for the node.
    """
    voltage = numpy.asarray(voltage, float)
    current = numpy.asarray(current, float)
    if len(voltage) < least or len(voltage) != len(current) or not numpy.all(numpy.isfinite(current)):
        raise MeasurementError(f"a {name} fit needs at least {least} finite points")
    saturation, slope = scan_exponential(voltage, current, slopes, with_line)
    if not saturation > 0:
        raise MeasurementError(no_growth)
    if math.isclose(slope, slopes[0]) or math.isclose(slope, slopes[-1]):
        raise MeasurementError(f"the {name} slope sits at the end of its search, {slope:.4g} V")
    return saturation, slope


def fit_well(forward_v, current_a):
    """Saturation current and slope (volts per e-fold) of c + I0 exp(v/slope), by a scan of the slope."""
    return fit_exponential(forward_v, current_a, numpy.geomspace(0.01, 0.3, 600), False, 3, "well",
                           "the well current does not grow with forward bias")


def fit_cubic(offset_v, value):
    """Square and cube coefficients of a cubic in offset_v, by least squares."""
    offset_v = numpy.asarray(offset_v, float)
    value = numpy.asarray(value, float)
    if len(offset_v) < 6 or len(offset_v) != len(value) or not numpy.all(numpy.isfinite(value)):
        raise MeasurementError("a cubic fit needs at least six finite points")
    if numpy.ptp(offset_v) <= 0:
        raise MeasurementError("the sweep does not move")
    cube, square, *_ = numpy.polyfit(offset_v, value, 3)
    return float(square), float(cube)


def fit_headroom(below_supply_v, current_a):
    """Current I0 and slope of c + g v + I0 exp(v/slope), v the node's voltage less the supply."""
    return fit_exponential(below_supply_v, current_a, numpy.geomspace(0.004, 0.2, 600), True, 6, "headroom",
                           "the Z current does not rise toward the supply")


def fit_pole(frequency_hz, ratio):
    """Frequency p of ratio = 1/(1 + j f/p), by a golden-section search on the squared error."""
    frequency_hz = numpy.asarray(frequency_hz, float)
    ratio = numpy.asarray(ratio)

    def error(log_pole):
        model = 1.0 / (1.0 + 1j * frequency_hz / math.exp(log_pole))
        return numpy.sum(numpy.abs(model - ratio) ** 2)

    low, high = math.log(frequency_hz.min() / 100), math.log(frequency_hz.max() * 1000)
    golden = (math.sqrt(5) - 1) / 2
    for _ in range(200):
        left, right = high - golden * (high - low), low + golden * (high - low)
        if error(left) < error(right):
            high = right
        else:
            low = left
    pole = math.exp((low + high) / 2)
    if pole < frequency_hz.min() / 50 or pole > frequency_hz.max() * 500:
        raise MeasurementError(f"the fitted pole, {pole:.4g} Hz, is at the end of its search")
    return pole


def fit_second_order(frequency_hz, ratio):
    """Pole p and natural frequency f0 of ratio = 1/(1 + j f/p - (f/f0)^2), by least squares on 1/ratio - 1.

    1/ratio - 1 = j f a - f^2 c is linear in a = 1/p and c = 1/f0^2.
    """
    frequency_hz = numpy.asarray(frequency_hz, float)
    excess = 1.0 / numpy.asarray(ratio) - 1.0
    if len(frequency_hz) < 3 or len(frequency_hz) != len(excess) or not numpy.all(numpy.isfinite(excess)):
        raise MeasurementError("a second-order fit needs at least three finite points")
    zeros = numpy.zeros_like(frequency_hz)
    basis = numpy.column_stack([numpy.concatenate([zeros, frequency_hz]),
                                numpy.concatenate([-frequency_hz ** 2, zeros])])
    (lag, curvature), *_ = numpy.linalg.lstsq(basis, numpy.concatenate([excess.real, excess.imag]), rcond=None)
    if not (lag > 0 and curvature > 0):
        raise MeasurementError("the response is no second-order low-pass")
    return 1.0 / lag, 1.0 / math.sqrt(curvature)


def fit_zero_pole(frequency_hz, ratio):
    """Zero z and pole p of ratio = (1 + j f/z)/(1 + j f/p), by least squares on 1/(ratio - 1).

    With k = 1/z - 1/p, 1/(ratio - 1) = 1/(p k) - j/(f k).
    """
    frequency_hz = numpy.asarray(frequency_hz, float)
    inverse = 1.0 / (numpy.asarray(ratio) - 1.0)
    real = numpy.mean(inverse.real)
    span = numpy.sum(-inverse.imag / frequency_hz) / numpy.sum(1.0 / frequency_hz ** 2)
    if not (real > 0 and span > 0):
        raise MeasurementError("the response does not rise to fit a zero and a pole")
    return span / (1.0 + real), span / real


def fit_zero(frequency_hz, ratio):
    """Frequency z of ratio = 1 + j f/z."""
    frequency_hz = numpy.asarray(frequency_hz, float)
    lead = numpy.asarray(ratio).imag
    inverse = numpy.sum(lead * frequency_hz) / numpy.sum(frequency_hz ** 2)
    if not inverse > 0:
        raise MeasurementError("the response has no lead to fit a zero to")
    return 1.0 / inverse


def fit_capacitance(frequency_hz, admittance):
    frequency_hz = numpy.asarray(frequency_hz, float)
    omega = 2 * math.pi * frequency_hz
    return float(numpy.sum(numpy.asarray(admittance).imag * omega) / numpy.sum(omega ** 2))


def band(frequency_hz, low=AC_BAND_HZ[0], high=AC_BAND_HZ[1]):
    chosen = (frequency_hz >= low) & (frequency_hz <= high)
    if numpy.count_nonzero(chosen) < 5:
        raise MeasurementError(f"fewer than five frequencies between {low:g} and {high:g} Hz")
    return chosen


def fit_conveyor(cell, rest, wells, ac_y, ac_x, ac_z=None, load_f=0.0):
    """Model parameters of one conveyor from its runs.

    rest holds v(vdd), v(y), v(x) and, for the filter conveyor, i(vz) at the
    operating point. wells is (v, i(vy), i(vx)) from the well run, ac_y the
    responses to Y, ac_x to a current into X, and ac_z to a voltage on Z,
    each a (frequency, vectors) pair. Currents are ngspice's, into the
    source's positive pin, so the current into a cell pin is their negative.
    """
    supply, y_rest, x_rest = rest[:3]
    sweep, y_current, x_current = wells
    y_well, slope = fit_well(supply - sweep, y_current)
    x_well = float(numpy.polyfit(numpy.exp((supply - sweep) / slope), x_current, 1)[0])
    if not x_well > 0:
        raise MeasurementError("the X well current does not grow with forward bias")

    frequency, gain, impedance = without_load(ac_y, ac_x, load_f)
    chosen = band(frequency)
    low = 0
    s = 2j * math.pi * frequency
    params = follower_frequencies(cell, frequency, gain, impedance, second_order=ac_z is None)
    x_well_rest = x_well * math.exp((supply - x_rest) / slope)
    params["x_offset"] = x_rest - params["x_gain"] * y_rest - params["x_resistance"] * x_well_rest
    params["x_rest"] = x_rest
    low_band = band(frequency, 100, 5000)
    params["y_capacitance"] = fit_capacitance(frequency[low_band], -ac_y[1][-1][low_band])
    params["y_well_current"] = y_well
    params["x_well_current"] = x_well
    params["well_slope"] = slope

    if ac_z is None:
        # Z joined to XD and X: the follower fit already holds the Z copy
        params.update(z_gain=0.0, z_zero=1e9, z_current=0.0, x_conductance=0.0, x_capacitance=0.0,
                      z_resistance=1e15, z_capacitance=0.0, z_rest=y_rest)
        return params

    z_rest_current = -rest[3]
    z_from_y = -ac_y[1][1]
    z_from_x = -ac_x[1][1]
    copied = -z_from_y / gain
    conductance = float(copied[low].real)
    params["x_capacitance"] = fit_capacitance(frequency[chosen], copied[chosen])
    core = z_from_x + (conductance + s * params["x_capacitance"]) * impedance
    params["z_gain"] = float(core[low].real)
    if not 0.5 < params["z_gain"] < 1.5:
        raise MeasurementError(f"{cell}: Z does not copy the current into X (gain {params['z_gain']:.4g})")
    params["z_zero"] = fit_zero(frequency[chosen], core[chosen] / params["z_gain"])
    params["x_conductance"] = conductance - params["z_gain"] * x_well_rest / slope
    params["z_current"] = z_rest_current - params["z_gain"] * x_well_rest
    z_frequency, (z_admittance,) = ac_z
    z_admittance = -z_admittance
    params["z_resistance"] = float(1.0 / z_admittance[0].real)
    params["z_capacitance"] = fit_capacitance(z_frequency[band(z_frequency)], z_admittance[band(z_frequency)])
    params["z_rest"] = y_rest
    return params


def without_load(ac_y, ac_x, load_f):
    """Frequency, follower gain and X impedance with the load across X taken off, since the filter run has its own."""
    frequency, (gain, *_) = ac_y
    _, (impedance, *_) = ac_x
    if load_f:
        s = 2j * math.pi * frequency
        impedance = 1.0 / (1.0 / impedance - s * load_f)
        gain = gain * (1.0 + s * load_f * impedance)
    return frequency, gain, impedance


def follower_frequencies(cell, frequency, gain, impedance, second_order):
    """Follower gain, pole and natural frequency, and X resistance with its zero and pole.

    The buffer drives its load outside every loop, and a second-order response
    gives both its gain and its phase in the band; one pole does for the
    filter conveyor.
    """
    chosen = band(frequency)
    params = {"x_gain": float(gain[0].real)}
    if not 0.5 < params["x_gain"] < 1.5:
        raise MeasurementError(f"{cell}: X does not follow Y (gain {params['x_gain']:.4g})")
    if second_order:
        params["x_pole"], params["x_resonance"] = fit_second_order(frequency[chosen],
                                                                   gain[chosen] / params["x_gain"])
    else:
        params["x_pole"] = fit_pole(frequency[chosen], gain[chosen] / params["x_gain"])
    params["x_resistance"] = float(impedance[0].real)
    params["x_zero"], params["x_impedance_pole"] = fit_zero_pole(
        frequency[chosen], impedance[chosen] / params["x_resistance"])
    return params


def fit_replica(frequency_hz, response):
    """Gain a, pole p and feedthrough k of VBP against Y, H = (a + j k f/p)/(1 + j f/p), between 100 Hz and 10 kHz.

    H = a + j f c1 - j f H c2 with c1 = k/p and c2 = 1/p is linear in a, c1 and c2,
    so they come from one least-squares solve over the real and imaginary parts.
    """
    frequency_hz = numpy.asarray(frequency_hz, float)
    response = numpy.asarray(response, complex)
    if len(frequency_hz) != len(response) or not numpy.all(numpy.isfinite(response)):
        raise MeasurementError("the VBP response is garbled")
    chosen = band(frequency_hz, *REPLICA_BAND_HZ)
    f, h = frequency_hz[chosen], response[chosen]
    basis = numpy.column_stack([numpy.ones_like(h), 1j * f, -1j * f * h])
    solution, *_ = numpy.linalg.lstsq(numpy.vstack([basis.real, basis.imag]),
                                      numpy.concatenate([h.real, h.imag]), rcond=None)
    gain, lead, inverse_pole = (float(value) for value in solution)
    if not inverse_pole > 0:
        raise MeasurementError("VBP does not lag Y")
    pole = 1.0 / inverse_pole
    if pole < f.min() / 50 or pole > f.max() * 500:
        raise MeasurementError(f"the replica pole, {pole:.4g} Hz, is outside the range it can be fitted in")
    return gain, pole, lead * pole


def fit_replica_conductance(vbp_low, vbp_high, current_a):
    """Conductance of VBP to its rest, from the VBP moved by -current_a and +current_a."""
    move = vbp_high - vbp_low
    if not current_a > 0 or not move > 2 * VBP_LEAST_MOVE:
        raise MeasurementError(f"VBP moves {move:.4g} V for {2 * current_a:.4g} A into it")
    return 2 * current_a / move


def frequency_slopes(cell, moved_v, y_runs, x_runs, load_f, second_order):
    """Relative change per volt of each follower frequency, from runs at the two values in moved_v.

    y_runs and x_runs hold the responses to Y and to a current into X at each,
    read as ac_y and ac_x in fit_conveyor.
    """
    if len(moved_v) != 2 or len(y_runs) != 2 or len(x_runs) != 2:
        raise MeasurementError(f"{cell}: a frequency slope needs two runs, one each side of rest")
    move = moved_v[1] - moved_v[0]
    if not move > 0:
        raise MeasurementError(f"{cell}: the second run is not above the first")
    low, high = (follower_frequencies(cell, *without_load(ac_y, ac_x, load_f), second_order)
                 for ac_y, ac_x in zip(y_runs, x_runs))
    names = ("x_pole", "x_resonance", "x_zero", "x_impedance_pole")
    return {name: math.log(high[name] / low[name]) / move for name in names if name in low}


def fit_pair_slopes(cell, vbp_moved, y_runs, x_runs, load_f, second_order):
    """Relative change per volt of VBP of the follower pole and natural frequency, the X zero and the X impedance pole.

    Less pair current must lower the pole and the X zero and pole; the
    buffer's natural frequency may move either way.
    """
    slopes = frequency_slopes(cell, vbp_moved, y_runs, x_runs, load_f, second_order)
    for name, slope in slopes.items():
        if name != "x_resonance" and not slope < 0:
            raise MeasurementError(f"{cell}: {name} does not fall as VBP rises")
    return {f"{name}_vbp_slope": slope for name, slope in slopes.items()}


def fit_pair_voltage(params):
    """Well voltage per e-fold of the X-side pair current.

    The follower's lag at low frequency, 1/x_pole, grows as the pair current
    falls, so its growth per volt of VBP gives the gate voltage per e-fold of
    that current. The replica's gain from well to gate turns it into the well
    voltage.
    """
    try:
        growth, gain = -params["x_pole_vbp_slope"], -params["replica_gain"]
    except KeyError as error:
        raise MeasurementError(f"the pair voltage needs {error}") from error
    if not (growth > 0 and gain > 0):
        raise MeasurementError("the follower lag does not grow as VBP rises, or VBP does not fall as Y rises")
    return 1.0 / (growth * gain)


def fit_y_slopes(cell, y_moved, ac_x, load_f, second_order):
    """Relative change per volt of Y of the follower pole and natural frequency, from the responses to Y moved.

    The X impedance at rest takes the load off both runs.
    """
    slopes = frequency_slopes(cell, (-CAPACITANCE_OFFSET, CAPACITANCE_OFFSET), y_moved, [ac_x, ac_x], load_f,
                              second_order)
    return {f"{name}_y_slope": slopes[name] for name in ("x_pole", "x_resonance") if name in slopes}


def capacitance_slope(low, high, offset_v):
    """Change of capacitance per volt between two runs offset_v below and above rest."""
    if not offset_v > 0:
        raise MeasurementError("the capacitance runs need a positive offset")
    return (high - low) / (2 * offset_v)


def offset_capacitances(ac_y, filter_cell):
    """Y input capacitance and, for the filter conveyor, the X capacitance copied to Z, from a response to Y."""
    frequency, vectors = ac_y
    chosen = band(frequency)
    low_band = band(frequency, 100, 5000)
    y_capacitance = fit_capacitance(frequency[low_band], -vectors[-1][low_band])
    if not filter_cell:
        return y_capacitance, None
    copied = vectors[1] / vectors[0]
    return y_capacitance, fit_capacitance(frequency[chosen], copied[chosen])


def class_a_current(ac_x_offsets, current_offset_a, load_f=0.0):
    """Current Ic of the class-A stage, Ic (1 - exp(-v/(R Ic))) into XD, from the X impedance at -i and +i.

    The impedance of that stage is R/(1 - i/Ic) at a steady current i into X,
    so Ic comes from the ratio of the impedances between 1 and 10 kHz.
    """
    magnitudes = []
    for frequency, (impedance, *_) in ac_x_offsets:
        if load_f:
            impedance = 1.0 / (1.0 / impedance - 2j * math.pi * frequency * load_f)
        magnitudes.append(float(numpy.mean(numpy.abs(impedance[band(frequency)]))))
    ratio = magnitudes[1] / magnitudes[0]
    if not ratio > 1:
        raise MeasurementError("the X impedance does not rise as current is pushed into X")
    return current_offset_a * (ratio + 1) / (ratio - 1)


def class_a_slopes(ac_y_pushed, current_offset_a, filter_cell):
    """Change of the follower gain and, for the filter conveyor, of the X conductance copied to Z, per ampere into X."""
    (_, (low_gain, *low_rest)), (_, (high_gain, *high_rest)) = ac_y_pushed
    gain_slope = float((high_gain[0].real - low_gain[0].real) / (2 * current_offset_a))
    if not filter_cell:
        return gain_slope, 0.0
    low_conductance = (low_rest[0][0] / low_gain[0]).real
    high_conductance = (high_rest[0][0] / high_gain[0]).real
    return gain_slope, float((high_conductance - low_conductance) / (2 * current_offset_a))


def pair(runs, name):
    if runs is None or len(runs) != 2:
        raise MeasurementError(f"the large-signal fit needs {name}, one run each side of rest")
    return runs


def fit_large_signal(params, supply, transfer, z_sweep, y_moved, x_pushed, y_pushed, load_f=0.0):
    """The small-signal params with the large-signal terms of the follower, the class-A stage and the Z copy.

    transfer holds v(y), v(x) and, for the filter conveyor, i(vz) from the Y
    sweep with X open, and z_sweep v(z) and i(vz) from the Z sweep (None for
    the buffer). y_moved holds the responses to Y with Y below and above rest,
    x_pushed the responses to a current into X with a steady current out of
    and into X, and y_pushed the responses to Y with those steady currents,
    each a pair of runs read as ac_y and ac_x in fit_conveyor.

    The follower's open-circuit voltage is X less what the X well current
    drops across x_resistance. The Z current of the Y sweep is fitted after
    the model's own well copy is taken off it. Each headroom term's current
    and conductance at rest come off the rest and small-signal parameters,
    which were fitted with it in.
    """
    params = dict(params)
    filter_cell = z_sweep is not None
    params["class_a_current"] = class_a_current(pair(x_pushed, "the X impedance with current pushed"),
                                                CURRENT_OFFSET, load_f)
    params["x_gain_slope"], params["x_conductance_slope"] = class_a_slopes(
        pair(y_pushed, "the responses to Y with current pushed into X"), CURRENT_OFFSET, filter_cell)
    low, high = (offset_capacitances(run, filter_cell) for run in pair(y_moved, "the responses to Y moved"))
    params["y_capacitance_slope"] = capacitance_slope(low[0], high[0], CAPACITANCE_OFFSET)
    params["x_capacitance_slope"] = capacitance_slope(low[1], high[1], CAPACITANCE_OFFSET) if filter_cell else 0.0

    y_v, x_v, *z_of_y = (numpy.asarray(vector, float) for vector in transfer)
    if numpy.ptp(y_v) < SWEEP_SPAN:
        raise MeasurementError(f"the Y sweep spans {numpy.ptp(y_v):.4g} V, under {SWEEP_SPAN:g} V")
    x_well = params["x_well_current"] * numpy.exp((supply - x_v) / params["well_slope"])
    params["y_rest"] = params["z_rest"]
    params["x_square"], params["x_cube"] = fit_cubic(y_v - params["y_rest"], x_v - params["x_resistance"] * x_well)
    if not filter_cell:
        params.update(xd_headroom_current=0.0, xd_headroom_slope=0.02, z_headroom_current=0.0, z_headroom_slope=0.02)
        return params
    if len(z_of_y) != 1:
        raise MeasurementError("the Y sweep of the filter conveyor has no Z current")

    # class-A side: Z current out of the cell, less the well copy
    saturation, slope = fit_headroom(x_v - supply, z_of_y[0] + params["z_gain"] * x_well)
    at_rest = saturation * math.exp((params["x_rest"] - supply) / slope)
    params["xd_headroom_current"], params["xd_headroom_slope"] = saturation, slope
    params["z_current"] += at_rest
    params["x_conductance"] -= at_rest / slope

    # Z side: Z current into the cell
    z_v, z_current = (numpy.asarray(vector, float) for vector in z_sweep)
    if numpy.ptp(z_v) < SWEEP_SPAN:
        raise MeasurementError(f"the Z sweep spans {numpy.ptp(z_v):.4g} V, under {SWEEP_SPAN:g} V")
    saturation, slope = fit_headroom(z_v - supply, -z_current)
    at_rest = saturation * math.exp((params["z_rest"] - supply) / slope)
    conductance = 1.0 / params["z_resistance"] - at_rest / slope
    if not conductance > 0:
        raise MeasurementError("the Z output conductance left after the headroom term is not positive")
    params["z_headroom_current"], params["z_headroom_slope"] = saturation, slope
    params["z_current"] -= at_rest
    params["z_resistance"] = 1.0 / conductance
    return params


def characterise(header, netlist, folder, cell):
    folder = Path(folder)
    # a run that stops early must not leave an older run's table to be read
    for name in ("rest", "wells", "ac_y", "ac_x", "ac_z", "transfer", "z_sweep", "ac_y_low", "ac_y_high",
                 "ac_x_low", "ac_x_high", "ac_y_pushed_low", "ac_y_pushed_high", "vbp_rest", "ac_vbp",
                 "vbp_low", "vbp_high", "ac_y_vbp_low", "ac_y_vbp_high", "ac_x_vbp_low", "ac_x_vbp_high"):
        (folder / f"{cell}_{name}.txt").unlink(missing_ok=True)
    run_deck(follower_deck(header, netlist, cell), folder, f"{cell}_follower")
    run_deck(well_deck(header, netlist, cell), folder, f"{cell}_wells")
    filter_cell = cell == "ccii"
    columns = 4 if filter_cell else 3
    _, rest = read_table(folder / f"{cell}_rest.txt", columns, False, rows=1)
    rest = [float(vector[0]) for vector in rest]
    sweep, wells = read_table(folder / f"{cell}_wells.txt", 3, False)
    wells = (wells[0], wells[1], wells[2])
    ac_y = read_table(folder / f"{cell}_ac_y.txt", 3 if filter_cell else 2, True)
    ac_x = read_table(folder / f"{cell}_ac_x.txt", 2 if filter_cell else 1, True)
    ac_z = read_table(folder / f"{cell}_ac_z.txt", 1, True) if filter_cell else None
    params = fit_conveyor(cell, rest, wells, ac_y, ac_x, ac_z, 0.0 if filter_cell else LOAD_F)

    sweep_points = int(round(2 * SWEEP_SPAN / SWEEP_STEP)) + 1
    _, transfer = read_table(folder / f"{cell}_transfer.txt", 3 if filter_cell else 2, False, rows=sweep_points)
    z_sweep = None
    if filter_cell:
        _, z_sweep = read_table(folder / f"{cell}_z_sweep.txt", 2, False, rows=sweep_points)
    y_columns, x_columns = (3, 2) if filter_cell else (2, 1)
    y_moved = [read_table(folder / f"{cell}_ac_y_{side}.txt", y_columns, True) for side in ("low", "high")]
    x_pushed = [read_table(folder / f"{cell}_ac_x_{side}.txt", x_columns, True) for side in ("low", "high")]
    y_pushed = [read_table(folder / f"{cell}_ac_y_pushed_{side}.txt", y_columns, True) for side in ("low", "high")]
    load_f = 0.0 if filter_cell else LOAD_F
    params = fit_large_signal(params, rest[0], transfer, z_sweep, y_moved, x_pushed, y_pushed, load_f)
    params.update(fit_y_slopes(cell, y_moved, ac_x, load_f, second_order=not filter_cell))

    # replica bias and the pair current
    sides = ("low", "high")
    vbp_rest, *vbp_moved = (float(read_table(folder / f"{cell}_vbp_{name}.txt", 1, False, rows=1)[1][0][0])
                            for name in ("rest", *sides))
    frequency, (vbp_response,) = read_table(folder / f"{cell}_ac_vbp.txt", 1, True)
    params["vbp_rest"] = vbp_rest
    params["replica_gain"], params["replica_pole"], params["replica_feedthrough"] = fit_replica(frequency, vbp_response)
    params["replica_conductance"] = fit_replica_conductance(*vbp_moved, VBP_CURRENT)
    y_runs = [read_table(folder / f"{cell}_ac_y_vbp_{side}.txt", y_columns, True) for side in sides]
    x_runs = [read_table(folder / f"{cell}_ac_x_vbp_{side}.txt", x_columns, True) for side in sides]
    params.update(fit_pair_slopes(cell, vbp_moved, y_runs, x_runs, load_f, second_order=not filter_cell))
    params["pair_voltage"] = fit_pair_voltage(params)
    return params


# model netlist

def without_subcircuits(text, names):
    """A netlist with the named subcircuits taken out; each must be there exactly once."""
    names = {name.lower() for name in names}
    found = {name: 0 for name in names}
    kept, skipping = [], False
    for line in text.splitlines():
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".subckt" and len(words) > 1 and words[1].lower() in names:
            if skipping:
                raise MeasurementError(f"subcircuit {words[1]} starts inside another")
            found[words[1].lower()] += 1
            skipping = True
            continue
        if skipping:
            if keyword == ".ends":
                skipping = False
            elif keyword == ".subckt":
                raise MeasurementError(f"subcircuit {words[1]} is nested in a conveyor")
            continue
        kept.append(line)
    if skipping:
        raise MeasurementError("a conveyor subcircuit has no .ends")
    missing = sorted(name for name, count in found.items() if count != 1)
    if missing:
        raise MeasurementError(f"subcircuits not found exactly once: {', '.join(missing)}")
    return "\n".join(kept) + "\n"


def model_netlist(parameters):
    """Subcircuits ccii and ccii_buffer as the Verilog-A conveyor with fitted parameters."""
    lines = ["* conveyors as the Verilog-A model, parameters fitted to the cell runs"]
    for cell in CONVEYORS:
        values = " ".join(f"{name}={value:.8g}" for name, value in sorted(parameters[cell].items()))
        lines += [
            f".subckt {cell} Y X XD Z VBN VDD VSS",
            f"nconveyor Y X XD Z VBN VDD VSS VBP {cell}_fit",
            f".model {cell}_fit ccii_model {values}",
            f".ends {cell}",
        ]
    return "\n".join(lines) + "\n"


def compile_model(folder, source=MODEL_SOURCE):
    """The model compiled into folder, with a start-up file there that loads it before any netlist."""
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / "ccii.osdi"
    try:
        result = subprocess.run(["openvaf", str(source), "-o", str(target)], capture_output=True, text=True)
    except OSError as error:
        raise MeasurementError(f"cannot run openvaf: {error}") from error
    (folder / "openvaf.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not target.is_file():
        raise MeasurementError(f"openvaf failed on {source}: {result.stderr.strip()[-300:]}")
    # ngspice reads this file in place of the one that signoff points it to, so keep those lines
    lines = ["set num_threads=1"]
    inherited = os.environ.get("SPICE_USERINIT_DIR")
    if inherited and (Path(inherited) / ".spiceinit").is_file():
        lines = (Path(inherited) / ".spiceinit").read_text().splitlines()
    lines.append(f"osdi '{target}'")
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return target


def own_y_slopes(header, others, parameters, folder):
    """The parameters with each pole's Y slope less the part that the model's other terms already give.

    The class-A and well terms also move the poles with Y, so the model, with
    its Y slopes at zero, is characterised as a cell and the slopes that it
    shows are taken off those of the transistor cell.
    """
    folder = Path(folder).resolve()
    compile_model(folder)
    names = ("x_pole_y_slope", "x_resonance_y_slope")
    bare = {cell: {**values, **{name: 0.0 for name in names if name in values}} for cell, values in parameters.items()}
    netlist = folder / "model_without_y_slopes.spice"
    netlist.write_text(Path(others).read_text() + model_netlist(bare))
    corrected = {}
    for cell, values in parameters.items():
        shown = characterise(header, netlist, folder, cell)
        corrected[cell] = {**values, **{name: values[name] - shown[name] for name in names if name in values}}
    return corrected


def build_model(header, netlists, folder):
    """Fit both conveyors at the header's corner and write the netlist that puts the model in their place.

    Returns the netlists for the model filter and the fitted parameters.
    """
    folder = Path(folder).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if len(netlists) != 1:
        raise MeasurementError(f"expected one cell netlist, got {len(netlists)}")
    compile_model(folder)
    parameters = {cell: characterise(header, netlists[0], folder, cell) for cell in CONVEYORS}
    others = folder / "cells_without_conveyors.spice"
    others.write_text(without_subcircuits(Path(netlists[0]).read_text(), CONVEYORS))
    parameters = own_y_slopes(header, others, parameters, folder / "y_slopes")
    conveyors = folder / "conveyors_model.spice"
    conveyors.write_text(model_netlist(parameters))
    return [others, conveyors], parameters
