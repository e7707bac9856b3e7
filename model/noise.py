"""Output current noise of the input stage and mirror from .noise, averaged over one frame."""

import dataclasses
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import oscillator, sim  # noqa: E402
from model.edges import MeasureError  # noqa: E402

CLOCK = 62.5e-9
FRAME_CLOCKS = 700
LSB = 100e-9 / 255
START, STOP, PER_DECADE = 1.0, 10e6, 20
BOLTZMANN = 1.380649e-23

# The sensor's own resistor, whose noise has a known size at the output.
SENSOR_RESISTOR = ("r.xsensor.rsens", 100e6)

# Resistors that must appear in every run: the sensor's 100 MOhm, the 1 GOhm of the bias and
# calibration references, and the kit's rhigh that sets the sensor loop's gain.
REQUIRED_RESISTORS = ["r.xsensor.rsens", "r.xibias.rref", "r.xical.rref", "n.xfront.xrgain_s.nr1"]


@dataclasses.dataclass
class Spectrum:
    """One-sided PSD of iosc in A^2/Hz, its transfer from the sensor current, and each device's part."""

    frequency: np.ndarray
    psd: np.ndarray
    gain: np.ndarray
    devices: dict
    iosc: float = float("nan")
    seconds: float = float("nan")


def deck(setting, current, name):
    """Front end with the sensor, its mirror output through a 0 V probe into the ring held still.

    The probe's current drives a 1 Ohm transresistance, so the output noise in V^2/Hz is that of iosc
    in A^2/Hz. The noise input is a source of its own at sens, since the sensor's source has no AC
    value; both see the same transfer.
    """
    front = sim.local_copy(setting, "qt_frontend.spice")
    return f"""
.include "{front}"
{oscillator.sources(current)}
vsel_s sel_s 0 {{vddd}}
vsel_r sel_r 0 0
vpreset preset 0 0
ven osc_en 0 0
xfront vdda 0 vcm sens ical ibias out ithr isch sel_s sel_r preset qt_frontend
vprobe out pb 0
xring vdda 0 pb ithr osc_en ring qt_ring

* noise input and iosc as a voltage, bench only
iinj 0 sens dc 0 ac 1
hiosc iosc 0 vprobe 1

* With KLU, ngspice writes no noise plot from this deck at all, so the sparse solver is forced
.option sparse

.control
set num_threads=1
set sqrnoise
set filetype=ascii
op
write {name}_op.raw i(vprobe) v(sens)
noise v(iosc) iinj dec {PER_DECADE} {START:g} {STOP:g} 1
setplot noise1
write {name}.raw
.endc
"""


def run(setting, current=50e-9):
    """One .noise run at the setting's corner with the sensor at current, checked as read."""
    name = f"noise_{current * 1e9:g}na"
    setting = sim.worker(setting, name)
    for stale in (f"{name}.raw", f"{name}_op.raw"):
        (setting.folder / stale).unlink(missing_ok=True)
    started = time.monotonic()
    log = sim.run(setting, name, deck(setting, current, name))
    seconds = time.monotonic() - started
    if "Using SPARSE" not in log:
        raise sim.SimulationError(f"{name}: the log does not show the sparse solver, so the noise figures can't be trusted")
    spectrum = read_spectrum(setting.folder / f"{name}.raw")
    names, values = read_raw(setting.folder / f"{name}_op.raw")
    spectrum.iosc = abs(float(_column(names, values, "i(vprobe)")[0]))
    spectrum.seconds = seconds
    check_resistors(spectrum, setting.temp)
    if not 0.8 < spectrum.gain[0] < 1.25:
        raise MeasureError(f"{name}: iosc follows the sensor current with a gain of {spectrum.gain[0]:.3f}, "
                           "not near 1, so the operating point is wrong")
    return spectrum


