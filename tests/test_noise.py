"""Frame noise from a .noise spectrum, and the reading of ngspice's raw file."""

import numpy as np
import pytest
from scipy.special import sici

from model import noise
from model.edges import MeasureError

# The typed case: a raw file of ngspice's .noise in ASCII, white noise with a gain of 0.8 from the
# sensor current, the same values at each of eight frequencies
CASE_VARIABLES = [
    ("frequency", "frequency grid=3", None),
    ("inoise_spectrum", "current^2-density", "6.266748000000000e-26"),
    ("onoise_n.xfront.xmirror.xm3.nsg13_lv_nmos", "voltage^2-density", "1.000000000000000e-26"),
    ("onoise_n.xfront.xmirror.xm3.nsg13_lv_nmos_flicker", "voltage^2-density", "0.000000000000000e+00"),
    ("onoise_n.xfront.xmirror.xm3.nsg13_lv_nmos_flicker", "voltage^2-density", "0.000000000000000e+00"),
    ("onoise_n.xfront.xmirror.xm3.nsg13_lv_nmos_idid", "voltage^2-density", "1.000000000000000e-26"),
    ("onoise_n.xfront.xrgc_sens.xm1.nsg13_lv_nmos", "voltage^2-density", "3.000000000000000e-26"),
    ("onoise_n.xfront.xrgc_sens.xm1.nsg13_lv_nmos_idid", "voltage^2-density", "3.000000000000000e-26"),
    ("onoise_r.xsensor.rsens", "voltage^2-density", "1.060869000000000e-28"),
    ("onoise_r.xsensor.rsens_thermal", "voltage^2-density", "1.060869000000000e-28"),
    ("onoise_r.xsensor.rsens_1overf", "voltage^2-density", "0.000000000000000e+00"),
    ("onoise_r.xibias.rref", "voltage^2-density", "1.000000000000000e-30"),
    ("onoise_r.xibias.rref_thermal", "voltage^2-density", "1.000000000000000e-30"),
    ("onoise_r.xical.rref", "voltage^2-density", "1.000000000000000e-33"),
    ("onoise_r.xical.rref_thermal", "voltage^2-density", "1.000000000000000e-33"),
    ("onoise_n.xfront.xrgain_s.nr1", "voltage^2-density", "1.000000000000000e-31"),
    ("onoise_n.xfront.xrgain_s.nr1_body thermal noise", "voltage^2-density", "1.000000000000000e-31"),
    ("onoise_spectrum", "voltage^2-density", "4.010719000000000e-26"),
]


def case_text():
    lines = ["Title: * white iosc noise with a gain of 0.8 from the sensor current", "Date: none",
             "Plotname: Noise Spectral Density Curves - (V^2 or A^2)/Hz", "Flags: real",
             f"No. Variables: {len(CASE_VARIABLES)}", "No. Points: 8", "Variables:"]
    lines += [f"\t{index}\t{name}\t{kind}" for index, (name, kind, _) in enumerate(CASE_VARIABLES)]
    lines.append("Values:")
    for point in range(8):
        lines.append(f" {point}\t{10.0 ** point:.15e}")
        lines += [f"\t{value}" for _, _, value in CASE_VARIABLES[1:]]
    return "\n".join(lines) + "\n"


@pytest.fixture
def case(tmp_path):
    path = tmp_path / "noise_white.raw"
    path.write_text(case_text())
    return path
FRAME = 700 * noise.CLOCK
BAND = np.geomspace(1.0, 10e6, 141)


def white(level=1e-26):
    return np.full_like(BAND, level)


def spectrum(devices, gain=1.0):
    psd = np.sum(list(devices.values()), axis=0)
    return noise.Spectrum(BAND, psd, np.full_like(BAND, gain), devices)


# integration against sinc^2

# Every approx here sets abs=0, since its default of 1e-12 would pass any figure in A^2.

def test_white_noise_gives_psd_over_twice_the_frame():
    # one-sided S averaged over T has variance S / (2 T); S / T or S / (4 T) would be a factor of 2 off
    variance = noise.frame_variance(BAND, white(), FRAME)
    assert variance == pytest.approx(1e-26 / (2 * FRAME), rel=1e-3, abs=0)


def test_white_noise_scales_with_frame_length():
    short = noise.frame_variance(BAND, white(), 578 * noise.CLOCK)
    long = noise.frame_variance(BAND, white(), 1001 * noise.CLOCK)
    assert short / long == pytest.approx(1001 / 578, rel=1e-3, abs=0)


