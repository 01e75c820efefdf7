"""OTA1 input-referred noise with the chopper: in-band estimate, white density and device shares."""
import math
import os
import re
import sys

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wave  # noqa: E402

RAW = "ota1_noise_devices.raw"
SUBCKT = "ota1"
# instance of int1's network in benches/ota1_noise.sp: its switches' noise is the model's kT/C term
NETWORK = "xnet"
NETWORK_GROUP = "int1 network"

# gate nets that name a device's group
GATE_GROUPS = (
    ({"gp", "gn"}, "input pair"),
    ({"vbn"}, "folding sinks"),
    ({"cmfb"}, "CMFB loads"),
    ({"vbnc"}, "n cascodes"),
    ({"vbpc"}, "p cascodes"),
    ({"ph1", "ph1b", "ph2", "ph2b"}, "CMFB switches"),
)
CHOPPER_GATES = {"chop", "chopb"}
OUTPUTS = {"outp", "outn"}
PORTS = {"inp", "inn", "outp", "outn", "vcm", "ph1", "ph1b", "ph2", "ph2b", "chop", "chopb", "vbp", "vbpc",
         "vbnc", "vbn", "vdd", "vss"}

# odd harmonics of the chopper frequency counted; their weights (2 / (pi k))^2 over both sidebands
# add up to 0.99 by k = 81
HARMONICS = range(1, 82, 2)


class NoiseError(wave.MeasureError):
    pass


def read_raw(path):
    """Vectors of an ASCII raw file from ngspice's write: {name: array}."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as handle:
        lines = handle.read().splitlines()
    try:
        count = int(next(line.split(":")[1] for line in lines if line.startswith("No. Variables:")))
        points = int(next(line.split(":")[1] for line in lines if line.startswith("No. Points:")))
        start = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (StopIteration, ValueError, IndexError):
        raise NoiseError(f"{path}: not an ASCII raw file of ngspice") from None
    names = []
    for line in lines[start:start + count]:
        words = line.split()
        if len(words) < 2:
            raise NoiseError(f"{path}: garbled variable line {line!r}")
        names.append(words[1].lower())
    words = " ".join(lines[values_at:]).split()
    if len(words) != points * (count + 1):
        raise NoiseError(f"{path}: {len(words)} numbers, expected {points * (count + 1)}")
    try:
        table = np.array([float(word) for word in words]).reshape(points, count + 1)
    except ValueError:
        raise NoiseError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(table)):
        raise NoiseError(f"{path}: a value is not finite")
    return {name: table[:, index + 1] for index, name in enumerate(names)}


def subckt_devices(path, name=SUBCKT):
    """MOS instances of one subcircuit: {instance name: (drain, gate, source, body)}."""
    if not os.path.isfile(path):
        raise NoiseError(f"{path}: no such file")
    with open(path) as handle:
        text = re.sub(r"\n\+", " ", handle.read())
    inside, devices = False, {}
    for line in text.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt" and len(words) > 1 and words[1].lower() == name:
            inside = True
            continue
        if inside and words[0].lower().startswith(".ends"):
            break
        model = next((word for word in words if re.match(r"sky130_fd_pr__[np]fet", word)), None)
        if inside and words[0][0] in "xXmM" and model and len(words) > 5:
            devices[words[0].lower()] = tuple(word.lower() for word in words[1:5])
    if not devices:
        raise NoiseError(f"{path}: no MOS device in subcircuit {name}")
    return devices


def group(terminals, devices):
    """Group of an ota1 device, by its gate net (and its channel, for the tail and the switches)."""
    drain, gate, source, _ = terminals
    if gate in CHOPPER_GATES:
        gates = {other[1] for other in devices.values()}
        return "chopper switches, input" if {drain, source} & gates else "chopper switches, output"
    if gate == "vbp":
        return "tail" if "vtail" in (drain, source) else "loads"
    for gates, name in GATE_GROUPS:
        if gate in gates:
            return name
    return "other"


def output_side(devices):
    """Nets that reach an output through device channels without passing a chopper switch, the
    supplies and the other ports."""
    reached, frontier = set(OUTPUTS), list(OUTPUTS)
    while frontier:
        net = frontier.pop()
        for drain, gate, source, _ in devices.values():
            if gate in CHOPPER_GATES or net not in (drain, source):
                continue
            other = source if net == drain else drain
            if other not in reached and other not in PORTS:
                reached.add(other)
                frontier.append(other)
    return reached


def chopped(devices):
    """Devices whose noise a chopper swap carries to fs / 2: those whose channel lies off the output
    side, and the switches of the input chopper, which sit at a chopped device's gate."""
    near = output_side(devices)
    result = {}
    for name, terminals in devices.items():
        drain, gate, source, _ = terminals
        channel = {drain, source} - {"vdd", "vss"}
        result[name] = not (channel & near)
    for name, terminals in devices.items():
        drain, gate, source, _ = terminals
        if gate in CHOPPER_GATES:
            driven = [other for other, nets in devices.items()
                      if nets[1] in (drain, source) and nets[1] not in CHOPPER_GATES]
            result[name] = bool(driven) and all(result[other] for other in driven)
    return result


