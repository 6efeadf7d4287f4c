import subprocess
import tempfile
from pathlib import Path

import numpy as np

REPOSITORY = Path(__file__).resolve().parents[1]
CHANNEL = REPOSITORY / "benches" / "channel" / "channel.spice"

PORTS = ("a_in", "v_in", "b_in", "a_out", "v_out", "b_out")
Z0 = 50.0

UI = 1e-9
EDGE = 40e-12
START = 1e-9
STEP = 10e-12
WINDOW = 20e-9
AC_LIMIT = 25e9
TRAN_STOP = 10e-9


class SimulationError(RuntimeError):
    pass


def run(deck, folder):
    folder = Path(folder)
    (folder / "deck.cir").write_text(deck)
    try:
        result = subprocess.run(["ngspice", "-b", "deck.cir"], cwd=folder, capture_output=True, text=True)
    except FileNotFoundError as error:
        raise SimulationError("ngspice is not installed") from error
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    if result.returncode != 0:
        raise SimulationError(f"ngspice exited with {result.returncode}: {log[-400:]}")
    for line in log.splitlines():
        if line.lower().startswith(("error", "fatal")):
            raise SimulationError(f"ngspice reported: {line}")
    return log


def read_table(path, names):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames, checked against the expected names."""
    path = Path(path)
    if not path.is_file():
        raise SimulationError(f"{path.name} was not written")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 3:
        raise SimulationError(f"{path.name} holds no data")
    header, rows = lines[0], lines[1:]
    wanted = [name.lower() for name in names]
    found = [name.lower() for name in header[1:]]
    paired = found[::2] == wanted and found[1::2] == wanted
    if not paired and found != wanted:
        raise SimulationError(f"{path.name} has columns {header}, not {names}")
    width = len(header)
    if any(len(row) != width for row in rows):
        raise SimulationError(f"{path.name} has ragged rows")
    try:
        table = np.array(rows, dtype=float)
    except ValueError as error:
        raise SimulationError(f"{path.name} holds text where numbers belong") from error
    if not np.all(np.isfinite(table)):
        raise SimulationError(f"{path.name} holds a value that is not finite")
    return table


def _terminations(source):
    lines = []
    for port in PORTS:
        if port == source:
            lines.append(f"rsrc src {port} {Z0}")
        else:
            lines.append(f"r{port} {port} 0 {Z0}")
    return lines


def _deck(title, source, stimulus, analysis, names, channel):
    probes = " ".join(f"v({name})" for name in names)
    return "\n".join([
        title,
        f".include {channel}",
        stimulus,
        *_terminations(source),
        "xchannel a_in v_in b_in a_out v_out b_out 0 channel",
        ".control",
        "set num_threads=1",
        "set wr_singlescale",
        "set wr_vecnames",
        analysis,
        f"wrdata result.txt {probes}",
        ".endc",
        ".end",
        "",
    ])


def frequency_grid(step=STEP, window=WINDOW):
    return np.fft.rfftfreq(int(round(window / step)), step)


def sweep(source="v_in", frequencies=None, channel=CHANNEL, folder=None):
    """Port voltages of the channel for a 1 V AC source behind 50 ohm at one port, every port in 50 ohm.
    Returned as S parameters from the source port, 2 V(port) / V(source)."""
    if frequencies is None:
        frequencies = frequency_grid()
        frequencies = frequencies[frequencies <= AC_LIMIT]
    count = len(frequencies)
    last = frequencies[-1]
    if count < 2 or not np.allclose(frequencies, np.linspace(frequencies[0], last, count)):
        raise ValueError("the sweep needs evenly spaced frequencies")
    deck = _deck("channel ac sweep", source, "vsrc src 0 dc 0 ac 1",
                 f"ac lin {count} {frequencies[0]:.9g} {last:.9g}", PORTS, channel)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        run(deck, work)
        table = read_table(Path(work) / "result.txt", [f"v({port})" for port in PORTS])
    if len(table) != count or not np.allclose(table[:, 0], frequencies, rtol=1e-6, atol=1e-3):
        raise SimulationError("the sweep returned other frequencies than were asked for")
    values = table[:, 1::2] + 1j * table[:, 2::2]
    return frequencies, {port: 2 * values[:, index] for index, port in enumerate(PORTS)}


def source_waveform(time, ui=UI, edge=EDGE, start=START, amplitude=1.0):
    """Open-circuit voltage of a trapezoidal pulse, ui wide at half height."""
    rise = np.clip((time - start) / edge, 0, 1)
    fall = np.clip((time - start - ui) / edge, 0, 1)
    return amplitude * (rise - fall)


def predicted_pulse(frequencies, s21, time, source):
    """Received voltage for an open-circuit source waveform behind Z0, from S21 on the rfft bins of the time grid.
    S21 is taken as zero above the highest frequency given."""
    time = np.asarray(time, dtype=float)
    points = len(time)
    step = time[1] - time[0]
    if not np.allclose(np.diff(time), step, rtol=1e-6, atol=0):
        raise ValueError("the time grid must be uniform")
    bins = np.fft.rfftfreq(points, step)
    given = len(frequencies)
    if given > len(bins) or not np.allclose(frequencies, bins[:given], rtol=1e-9, atol=1e-3 / (points * step)):
        raise ValueError("S21 must be given on the rfft bins of the time grid, from 0 Hz")
    if np.iscomplexobj(s21) and abs(np.imag(s21[0])) > 1e-9 * max(1.0, abs(s21[0])):
        raise ValueError("S21 at 0 Hz must be real")
    response = np.zeros(len(bins), dtype=complex)
    response[:given] = s21
    spectrum = np.fft.rfft(source) * response
    return 0.5 * np.fft.irfft(spectrum, points)


def pulse(channel=CHANNEL, folder=None, ui=UI, edge=EDGE, start=START, stop=TRAN_STOP, step=1e-12):
    """Transient pulse response at the victim's far end, 1 V open-circuit pulse behind 50 ohm."""
    width = ui - edge
    stimulus = f"vsrc src 0 pulse(0 1 {start:.6g} {edge:.6g} {edge:.6g} {width:.6g} 1)"
    deck = _deck("channel pulse response", "v_in", stimulus, f"tran {step:.6g} {stop:.6g} 0 {step:.6g}",
                 ["v_out"], channel)
    with tempfile.TemporaryDirectory(dir=folder) as work:
        run(deck, work)
        table = read_table(Path(work) / "result.txt", ["v(v_out)"])
    if table[-1, 0] < 0.99 * stop:
        raise SimulationError(f"the transient stopped at {table[-1, 0]:.4g} s")
    return table[:, 0], table[:, 1]


