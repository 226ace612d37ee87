from pathlib import Path

import pytest

from benches import stress

CASES = Path(__file__).with_name("cases")


def test_read_switch_names_every_terminal():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    assert [device.name for device in devices] == ["xm1", "xc1", "xd1"]
    assert devices[0].nets == {"drain": "vout", "gate": "gate", "source": "vin", "bulk": "bottom"}
    assert devices[2].nets == {"pwell": "bottom", "nwell": "vdd", "substrate": "vss"}


def test_read_switch_refuses_an_unknown_device():
    with pytest.raises(stress.StressError, match="no terminal names"):
        stress.read_switch(CASES / "bootswitch_unknown_model.spice")


def test_read_switch_refuses_other_port_order():
    with pytest.raises(stress.StressError, match="ports are"):
        stress.read_switch(CASES / "bootswitch_port_order.spice")


def test_read_switch_refuses_a_missing_file():
    with pytest.raises(stress.StressError, match="missing netlist"):
        stress.read_switch(CASES / "no_such_netlist.spice")


def test_conversion_switches_the_higher_side_first():
    switched_p, switched_n, positive, negative = stress.conversion(0.95, 0.05)
    assert switched_p[0] == 11
    assert 11 not in switched_n
    assert abs(positive - negative) < 2e-3


def test_conversion_in_the_other_order():
    switched_p, switched_n, positive, negative = stress.conversion(0.05, 0.95)
    assert switched_n[0] == 11
    assert 11 not in switched_p
    assert abs(positive - negative) < 2e-3


def test_parse_values_reads_figures_and_skips_text():
    values = stress.parse_values("vmax_1 = 1.25e+00\nnot a figure\nron_a = -3.5e-03 extra\n")
    assert values == {"vmax_1": 1.25, "ron_a": -3.5e-3}


def test_startup_watches_both_power_up_states():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    bench = stress.Bench(devices, 1.2)
    stop = bench.startup()
    stimuli = {pair.stimulus for pair in bench.pairs}
    assert stimuli == {"power-up, sample high", "power-up, sample low"}
    assert len(bench.tracking) == 2 * len(stress.STARTUP_LEVELS)
    assert stop > stress.STARTUP_RAMP + stress.TRACK


def test_startup_holds_sample_high_through_the_ramp():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    bench = stress.Bench(devices, 1.2)
    bench.startup()
    high = next(line for line in bench.lines if line.startswith("vlogic_high"))
    low = next(line for line in bench.lines if line.startswith("vlogic_low"))
    assert f"{stress.STARTUP_RAMP:.6e} 1.2" in high
    assert f"{stress.STARTUP_RAMP:.6e}" not in low