def device_spectra(vectors):
    """Each device's output noise density, totals only: {device path: array}. MOS devices read
    onoise.m.PATH.MODEL, resistors onoise_NAME; their components carry one more suffix."""
    spectra = {}
    for name, values in vectors.items():
        mos = re.match(r"^onoise\.m\.(.+)\.m(sky130\w*)$", name)
        resistor = re.match(r"^onoise_(r[\w.]*)$", name)
        if mos:
            spectra[mos.group(1)] = values
        elif resistor and not re.search(r"_(1overf|thermal)$", name):
            spectra[resistor.group(1)] = values
    if not spectra:
        raise NoiseError("no device noise in the record")
    return spectra


def group_of(path, devices, swapped):
    """Group of one device path of the record (xota.NAME for ota1, xbias... for the bias cell), and
    whether a chopper swap carries its noise out of band."""
    parts = path.split(".")
    if parts[0] == NETWORK:
        return NETWORK_GROUP, False
    if parts[0] == "xota" and len(parts) >= 2:
        instance = parts[1]
        if instance not in devices:
            raise NoiseError(f"device {path} of the record is not in ota1's netlist")
        return group(devices[instance], devices), swapped[instance]
    if parts[0] == "xbias":
        return "bias cell", False
    return "bench", False


def log_interp(frequency, values, points):
    """Log-log interpolation of a positive spectrum."""
    floor = np.maximum(values, 1e-30)
    return np.exp(np.interp(np.log(points), np.log(frequency), np.log(floor)))


def band_power(frequency, density, low, high):
    """Integral of density^2 from low to high, on a fine log grid of the log-log interpolant."""
    if not frequency[0] <= low < high <= frequency[-1]:
        raise NoiseError(f"band {low:.4g} to {high:.4g} Hz lies outside the record")
    grid = np.geomspace(low, high, 400)
    return float(np.trapezoid(log_interp(frequency, density, grid) ** 2, grid))


def chopped_density(frequency, density, fs):
    """In-band density of a device swapped at fs / 2: its density at the odd harmonics of fs / 2,
    weighted by the square wave's power (2 / (pi k))^2 on each of the two sidebands."""
    harmonics = np.array([k * fs / 2 for k in HARMONICS if k * fs / 2 < frequency[-1]])
    if len(harmonics) < 5:
        raise NoiseError("the record ends below the fifth harmonic of the chopper")
    weights = np.array([2 * (2 / (math.pi * k)) ** 2 for k in HARMONICS[:len(harmonics)]])
    return float(math.sqrt(np.sum(weights * log_interp(frequency, density, harmonics) ** 2)))