def compare(time, measured, predicted):
    """Peak and RMS difference of two pulse responses on one grid, both as a share of the measured peak."""
    measured = np.asarray(measured, dtype=float)
    predicted = np.asarray(predicted, dtype=float)
    if measured.shape != predicted.shape or len(measured) != len(time):
        raise ValueError("the responses must share one time grid")
    peak = np.max(np.abs(measured))
    if not peak > 0:
        raise ValueError("the measured response is flat")
    return {
        "peak": peak,
        "peak_error": (np.max(np.abs(predicted)) - peak) / peak,
        "rms_error": np.sqrt(np.mean((predicted - measured) ** 2)) / peak,
    }


def loss_db(frequencies, s21, at):
    if not frequencies[0] <= at <= frequencies[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep")
    magnitude = np.interp(at, frequencies, np.abs(s21))
    return -20 * np.log10(magnitude)


def check(channel=CHANNEL, folder=None):
    """Victim loss at 500 MHz and the agreement of the transient pulse with the FFT of S21."""
    frequencies, waves = sweep("v_in", channel=channel, folder=folder)
    s21 = waves["v_out"]
    time = np.arange(int(round(WINDOW / STEP))) * STEP
    predicted = predicted_pulse(frequencies, s21, time, source_waveform(time))
    sim_time, sim_voltage = pulse(channel=channel, folder=folder)
    shown = time <= TRAN_STOP
    measured = np.interp(time[shown], sim_time, sim_voltage)
    result = compare(time[shown], measured, predicted[shown])
    result["loss_500mhz_db"] = loss_db(frequencies, s21, 500e6)
    return result


if __name__ == "__main__":
    for name, number in check().items():
        print(f"{name} = {number:.5g}")
