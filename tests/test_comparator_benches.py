import re
from pathlib import Path

import pytest

from deck_run import BenchError, run_deck

ROOT = Path(__file__).resolve().parents[1]
BLOCKS = ROOT / "benches" / "blocks"

# a sampled comparator whose threshold moves by shift with the decision it holds, its q changing 100 ps
# after the edge, behind an input pin that moves by pin_shift with that decision
# its latch difference xa - xb is the input against the threshold plus latch_offset, times latch_gain,
# held from the clock edge
STAND_IN = """memory search on a stand-in comparator
.param vdd=1.2 vdd_tx=1.2 tap=0.6 small=10m offset={offset} shift={shift} pin_shift={pin_shift}
.param latch_gain={latch_gain} latch_offset={latch_offset}
.csparam supply={{vdd}}
.csparam tap_level={{tap}}
.csparam transmit={{vdd_tx}}
.csparam small_step={{small}}
Vphase phase_i 0 PULSE(0 {{vdd}} 1.4n 40p 40p 960p 2n)
Vclock clock 0 PULSE(0 {{vdd}} 1.45n 40p 40p 960p 2n)
Vdata source 0 PWL(0 {{tap}})
Bpin input 0 V = v(source) + pin_shift*(v(q)/vdd - 0.5)
Vlo lo 0 {{tap}}
Vmid mid 0 {{tap}}
Vhi hi 0 {{tap}}
{instance}
.subckt stand_in in clk q
Rtail tail 0 1k
Bclock clkb 0 V = vdd - v(clk)
Bdecide decide 0 V = v(in) > tap + offset + shift*(v(q)/vdd - 0.5) ? 1 : 0
Bdifference difference 0 V = latch_gain*(v(in) - tap - offset - shift*(v(q)/vdd - 0.5) + latch_offset)
Strack difference held clkb 0 track
Chold held 0 1p
Bxa xa 0 V = vdd/2 + v(held)/2
Bxb xb 0 V = vdd/2 - v(held)/2
Aadc [decide clk] [decide_digital clk_digital] bridge
Aflop decide_digital clk_digital null null q_digital q_digital_b flop
Adac [q_digital] [q] dac
.model bridge adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1e-12 fall_delay=1e-12)
.model flop d_dff(clk_delay=100e-12 set_delay=1e-12 reset_delay=1e-12 rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={{vdd}} t_rise=20e-12 t_fall=20e-12)
.model track sw vt={{vdd/2}} vh=0.01 ron=1 roff=1e12
.ends
"""


def memory_search(deck):
    """The memory search of a resolve deck, with its node list cut to the stand-in's one inner node."""
    text = (BLOCKS / deck).read_text()
    start = text.index("* memory: the threshold")
    end = text.index(".endc", start)
    return re.sub(r"(?m)^(\s*foreach node) .*$", r"\1 tail", text[start:end])


def run_search(deck, folder, offset="0", shift="0", pin_shift="0", instance="Xcomparator input phase_i q stand_in",
               first_edge="5.42e-9", latch_gain="-10", latch_offset="0"):
    netlist = STAND_IN.format(offset=offset, shift=shift, pin_shift=pin_shift, instance=instance,
                              latch_gain=latch_gain, latch_offset=latch_offset)
    # the resolve transient before the search leaves the third I edge in first_edge
    control = ["set num_threads=1", "let half = supply/2", f"let first_edge = {first_edge}", memory_search(deck)]
    (folder / "deck.sp").write_text("\n".join([netlist, ".control", *control, ".endc", ".end", ""]))
    return run_deck(deck, folder, whole_line=True)


DECKS = ["comparator_resolve_lo.sp", "comparator_resolve_mid.sp", "comparator_resolve_hi.sp"]


