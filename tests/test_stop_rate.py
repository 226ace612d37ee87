import pytest

from benches import stop_rate
from ikabin import measure

NETLIST = """* frontend
.subckt frontend a b c
X0 a b c vss sg13_lv_nmos w=1u l=0.13u
C0 a b 1.0f
C1 b c 2.0f
C2 a c 3.0f
C3 a vss 4.0f
XISO0 a c vss isolbox l=8u w=7u
.ends frontend
"""

WORDS = "\n".join(f"decision 0000000000{index % 2}1 at {969.4 + 1000 * index:.3f} ns" for index in range(7))
STOPPED = ("decision 000010001001 at 969.391 ns\n"
           "doAnalyses: TRAN:  Timestep too small; time = 1.69026e-06, timestep = 1.25e-19: "
           "trouble with dinner-instance d.xcore.xfrontend.xiso0.dinner\n"
           "run simulation(s) aborted\n")


def test_shuffle_moves_only_the_capacitor_lines_and_repeats_for_a_seed():
    lines = NETLIST.splitlines()
    orders = {seed: stop_rate.shuffled(NETLIST, seed) for seed in range(1, 17)}
    for text in orders.values():
        moved = text.splitlines()
        assert [line for line in moved if not line.startswith("C")] == [line for line in lines if not line.startswith("C")]
        assert [index for index, line in enumerate(moved) if line.startswith("C")] == [3, 4, 5, 6]
        assert [line.split()[0] for line in moved[3:7]] == ["C0", "C1", "C2", "C3"]
        assert sorted(line.split()[1:] for line in moved[3:7]) == sorted(line.split()[1:] for line in lines[3:7])
    assert stop_rate.shuffled(NETLIST, 3) == orders[3]
    assert len(set(orders.values())) > 8


def test_netlist_without_capacitors_is_refused():
    with pytest.raises(stop_rate.StopRateError):
        stop_rate.shuffled(".subckt frontend a b\nX0 a b sg13_lv_nmos\n.ends\n", 1)


def test_a_stopped_run_gives_its_time_and_element():
    kind, time, where = stop_rate.outcome(STOPPED, 1)
    assert kind == "stopped"
    assert time == pytest.approx(1.69026e-6)
    assert where == "dinner-instance d.xcore.xfrontend.xiso0.dinner"


def test_a_run_to_the_end_needs_all_seven_conversions():
    assert stop_rate.outcome(WORDS, 0) == ("finished", None, None)
    with pytest.raises(stop_rate.StopRateError):
        stop_rate.outcome("\n".join(WORDS.splitlines()[:6]), 0)


def test_other_failures_are_not_counted_as_stops():
    for log, status in ((WORDS + "\nError: no such vector level0\n", 0), (WORDS, 1),
                        ("Error: Transient op failed, timestep too small\n", 1)):
        with pytest.raises(stop_rate.StopRateError):
            stop_rate.outcome(log, status)
    with pytest.raises(measure.MeasurementError):
        stop_rate.outcome("the run printed no decision\n", 0)


def test_the_deck_is_dc_linearity_on_the_given_front_end(tmp_path):
    text = stop_rate.deck(4, tmp_path / "frontend.spice")
    assert text.splitlines()[0].startswith("dc_linearity")
    assert f".include {tmp_path / 'frontend.spice'}" in text
    assert ".option method=gear reltol=1e-4 xtrtol=7" in text
    assert "mos_ff" in text and ".temp 85" in text
    assert "tran 10n 6.99u uic" in text
    assert 'sim_args=["./sar_cosim.vvp"]' in text and "$ROOT" not in text


def test_a_seed_gives_the_same_order_whatever_order_magic_wrote():
    lines = NETLIST.splitlines()
    rewritten = "\n".join(lines[:3] + [lines[5], lines[3], lines[6], lines[4]] + lines[7:]) + "\n"
    assert rewritten != NETLIST
    for seed in (1, 2, 16):
        assert stop_rate.shuffled(rewritten, seed) == stop_rate.shuffled(NETLIST, seed)
