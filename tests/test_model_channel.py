import numpy as np
import pytest
import skrf

from pecrel import model, pad_channel
from pecrel.pad_channel import ChannelError

Z0 = 50.0


def coupled_lines(frequencies, delay, loss=0.9, coupling=0.0, gain=1.0):
    """S of two matched lines (ports: near a, near b, far a, far b) with a capacitor between the far ends."""
    omega = 2 * np.pi * frequencies
    through = loss * gain * np.exp(-1j * omega * delay)
    s = np.zeros((len(frequencies), 4, 4), dtype=complex)
    for near, far in ((0, 2), (1, 3)):
        s[:, near, far] = s[:, far, near] = through
    identity = np.eye(4)
    y = (identity - s) @ np.linalg.inv(identity + s) / Z0
    cap = 1j * omega * coupling
    for first, second in ((2, 3), (3, 2)):
        y[:, first, first] += cap
        y[:, first, second] -= cap
    return (identity - Z0 * y) @ np.linalg.inv(identity + Z0 * y)


def write(folder, name, frequencies, s):
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequencies, unit="hz"), s=s, z0=Z0)
    path = folder / f"{name}.s{s.shape[1]}p"
    network.write_touchstone(str(path.with_suffix("")))
    assert path.exists()
    return path


def crossing(response, level):
    return np.argmax(np.asarray(response) > level) * pad_channel.STEP


# the files start above 0 Hz on a grid that is not the model's, so extrapolation and interpolation are used
FREQUENCIES = np.arange(10e6, 20e9, 37e6)


def test_touchstone_delay_moves_the_edge_by_the_same_time(tmp_path):
    early = pad_channel.from_touchstone(write(tmp_path, "early", FREQUENCIES, coupled_lines(FREQUENCIES, 100e-12)))
    late = pad_channel.from_touchstone(write(tmp_path, "late", FREQUENCIES, coupled_lines(FREQUENCIES, 200e-12)))
    first, second = (pad_channel.responses(chan, 1.2) for chan in (early, late))
    level = 0.5 * first["rise_response_v"][-1]
    shift = crossing(second["rise_response_v"], level) - crossing(first["rise_response_v"], level)
    assert shift == pytest.approx(100e-12, abs=2e-12)


def test_touchstone_coupling_has_its_sign_and_both_edges(tmp_path):
    quiet = pad_channel.from_touchstone(write(tmp_path, "quiet", FREQUENCIES, coupled_lines(FREQUENCIES, 100e-12)))
    loud = pad_channel.from_touchstone(
        write(tmp_path, "loud", FREQUENCIES, coupled_lines(FREQUENCIES, 100e-12, coupling=50e-15)))
    silent = pad_channel.responses(quiet, 1.2)
    coupled = pad_channel.responses(loud, 1.2)
    assert np.abs(silent["neighbour_rise_v"]).max() < 1e-4
    rise = np.array(coupled["neighbour_rise_v"])
    assert rise.max() > 0.02 and rise.max() > 3 * -rise.min()
    assert np.array(coupled["neighbour_fall_v"]) == pytest.approx(-rise)


def test_touchstone_ports_can_be_given(tmp_path):
    s = coupled_lines(FREQUENCIES, 150e-12, coupling=30e-15)
    # the same network with its ports in the order near a, far a, near b, far b
    order = [0, 2, 1, 3]
    swapped = s[:, order][:, :, order]
    plain = pad_channel.responses(pad_channel.from_touchstone(write(tmp_path, "plain", FREQUENCIES, s)), 1.2)
    given = pad_channel.responses(
        pad_channel.from_touchstone(write(tmp_path, "given", FREQUENCIES, swapped), ports=[1, 2, 3, 4]), 1.2)
    for key in ("rise_response_v", "neighbour_rise_v"):
        assert given[key] == pytest.approx(plain[key], abs=1e-9)
    with pytest.raises(ChannelError):
        pad_channel.from_touchstone(write(tmp_path, "odd", FREQUENCIES, s), ports=[1, 2, 3])
    with pytest.raises(ChannelError):
        pad_channel.from_touchstone(write(tmp_path, "twice", FREQUENCIES, s), ports=[1, 2, 2, 4])