def read_raw(path):
    """Names and values (points by variables) of a real ASCII raw file as ngspice writes it."""
    try:
        lines = Path(path).read_text().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise MeasureError(f"can't read {path}: {error}") from None

    # header
    header, row = {}, 0
    while row < len(lines) and lines[row].strip() != "Variables:":
        key, colon, value = lines[row].partition(":")
        if colon:
            header[key.strip()] = value.strip()
        row += 1
    try:
        count, points = int(header["No. Variables"]), int(header["No. Points"])
    except (KeyError, ValueError):
        raise MeasureError(f"{path}: no variable or point count before 'Variables:'") from None
    if header.get("Flags", "").split() != ["real"]:
        raise MeasureError(f"{path}: flags '{header.get('Flags')}', where a real table is expected")
    if count < 1 or points < 1:
        raise MeasureError(f"{path}: {count} variables and {points} points")

    # variables, one a line: tab, index, tab, name, tab, type
    names = []
    for index in range(count):
        fields = lines[row + 1 + index].split("\t") if row + 1 + index < len(lines) else []
        if len(fields) < 4 or fields[0].strip() or fields[1].strip() != str(index) or not fields[2]:
            raise MeasureError(f"{path}: variable {index} is missing or garbled")
        names.append(fields[2])

    # values: each point's index, then one number for each variable
    row += 1 + count
    if row >= len(lines) or lines[row].strip() != "Values:":
        raise MeasureError(f"{path}: no 'Values:' after the {count} variables")
    tokens = " ".join(lines[row + 1:]).split()
    if len(tokens) != points * (count + 1):
        raise MeasureError(f"{path}: {len(tokens)} numbers, not the {points * (count + 1)} that "
                           f"{points} points of {count} variables need")
    table = np.array(tokens, dtype=object).reshape(points, count + 1)
    if list(table[:, 0]) != [str(point) for point in range(points)]:
        raise MeasureError(f"{path}: the point numbers are out of order")
    try:
        values = table[:, 1:].astype(float)
    except ValueError:
        raise MeasureError(f"{path}: a value is not a number") from None
    if not np.all(np.isfinite(values)):
        raise MeasureError(f"{path}: a value is not finite")
    return names, values


def _column(names, values, name):
    if name not in names:
        raise MeasureError(f"the table has no {name}")
    return values[:, names.index(name)]


def read_spectrum(path):
    """The noise1 plot of a .noise run with sqrnoise set: frequency, total, transfer and devices.

    ngspice lists each device's output noise followed by its generators, named after the device
    with an underscore and the generator's name, so a name that extends the last device's is skipped.
    """
    names, values = read_raw(path)
    if names[0] != "frequency":
        raise MeasureError(f"{path}: the first variable is {names[0]}, not frequency")
    frequency = values[:, 0]
    if frequency.size < 2:
        raise MeasureError(f"{path}: one frequency only")
    psd = _column(names, values, "onoise_spectrum")
    input_psd = _column(names, values, "inoise_spectrum")
    if np.any(frequency <= 0) or np.any(np.diff(frequency) <= 0):
        raise MeasureError(f"{path}: the frequencies do not rise from above zero")
    if np.any(psd <= 0) or np.any(input_psd <= 0):
        raise MeasureError(f"{path}: the output or input noise is zero or negative somewhere")

    # devices
    devices, device = {}, None
    for column, name in enumerate(names):
        if not name.startswith("onoise_") or name == "onoise_spectrum":
            continue
        if device and name.startswith(f"onoise_{device}_"):
            continue
        device = name[len("onoise_"):]
        if device in devices:
            raise MeasureError(f"{path}: device {device} is listed twice")
        devices[device] = values[:, column]
    if not devices:
        raise MeasureError(f"{path}: no device's noise is listed")
    if any(np.any(part < 0) for part in devices.values()):
        raise MeasureError(f"{path}: a device's noise is negative")
    total = np.sum(list(devices.values()), axis=0)
    if np.max(np.abs(total / psd - 1)) > 0.01:
        raise MeasureError(f"{path}: the devices add up to {np.max(total / psd):.4g} to {np.min(total / psd):.4g} of the total")

    return Spectrum(frequency, psd, np.sqrt(psd / input_psd), devices)


def check_resistors(spectrum, temperature):
    """Raise unless every resistor of the front end, bias and sources makes noise at iosc.

    What is checked: each of REQUIRED_RESISTORS is listed, and every resistor listed outside the
    ring (ngspice's own R elements, named r., and the kit's rsil, rppd and rhigh, whose r3_cmc
    instance is named nr1) has a nonzero output noise somewhere in the band. The sensor's 100 MOhm
    must also give 4kT/R through the same transfer as the sensor current, within 1 %, at every
    frequency, which ties the output's scale in A^2/Hz to a known source. The ring's MIM resistors
    are left out because the ring is held still and is not in the noise path.
    """
    missing = [name for name in REQUIRED_RESISTORS if name not in spectrum.devices]
    if missing:
        raise MeasureError(f"no noise listed for {', '.join(missing)}")
    resistors = [name for name in spectrum.devices
                 if (name.startswith("r.") or name.endswith(".nr1")) and ".xring." not in name]
    silent = [name for name in resistors if not np.any(spectrum.devices[name] > 0)]
    if silent:
        raise MeasureError(f"resistors make no noise: {', '.join(silent)}")

    name, resistance = SENSOR_RESISTOR
    expected = 4 * BOLTZMANN * (temperature + 273.15) / resistance * spectrum.gain ** 2
    ratio = spectrum.devices[name] / expected
    if np.max(np.abs(ratio - 1)) > 0.01:
        raise MeasureError(f"{name} gives {np.min(ratio):.3g} to {np.max(ratio):.3g} of 4kT/R at iosc")
    return resistors