def test_flicker_noise_against_its_closed_form():
    # K/f times sinc^2(pi f T) integrates to K [F(u)] over u = pi f T, F(u) = Ci(2u) - sin(2u)/(2u) - sin^2(u)/(2u^2)
    def antiderivative(u):
        return sici(2 * u)[1] - np.sin(2 * u) / (2 * u) - np.sin(u) ** 2 / (2 * u ** 2)

    level = 1e-23
    expected = level * (antiderivative(np.pi * BAND[-1] * FRAME) - antiderivative(np.pi * BAND[0] * FRAME))
    assert noise.frame_variance(BAND, level / BAND, FRAME) == pytest.approx(expected, rel=2e-3, abs=0)


@pytest.mark.parametrize("corner_times_frame", [0.1, 1.0, 10.0])
def test_first_order_noise_against_the_variance_of_a_frame_average(corner_times_frame):
    # S0 / (1 + (f/fc)^2) is noise of variance S0 pi fc / 2 with correlation time tau = 1 / (2 pi fc),
    # whose average over T has variance 2 var (tau/T) (1 - (tau/T) (1 - exp(-T/tau)))
    corner = corner_times_frame / FRAME
    level = 1e-26
    tau = 1 / (2 * np.pi * corner)
    expected = 2 * level * np.pi * corner / 2 * (tau / FRAME) * (1 - (tau / FRAME) * (1 - np.exp(-FRAME / tau)))
    variance = noise.frame_variance(BAND, level / (1 + (BAND / corner) ** 2), FRAME)
    assert variance == pytest.approx(expected, rel=3e-3, abs=0)


def test_rising_noise_is_weighted_up_to_the_top_of_the_band():
    # S0 (f/f0)^2 times sinc^2(pi f T) is S0 sin^2(pi f T) / (pi f0 T)^2, which integrates in closed form;
    # nearly all of it lies above 200 lobes, where the weight is the mean over a lobe
    def antiderivative(f):
        return f / 2 - np.sin(2 * np.pi * f * FRAME) / (4 * np.pi * FRAME)

    level, reference = 1e-30, 1e3
    expected = level / (np.pi * reference * FRAME) ** 2 * (antiderivative(BAND[-1]) - antiderivative(BAND[0]))
    variance = noise.frame_variance(BAND, level * (BAND / reference) ** 2, FRAME)
    assert variance == pytest.approx(expected, rel=1e-3, abs=0)


def test_rms_is_input_referred_and_in_lsb():
    rms = noise.frame_rms_lsb(spectrum({"a": white()}, gain=0.5), FRAME)
    assert rms == pytest.approx(np.sqrt(1e-26 / (2 * FRAME)) / (0.5 * 100e-9 / 255), rel=1e-3, abs=0)


def test_a_band_that_misses_the_frame_or_garbled_spectra_fail():
    with pytest.raises(MeasureError):
        noise.frame_variance(np.geomspace(1e3, 10e6, 50), np.full(50, 1e-26), FRAME)
    with pytest.raises(MeasureError):
        noise.frame_variance(np.geomspace(1.0, 1e5, 50), np.full(50, 1e-26), FRAME)
    with pytest.raises(MeasureError):
        noise.frame_variance(BAND[::-1], white(), FRAME)
    with pytest.raises(MeasureError):
        noise.frame_variance(BAND, np.where(BAND > 1e3, np.nan, 1e-26), FRAME)
    with pytest.raises(MeasureError):
        noise.frame_variance(BAND, -white(), FRAME)
    with pytest.raises(MeasureError):
        noise.frame_variance(BAND, white()[:-1], FRAME)


# contributors

@pytest.mark.parametrize("order", [("small", "large"), ("large", "small")])
def test_contributors_come_largest_first_in_either_order(order):
    parts = {"small": white(1e-26), "large": white(3e-26)}
    shares = noise.contributors(spectrum({name: parts[name] for name in order}), FRAME)
    assert [name for name, _ in shares] == ["large", "small"]
    assert [share for _, share in shares] == pytest.approx([0.75, 0.25], rel=1e-6, abs=0)