def estimate(vectors, devices, fs, low, high, unity_hz):
    """Figures of one .noise record: in-band noise (uV), white density at unity_hz (nV/sqrt(Hz)) and
    each group's share of both, in percent of power. The network's devices are left out of the figures
    and shares and printed apart (network_band_uv, network_white_nv)."""
    if not (fs > 0 and 0 < low < high < fs / 2 and unity_hz > 0):
        raise NoiseError(f"fs {fs}, band {low} to {high} Hz or unity {unity_hz} Hz is not usable")
    frequency = vectors.get("frequency")
    if frequency is None or "inoise_spectrum" not in vectors or "onoise_spectrum" not in vectors:
        raise NoiseError("the record lacks frequency, inoise_spectrum or onoise_spectrum")
    if not np.all(np.diff(frequency) > 0) or frequency[0] <= 0:
        raise NoiseError("the record's frequencies do not rise")
    gain = vectors["onoise_spectrum"] / np.maximum(vectors["inoise_spectrum"], 1e-30)
    band, white = {}, {}
    swapped = chopped(devices)
    for path, output in device_spectra(vectors).items():
        name, moved = group_of(path, devices, swapped)
        referred = output / gain
        if moved:
            power = chopped_density(frequency, referred, fs) ** 2 * (high - low)
        else:
            power = band_power(frequency, referred, low, high)
        band[name] = band.get(name, 0.0) + power
        white[name] = white.get(name, 0.0) + float(log_interp(frequency, referred, [unity_hz])[0] ** 2)
    # set the network's switches apart
    network_band, network_white = band.pop(NETWORK_GROUP, 0.0), white.pop(NETWORK_GROUP, 0.0)
    total_band, total_white = sum(band.values()), sum(white.values())
    if total_band <= 0 or total_white <= 0:
        raise NoiseError("the devices make no noise")
    reference = float(log_interp(frequency, vectors["inoise_spectrum"], [unity_hz])[0]) ** 2
    if abs((total_white + network_white) / reference - 1) > 0.05:
        raise NoiseError(f"device densities add up to {math.sqrt(total_white + network_white) * 1e9:.3g} "
                         f"nV/sqrt(Hz) at {unity_hz:.3g} Hz, the total reads {math.sqrt(reference) * 1e9:.3g}")
    unchopped = band_power(frequency, vectors["inoise_spectrum"], low, high) - network_band
    if unchopped <= 0:
        raise NoiseError("the network's devices make all the noise in band")
    figures = {
        "noise_band_uv": math.sqrt(total_band) * 1e6,
        "noise_band_unchopped_uv": math.sqrt(unchopped) * 1e6,
        "noise_white_nv": math.sqrt(total_white) * 1e9,
        "network_band_uv": math.sqrt(network_band) * 1e6,
        "network_white_nv": math.sqrt(network_white) * 1e9,
    }
    shares = {name: (100 * band[name] / total_band, 100 * white[name] / total_white) for name in band}
    return figures, shares


def share_name(name, kind):
    return f"share_{kind}_" + re.sub(r"[^a-z0-9]+", "_", name.lower()).strip("_") + "_pct"


def figures_of(folder, netlist, unity_hz):
    """Read a run folder of benches/ota1_noise.sp and estimate; the band comes from its log."""
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            log = handle.read()
    except OSError as error:
        raise NoiseError(f"{folder}/run.log: {error.strerror}") from None
    band = {}
    for name in ("fs_hz", "band_low_hz", "band_high_hz"):
        found = re.findall(rf"^{name}\s*=\s*(\S+)\s*$", log, re.MULTILINE)
        if len(found) != 1:
            raise NoiseError(f"{folder}/run.log: {len(found)} lines '{name} = ...', expected one")
        band[name] = float(found[0])
    figures, shares = estimate(read_raw(os.path.join(folder, RAW)), subckt_devices(netlist),
                               band["fs_hz"], band["band_low_hz"], band["band_high_hz"], unity_hz)
    for name, (in_band, at_unity) in sorted(shares.items()):
        figures[share_name(name, "band")] = in_band
        figures[share_name(name, "white")] = at_unity
    return figures


def run():
    folder = os.environ.get("SIGNOFF_DIR", ".")
    unity = wave.env_float("OTA1_UNITY_HZ") if "OTA1_UNITY_HZ" in os.environ else 30e6
    for name, value in figures_of(folder, os.path.join(folder, "cells.spice"), unity).items():
        wave.emit(name, value)


if __name__ == "__main__":
    wave.main(run)