def test_touchstone_gain_is_clipped_to_passivity(tmp_path):
    chan = pad_channel.from_touchstone(
        write(tmp_path, "active", FREQUENCIES, coupled_lines(FREQUENCIES, 100e-12, gain=1.3)))
    assert chan.clipped > 0
    assert np.linalg.svd(chan.s, compute_uv=False).max() <= 1 + 1e-9
    passive = pad_channel.from_touchstone(write(tmp_path, "passive", FREQUENCIES, coupled_lines(FREQUENCIES, 1e-10)))
    assert passive.clipped == 0


def test_touchstone_garbled_file_fails(tmp_path):
    path = tmp_path / "broken.s4p"
    path.write_text("# GHz S RI R 50\n1.0 0.1 0.2 0.3\nnot a number\n")
    with pytest.raises(ChannelError):
        pad_channel.from_touchstone(path)
    with pytest.raises(ChannelError):
        pad_channel.from_touchstone(tmp_path / "absent.s4p")


@pytest.fixture(scope="module")
def channel_model():
    return pad_channel.from_channel_model()


def test_channel_model_through_touchstone_gives_the_same_edges(tmp_path, channel_model):
    path = write(tmp_path, "channel", channel_model.frequencies, channel_model.s)
    direct = pad_channel.responses(channel_model, 1.2)
    read = pad_channel.responses(pad_channel.from_touchstone(path), 1.2)
    for key in ("rise_response_v", "neighbour_rise_v"):
        assert read[key] == pytest.approx(direct[key], abs=1e-3)


def test_channel_model_loads_the_far_end(channel_model):
    # more flash load slows the edge at the far end; the settled level stays at the driver's
    light = channel_model.step_response(1, flash_farads=0.0)
    heavy = channel_model.step_response(1, flash_farads=400e-15)
    assert light[-1] == pytest.approx(1.0, abs=1e-3) and heavy[-1] == pytest.approx(1.0, abs=1e-3)
    assert crossing(heavy, 0.5) - crossing(light, 0.5) > 10e-12


def test_command_line_runs_a_touchstone_channel(tmp_path, capsys):
    s = coupled_lines(FREQUENCIES, 120e-12, coupling=20e-15)
    path = write(tmp_path, "user", FREQUENCIES, s)
    eye = tmp_path / "eye.png"
    status = model.main(["--touchstone", str(path), "--bits", "4000", "--lanes", "2", "--drift", "10",
                         "--rj", "10", "--eye", str(eye)])
    assert status == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(figures["lanes_errors"]) == 0 and float(figures["lanes"]) == 2
    assert float(figures["lane_bits"]) >= 4000
    assert float(figures["drift_rate_ui_per_10k"]) == pytest.approx(10)
    assert 0 < float(figures["margin_ps"]) < 500
    assert eye.stat().st_size > 5000


def test_command_line_refuses_a_garbled_touchstone_file(tmp_path, capsys):
    path = tmp_path / "broken.s4p"
    path.write_text("garbage\n")
    assert model.main(["--touchstone", str(path), "--bits", "2000"]) != 0
    assert "error" in capsys.readouterr().err


def test_command_line_refuses_a_garbled_parameter_file(tmp_path, capsys):
    path = tmp_path / "params.json"
    path.write_text('{"corner": "typical"}')
    assert model.main(["--params", str(path)]) != 0
    assert "missing parameters" in capsys.readouterr().err


def test_terminated_step_of_a_series_resistor_is_a_single_pole():
    # a series resistor between the driver and the flash load: one pole at (driver + R) C, here 20 ps,
    # seen through the 50 ps driver ramp
    frequencies = np.arange(0, 200e9 + 1, 50e6)
    resistance = 50.0
    s = np.zeros((len(frequencies), 2, 2), dtype=complex)
    s[:, 0, 0] = s[:, 1, 1] = resistance / (resistance + 2 * Z0)
    s[:, 0, 1] = s[:, 1, 0] = 2 * Z0 / (resistance + 2 * Z0)
    chan = pad_channel.Channel(frequencies, s, (0, 1))
    step = chan.step_response(0, edge=50e-12, keep=300e-12, pad_farads=0.0, flash_farads=200e-15)
    tau, ramp = (50.0 + resistance) * 200e-15, 50e-12
    time = np.arange(len(step)) * pad_channel.STEP
    rising = (time - tau * (1 - np.exp(-time / tau))) / ramp
    settled = 1 - tau / ramp * np.exp(-time / tau) * (np.exp(ramp / tau) - 1)
    assert step == pytest.approx(np.where(time <= ramp, rising, settled), abs=3e-3)