def test_contributors_are_weighted_by_the_frame():
    # equal PSD at 1 Hz, but one stays white and the other falls as 1/f^2 above 10 Hz, below the frame's band
    flat = white(1e-26)
    falling = 1e-26 / (1 + (BAND / 10.0) ** 2)
    shares = dict(noise.contributors(spectrum({"falling": falling, "flat": flat}), FRAME))
    assert shares["flat"] > 0.99 and shares["falling"] < 0.01


# reading ngspice's raw file

def test_typed_case_reads_to_its_known_answer(case):
    case = noise.read_spectrum(case)
    assert list(case.devices) == ["n.xfront.xmirror.xm3.nsg13_lv_nmos", "n.xfront.xrgc_sens.xm1.nsg13_lv_nmos",
                                  "r.xsensor.rsens", "r.xibias.rref", "r.xical.rref", "n.xfront.xrgain_s.nr1"]
    assert case.gain == pytest.approx(np.full(8, 0.8), rel=1e-6, abs=0)
    assert noise.frame_rms_lsb(case, FRAME) == pytest.approx(np.sqrt(4.010719e-26 / (2 * FRAME)) / (0.8 * noise.LSB), rel=1e-3, abs=0)
    shares = noise.contributors(case, FRAME)
    assert shares[0][0] == "n.xfront.xrgc_sens.xm1.nsg13_lv_nmos"
    assert shares[0][1] == pytest.approx(3.0 / 4.010719, rel=1e-4, abs=0)
    assert noise.check_resistors(case, 27.0) == ["r.xsensor.rsens", "r.xibias.rref", "r.xical.rref", "n.xfront.xrgain_s.nr1"]


def edited(tmp_path, old, new, count=1):
    text = case_text()
    assert old in text
    path = tmp_path / "edited.raw"
    path.write_text(text.replace(old, new, count))
    return path


def with_values(tmp_path, variable, value):
    """The case with one variable set to value at all eight points (18 lines a point, frequency first)."""
    lines = case_text().splitlines()
    start = lines.index("Values:") + 1
    for point in range(8):
        lines[start + 18 * point + variable] = f"\t{value}"
    path = tmp_path / "values.raw"
    path.write_text("\n".join(lines) + "\n")
    return path


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError):
        noise.read_spectrum(tmp_path / "none.raw")


@pytest.mark.parametrize("old, new", [
    ("No. Points: 8", "No. Points: 9"),
    ("No. Variables: 18", "No. Variables: 17"),
    ("Flags: real", "Flags: complex"),
    ("\t17\tonoise_spectrum", "\t17\tonoise_total"),
    ("\t1\tinoise_spectrum", "\t2\tinoise_spectrum"),
    ("Values:", "Values"),
    (" 3\t1.000000000000000e+03", " 4\t1.000000000000000e+03"),
    ("\t6.266748000000000e-26", "\t6.26674800000e-26x"),
    ("\t4.010719000000000e-26", "\tnan"),
    ("\t0\tfrequency", "\t0\ttime"),
])
def test_garbled_files_fail(tmp_path, old, new):
    with pytest.raises(MeasureError):
        noise.read_spectrum(edited(tmp_path, old, new))


def test_a_truncated_file_fails(tmp_path):
    path = tmp_path / "short.raw"
    path.write_text("\n".join(case_text().splitlines()[:-3]) + "\n")
    with pytest.raises(MeasureError):
        noise.read_spectrum(path)


def test_devices_that_do_not_add_up_fail(tmp_path):
    # the mirror device at twice its value, so the devices exceed the total by a quarter
    with pytest.raises(MeasureError):
        noise.read_spectrum(with_values(tmp_path, 2, "2.000000000000000e-26"))


def test_a_silent_resistor_fails(tmp_path):
    case = noise.read_spectrum(with_values(tmp_path, 11, "0.000000000000000e+00"))
    with pytest.raises(MeasureError, match="r.xibias.rref"):
        noise.check_resistors(case, 27.0)


def test_a_missing_resistor_fails(tmp_path):
    path = edited(tmp_path, "onoise_r.xical.rref", "onoise_r.xical.rout", 2)
    case = noise.read_spectrum(path)
    with pytest.raises(MeasureError, match="r.xical.rref"):
        noise.check_resistors(case, 27.0)


def test_a_sensor_resistor_of_the_wrong_size_fails(case):
    case = noise.read_spectrum(case)
    # the same figures read as if simulated at 70 C are 12.5 % under 4kT/R
    with pytest.raises(MeasureError, match="rsens"):
        noise.check_resistors(case, 70.0)
