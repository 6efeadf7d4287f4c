import numpy as np
import pytest

from pecrel import spice


def write_raw(path, names, table, points=None, cut=0):
    header = ["Title: test", "Date: none", "Plotname: Transient Analysis", "Flags: real",
              f"No. Variables: {len(names)}", f"No. Points: {points or len(table)}", "Variables:"]
    header += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    body = np.asarray(table, dtype="<f8").tobytes()
    path.write_bytes(("\n".join(header) + "\nBinary:\n").encode() + body[:len(body) - cut])


def test_raw_round_trip(tmp_path):
    table = np.array([[0.0, 1.0, -2.0], [1e-9, 3.0, 4.5]])
    write_raw(tmp_path / "a.raw", ["time", "v(a)", "I(Vdd)"], table)
    raw = spice.read_raw(tmp_path / "a.raw")
    assert list(raw) == ["time", "v(a)", "i(vdd)"]
    assert raw["v(a)"].tolist() == [1.0, 3.0]
    assert raw["i(vdd)"].tolist() == [-2.0, 4.5]


def test_raw_missing(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "none.raw")


def test_raw_cut_short(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], np.ones((4, 2)), cut=8)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "a.raw")


def test_raw_not_binary(tmp_path):
    (tmp_path / "a.raw").write_text("Title: x\nValues:\n0 0\n")
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "a.raw")


def test_raw_count_disagrees(tmp_path):
    write_raw(tmp_path / "a.raw", ["time", "v(a)"], np.ones((4, 2)))
    text = (tmp_path / "a.raw").read_bytes().replace(b"No. Variables: 2", b"No. Variables: 3")
    (tmp_path / "a.raw").write_bytes(text)
    with pytest.raises(spice.SimulationError):
        spice.read_raw(tmp_path / "a.raw")


def test_crossings_by_direction():
    time = np.linspace(0, 4e-9, 4001)
    value = 0.6 + 0.6 * np.sin(2 * np.pi * 0.5e9 * time)
    up = spice.crossing_times(time, value, 0.6, rising=True)
    down = spice.crossing_times(time, value, 0.6, rising=False)
    assert np.allclose(up, [2e-9, 4e-9][:len(up)], atol=1e-13)
    assert np.allclose(down, [1e-9, 3e-9], atol=1e-13)
    assert np.allclose(spice.all_crossings(time, value, 0.6), np.sort(np.r_[up, down]))


def test_run_fails_on_a_broken_deck(tmp_path):
    (tmp_path / "bad.spice").write_text("* broken\nR1 a 0\n.tran 1n 10n\n.end\n")
    with pytest.raises(spice.SimulationError):
        spice.run("bad.spice", tmp_path)


def test_run_passes_a_good_deck(tmp_path):
    (tmp_path / "good.spice").write_text(
        "* divider\nV1 a 0 1\nR1 a b 1k\nR2 b 0 3k\n.control\nop\nprint v(b)\n.endc\n.end\n")
    log = spice.run("good.spice", tmp_path)
    assert "v(b) = 7.5" in log
