import os
import re
from pathlib import Path

import pytest

from deck_run import BenchError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2", "libs.tech", "ngspice")
CORNER = [("cornerMOSlv.lib", "mos_tt"), ("cornerRES.lib", "res_typ"), ("cornerCAP.lib", "cap_typ"), ("cornerDIO.lib", "dio_tt")]


def simulate(deck, cells, folder):
    """Run a block deck at typical with stand-in cells, as signoff would with the real ones; return every printed figure."""
    title, body = (BLOCKS / deck).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include\s+(\S+)", lambda match: f".include {(BLOCKS / match[1]).resolve()}", body)
    header = [f".lib {KIT / 'models' / name} {section}" for name, section in CORNER]
    osdi = [f"osdi {path}" for path in sorted((KIT / "osdi").glob("*.osdi"))]
    (folder / ".spiceinit").write_text("\n".join(["set num_threads=1", *osdi]) + "\n")
    (folder / "deck.sp").write_text("\n".join([title, *header, cells, body, ".end", ""]))
    return run_deck(deck, folder)


def ideal_pad(farads):
    return f".subckt pad_esd pad core vdd vss\nC1 pad vss {farads}\nR1 pad core 1m\n.ends"


def switched_driver(up_ohm, down_ohm, bleed_ohm=1e12):
    """Pull-up and pull-down resistors switched smoothly at half supply, fed from a rail of their own,
    so that the driver's supply carries only the bleed current."""
    return f"""
.subckt tx_driver a en pad vdd vss
Bon on vss V = 0.5 + 0.5*tanh((v(a,vss) - v(vdd,vss)/2)/0.03)
Vrail rail vss dc {{vdd_tx}}
Bup rail pad I = v(on,vss)*v(rail,pad)/{up_ohm}
Bdown pad vss I = (1 - v(on,vss))*v(pad,vss)/{down_ohm}
Rbleed vdd vss {bleed_ohm}
.ends"""


# pad capacitance

@pytest.mark.parametrize("farads, expected", [("200f", 200.0), ("100f", 100.0)])
def test_pad_capacitance_reads_a_known_capacitor(tmp_path, farads, expected):
    values = simulate("pad_esd_capacitance.sp", ideal_pad(farads), tmp_path)
    assert len(values["cap_ff"]) == 2
    assert values["cap_ff"] == pytest.approx([expected, expected], abs=0.5)


def test_pad_capacitance_fails_without_the_cell(tmp_path):
    with pytest.raises(BenchError):
        simulate("pad_esd_capacitance.sp", "", tmp_path)


# source resistance

def test_impedance_tells_pull_up_from_pull_down(tmp_path):
    values = simulate("tx_driver_impedance.sp", switched_driver(40, 60) + "\n" + ideal_pad("200f"), tmp_path)
    assert values["r_up_mid_ohm"] == pytest.approx([40], abs=0.1)
    assert values["r_down_mid_ohm"] == pytest.approx([60], abs=0.1)
    assert values["r_up_rail_ohm"] == pytest.approx([40], abs=0.1)
    assert values["r_down_rail_ohm"] == pytest.approx([60], abs=0.1)
    assert values["r_out_ohm"] == pytest.approx([40, 60, 40, 60], abs=0.1)

    swapped = simulate("tx_driver_impedance.sp", switched_driver(60, 40) + "\n" + ideal_pad("200f"), tmp_path)
    assert swapped["r_out_ohm"] == pytest.approx([60, 40, 60, 40], abs=0.1)


# through the channel

def test_channel_bench_on_a_symmetric_driver(tmp_path):
    values = simulate("tx_driver_channel.sp", switched_driver(50, 50, 1.2e3) + "\n" + ideal_pad("200f"), tmp_path)
    assert values["swing_pct"] == pytest.approx([100], abs=0.5)
    assert abs(values["skew_ps"][0]) < 2
    assert abs(values["duty_error_ps"][0]) < 2

    # the bleed alone draws 1 mA at 1.2 V for 127 ns
    assert values["energy_pj_per_bit"] == pytest.approx([1.2], rel=0.01)


def test_channel_bench_signs_of_skew_and_duty(tmp_path):
    fast_rise = simulate("tx_driver_channel.sp", switched_driver(30, 70) + "\n" + ideal_pad("200f"), tmp_path)
    assert fast_rise["skew_ps"][0] < -5
    assert fast_rise["duty_error_ps"][0] > 5
    assert fast_rise["delay_rise"][0] < fast_rise["delay_fall"][0]