@pytest.mark.parametrize("deck", DECKS)
def test_memory_reads_a_known_threshold_shift(tmp_path, deck):
    values = run_search(deck, tmp_path, offset="1.5m", shift="3m")
    assert values["threshold_zero_rail_mv"] == pytest.approx([0.0], abs=0.13)
    assert values["threshold_one_rail_mv"] == pytest.approx([3.0], abs=0.13)
    assert values["threshold_zero_small_mv"] == pytest.approx([0.0], abs=0.13)
    assert values["threshold_one_small_mv"] == pytest.approx([3.0], abs=0.13)
    assert values["memory_rail_mv"] == pytest.approx([3.0], abs=0.13)
    assert values["memory_mv"] == pytest.approx([3.0], abs=0.13)
    assert values["rest_one_rail_q_v"] == pytest.approx([1.2], abs=0.01)
    assert values["rest_zero_rail_q_v"] == pytest.approx([0.0], abs=0.01)


@pytest.mark.parametrize("deck", DECKS)
@pytest.mark.parametrize("latch_gain", ["-10", "10"])
def test_memory_closes_each_threshold_in_four_runs(tmp_path, deck, latch_gain):
    values = run_search(deck, tmp_path, offset="1.55m", shift="2.5m", latch_gain=latch_gain)
    assert values["threshold_zero_rail_mv"] == [0.3125]
    assert values["threshold_one_rail_mv"] == [2.8125]
    assert values["threshold_zero_small_mv"] == [0.3125]
    assert values["threshold_one_small_mv"] == [2.8125]
    assert values["memory_mv"] == [2.5]
    assert values["memory_runs"] == [4.0]


def test_memory_bisects_again_when_the_latch_misleads(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="1.55m", shift="2.5m", latch_offset="-1m")
    assert values["threshold_zero_rail_mv"] == [0.3125]
    assert values["threshold_one_rail_mv"] == [2.8125]
    assert values["memory_mv"] == [2.5]
    assert values["memory_runs"][0] > 4


def test_memory_bisects_when_the_latch_is_saturated(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="1.55m", shift="2.5m", latch_gain="-1000")
    assert values["threshold_zero_rail_mv"] == [0.3125]
    assert values["threshold_one_rail_mv"] == [2.8125]
    assert values["memory_mv"] == [2.5]
    assert values["memory_runs"] == [7.0]


def test_memory_keeps_the_sign_and_takes_the_larger(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="-3m", shift="-2m")
    assert values["threshold_zero_rail_mv"] == pytest.approx([-2.0], abs=0.13)
    assert values["threshold_one_rail_mv"] == pytest.approx([-4.0], abs=0.13)
    assert values["memory_small_mv"] == pytest.approx([-2.0], abs=0.13)
    assert values["memory_mv"] == pytest.approx([2.0], abs=0.13)


@pytest.mark.parametrize("deck", ["comparator_resolve_lo.sp", "comparator_resolve_hi.sp"])
def test_memory_prints_the_input_residue_and_judges_from_the_source(tmp_path, deck):
    values = run_search(deck, tmp_path, offset="1.5m", shift="3m", pin_shift="2m")
    assert values["input_residue_zero_rail_mv"] == pytest.approx([-1.0], abs=0.01)
    assert values["input_residue_one_rail_mv"] == pytest.approx([1.0], abs=0.01)
    assert values["memory_rail_mv"] == pytest.approx([1.0], abs=0.13)
    assert values["memory_mv"] == pytest.approx([1.0], abs=0.13)


def test_memory_fails_when_a_threshold_leaves_the_span(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="7.5m", shift="2m")
    assert values["threshold_zero_rail_mv"] == pytest.approx([6.5], abs=0.13)
    assert values["memory_open"] == [2.0]
    assert values["memory_mv"] == [1000.0]


def test_memory_fails_on_a_comparator_that_never_switches(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="0.5")
    assert values["memory_history_errors"] == [7.0]
    assert values["memory_mv"] == [1000.0]


def test_memory_fails_when_the_levels_miss_the_edges(tmp_path):
    values = run_search("comparator_resolve_mid.sp", tmp_path, offset="1m", first_edge="5.62e-9")
    assert values["memory_setup_short"][0] > 0
    assert values["memory_mv"] == [1000.0]


def test_memory_search_fails_without_the_comparator(tmp_path):
    with pytest.raises(BenchError):
        run_search("comparator_resolve_mid.sp", tmp_path, instance="")