def _resample(frequency, psd, fine):
    """psd at the fine frequencies, straight in log-log between points where both are positive."""
    index = np.clip(np.searchsorted(frequency, fine, side="right") - 1, 0, frequency.size - 2)
    low, high = psd[index], psd[index + 1]
    position = np.log(fine / frequency[index]) / np.log(frequency[index + 1] / frequency[index])
    positive = (low > 0) & (high > 0)
    with np.errstate(divide="ignore", invalid="ignore"):
        loglog = low * np.where(positive, high / low, 1.0) ** position
    return np.where(positive, loglog, low + (high - low) * position)


def frame_variance(frequency, psd, frame_time):
    """Variance in A^2 of the frame average of a current with one-sided PSD psd over the band given.

    Below 200 lobes of sinc^2 the weight is taken exactly on a grid of 32 points a lobe. Above, the
    data are far coarser than the lobes, so sinc^2 is replaced by its mean over a lobe, 1/(2 (pi f T)^2).
    Noise outside the band is left out, which for white noise from 1 Hz to 10 MHz at 44 us is 0.03 %.
    """
    frequency, psd = np.asarray(frequency, float), np.asarray(psd, float)
    if frequency.ndim != 1 or frequency.shape != psd.shape or frequency.size < 2:
        raise MeasureError("frequency and PSD must be equal 1-D arrays of two or more points")
    if not (np.all(np.isfinite(frequency)) and np.all(np.isfinite(psd))):
        raise MeasureError("the spectrum holds a value that is not finite")
    if frequency[0] <= 0 or np.any(np.diff(frequency) <= 0) or np.any(psd < 0):
        raise MeasureError("frequencies must rise from above zero and the PSD must not be negative")
    if not frame_time > 0:
        raise MeasureError("the frame time must be positive")
    if frequency[0] > 0.01 / frame_time or frequency[-1] < 100 / frame_time:
        raise MeasureError(f"{frequency[0]:.3g} to {frequency[-1]:.3g} Hz does not span a frame of {frame_time:.3g} s")

    decades = np.log10(frequency[-1] / frequency[0])
    split = min(200 / frame_time, frequency[-1])
    low = np.union1d(np.geomspace(frequency[0], split, int(200 * decades) + 2),
                     np.arange(frequency[0], split, 1 / (32 * frame_time)))
    variance = np.trapezoid(_resample(frequency, psd, low) * np.sinc(low * frame_time) ** 2, low)
    if split < frequency[-1]:
        high = np.geomspace(split, frequency[-1], int(200 * decades) + 2)
        variance += np.trapezoid(_resample(frequency, psd, high) / (2 * (np.pi * high * frame_time) ** 2), high)
    return float(variance)


def frame_rms_lsb(spectrum, frame_time=FRAME_CLOCKS * CLOCK):
    """Input-referred rms of one frame's code in LSB: iosc's frame noise over its gain at the lowest frequency."""
    return float(np.sqrt(frame_variance(spectrum.frequency, spectrum.psd, frame_time)) / (spectrum.gain[0] * LSB))


def contributors(spectrum, frame_time=FRAME_CLOCKS * CLOCK):
    """Each device's share of the frame variance, largest first."""
    total = frame_variance(spectrum.frequency, spectrum.psd, frame_time)
    shares = [(name, frame_variance(spectrum.frequency, part, frame_time) / total)
              for name, part in spectrum.devices.items()]
    return sorted(shares, key=lambda share: share[1], reverse=True)


def report(setting, current=50e-9, clocks=FRAME_CLOCKS, top=6):
    """Print the frame noise at this corner and its largest contributors, and return it in LSB."""
    spectrum = run(setting, current)
    frame_time = clocks * CLOCK
    rms = frame_rms_lsb(spectrum, frame_time)
    print(f"# noise: .noise estimate at the operating point, ring held still ({setting.corner}, "
          f"{current * 1e9:g} nA, N = {clocks})")
    print(f"noise_lsb_rms = {rms:.4f}")
    print(f"noise_iosc_na = {spectrum.iosc * 1e9:.3f}")
    print(f"noise_gain = {spectrum.gain[0]:.5f}")
    print(f"noise_run_s = {spectrum.seconds:.1f}")
    for name, share in contributors(spectrum, frame_time)[:top]:
        print(f"# noise share {100 * share:6.2f} %  {name}")
    return rms


if __name__ == "__main__":
    report(sim.setting("noise", sys.argv[1] if len(sys.argv) > 1 else "typ_1p20V_27C"))
