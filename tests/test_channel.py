import numpy as np
import pytest

from pecrel import channel


def grid(step, window):
    time = np.arange(int(round(window / step))) * step
    return time, np.fft.rfftfreq(len(time), step)


def rc_pulse(time, tau, start, edge, ui):
    def ramp(shift):
        x = np.maximum(time - shift, 0)
        return (x - tau * (1 - np.exp(-x / tau))) / edge

    return ramp(start) - ramp(start + edge) - ramp(start + ui) + ramp(start + ui + edge)


@pytest.fixture(scope="module")
def victim(tmp_path_factory):
    return channel.check(folder=tmp_path_factory.mktemp("channel"))


# channel at typical

def test_loss_at_500mhz(victim):
    assert 2.9 <= victim["loss_500mhz_db"] <= 3.1


def test_pulse_agrees_with_s21(victim):
    assert abs(victim["peak_error"]) < 0.03
    assert victim["rms_error"] < 0.02


def test_crosstalk_is_below_through(tmp_path):
    frequencies = np.array([0.5e9, 0.75e9, 1e9])
    _, through = channel.sweep("v_in", frequencies, folder=tmp_path)
    _, aggressor = channel.sweep("a_in", frequencies, folder=tmp_path)
    assert np.all(np.abs(aggressor["v_in"]) < 0.1 * np.abs(through["v_out"]))
    assert np.all(np.abs(aggressor["v_out"]) < 0.1 * np.abs(through["v_out"]))
    assert np.allclose(np.abs(aggressor["v_in"]), np.abs(channel.sweep("b_in", frequencies, folder=tmp_path)[1]["v_in"]), rtol=1e-3)


# known answers

def test_pure_delay_shifts_the_pulse():
    time, frequencies = grid(10e-12, 20e-9)
    source = channel.source_waveform(time)
    delayed = channel.predicted_pulse(frequencies, np.exp(-2j * np.pi * frequencies * 300e-12), time, source)
    expected = 0.5 * np.roll(source, 30)
    assert np.max(np.abs(delayed - expected)) < 1e-9
    assert np.max(np.abs(delayed - 0.5 * np.roll(source, -30))) > 0.4


def test_rc_low_pass_matches_closed_form():
    tau, start, edge, ui = 200e-12, 1e-9, 40e-12, 1e-9
    time, frequencies = grid(1e-12, 20e-9)
    source = channel.source_waveform(time, ui=ui, edge=edge, start=start)
    response = channel.predicted_pulse(frequencies, 1 / (1 + 2j * np.pi * frequencies * tau), time, source)
    expected = 0.5 * rc_pulse(time, tau, start, edge, ui)
    assert np.max(np.abs(response - expected)) < 2e-3 * np.max(expected)
    assert np.argmax(response) == pytest.approx(np.argmax(expected), abs=3)

    anticausal = channel.predicted_pulse(frequencies, 1 / (1 - 2j * np.pi * frequencies * tau), time, source)
    assert np.max(np.abs(anticausal - expected)) > 0.1 * np.max(expected)


def test_compare_reports_relative_errors():
    time = np.linspace(0, 1e-9, 101)
    measured = np.sin(np.pi * time / 1e-9)
    result = channel.compare(time, measured, 1.02 * measured)
    assert result["peak_error"] == pytest.approx(0.02)
    assert result["rms_error"] == pytest.approx(0.02 * np.sqrt(np.mean(measured**2)))
    assert channel.compare(time, 1.02 * measured, measured)["peak_error"] == pytest.approx(-0.02 / 1.02)


def test_loss_reads_the_right_bin():
    frequencies = np.array([0.0, 0.5e9, 1e9])
    assert channel.loss_db(frequencies, np.array([1.0, 0.5, 0.25]), 0.5e9) == pytest.approx(6.0206, abs=1e-3)
    with pytest.raises(ValueError):
        channel.loss_db(frequencies, np.array([1.0, 0.5, 0.25]), 2e9)


# bad input

def test_off_grid_s21_is_refused():
    time, frequencies = grid(10e-12, 2e-9)
    with pytest.raises(ValueError):
        channel.predicted_pulse(frequencies + 1e6, np.ones(len(frequencies)), time, np.ones(len(time)))


def test_missing_output_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.read_table(tmp_path / "result.txt", ["v(v_out)"])


@pytest.mark.parametrize("text", [
    "",
    "time v(v_out)\n",
    "time v(v_out)\n0 0.1\n1e-12 nan\n2e-12 0.3\n",
    "time v(v_out)\n0 0.1\n1e-12 0.x2\n2e-12 0.3\n",
    "time v(v_out)\n0 0.1\n1e-12\n2e-12 0.3\n",
    "time v(a_out)\n0 0.1\n1e-12 0.2\n2e-12 0.3\n",
])
def test_garbled_output_raises(tmp_path, text):
    path = tmp_path / "result.txt"
    path.write_text(text)
    with pytest.raises(channel.SimulationError):
        channel.read_table(path, ["v(v_out)"])


def test_missing_channel_raises(tmp_path):
    with pytest.raises(channel.SimulationError):
        channel.sweep("v_in", np.array([0.0, 0.5e9, 1e9]), channel=tmp_path / "absent.spice", folder=tmp_path)


@pytest.mark.parametrize("text", [
    ".subckt channel a_in v_in b_in a_out v_out b_out ref\nR1 v_in v_out {resistance}\n.ends channel\n",
    ".subckt channel a_in v_in b_in a_out v_out ref\nR1 v_in v_out 10\n.ends channel\n",
    ".subckt channel a_in v_in b_in a_out v_out b_out ref\nR1 v_in v_out 10\n",
])
def test_broken_channel_raises(tmp_path, text):
    broken = tmp_path / "broken.spice"
    broken.write_text(text)
    with pytest.raises(channel.SimulationError):
        channel.sweep("v_in", np.array([0.0, 0.5e9, 1e9]), channel=broken, folder=tmp_path)
