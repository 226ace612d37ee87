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
    stop = bench.startup(stress.STARTUP_RAMPS[0])
    stimuli = {pair.stimulus for pair in bench.pairs}
    assert stimuli == {"power-up, sample high", "power-up, sample low"}
    assert len(bench.tracking) == 2 * len(stress.STARTUP_LEVELS)
    assert stop > stress.STARTUP_RAMPS[0] + stress.TRACK


def test_startup_holds_sample_high_through_the_ramp():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    bench = stress.Bench(devices, 1.2)
    bench.startup(stress.STARTUP_RAMPS[0])
    high = next(line for line in bench.lines if line.startswith("vlogic_high"))
    low = next(line for line in bench.lines if line.startswith("vlogic_low"))
    assert f"{stress.STARTUP_RAMPS[0]:.9e} 1.2" in high
    assert f"{stress.STARTUP_RAMPS[0]:.9e}" not in low


def droop_values(slopes, window=stress.DROOP_WINDOW):
    droop, values = [], {}
    for (plate, level), slope in slopes.items():
        begin, end = f"b_{plate}_{level}", f"e_{plate}_{level}"
        values[begin] = plate
        values[end] = plate + slope * 1e3 * window
        droop.append((plate, level, (begin, end)))
    return droop, values


def test_droop_figures_known_answer():
    droop, values = droop_values({(0.04, 0.05): -1.2, (0.04, 0.95): -0.3, (0.5, 0.05): -4.0, (0.5, 0.95): -3.95})
    slopes, dependent = stress.droop_figures(droop, values)
    assert slopes[0.04, 0.95] == pytest.approx(-0.3)
    assert dependent[0.04] == pytest.approx(0.9)
    assert dependent[0.5] == pytest.approx(0.05)


def test_droop_figures_take_the_high_input_less_the_low_in_any_order():
    droop, values = droop_values({(0.04, 0.95): 0.88, (0.04, 0.05): 0.014})
    _, dependent = stress.droop_figures(droop, values)
    _, reverse = stress.droop_figures(list(reversed(droop)), values)
    assert dependent[0.04] == pytest.approx(0.866)
    assert reverse[0.04] == pytest.approx(0.866)


def test_droop_figures_refuse_a_missing_value():
    droop, values = droop_values({(0.04, 0.05): -1.2, (0.04, 0.95): -1.1})
    del values["e_0.04_0.95"]
    with pytest.raises(stress.StressError, match="no droop figure"):
        stress.droop_figures(droop, values)


def test_droop_figures_refuse_a_missing_input_level():
    droop, values = droop_values({(0.04, 0.05): -1.2})
    with pytest.raises(stress.StressError, match="lacks an input level"):
        stress.droop_figures(droop, values)


def test_droop_figures_refuse_a_garbled_value():
    droop, values = droop_values({(0.04, 0.05): -1.2, (0.04, 0.95): -1.1})
    values["b_0.04_0.05"] = float("nan")
    with pytest.raises(stress.StressError, match="not a number"):
        stress.droop_figures(droop, values)


def test_hold_droop_holds_each_plate_with_each_input():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    bench = stress.Bench(devices, 1.32)
    stop = bench.hold_droop()
    pairs = {(plate, level) for plate, level, _ in bench.droop}
    assert pairs == {(plate, level) for plate in stress.DROOP_PLATES for level in stress.DROOP_INPUTS}
    assert stop > stress.sampling_instant(0) + stress.DROOP_BEGIN + stress.DROOP_WINDOW
    assert not any(line.startswith("vsample") for line in bench.lines)


def test_long_ramps_force_time_points_after_the_ramp_only():
    devices = stress.read_switch(CASES / "bootswitch_good.spice")
    short = stress.Bench(devices, 1.2)
    short.startup(1e-6)
    assert not any(line.startswith("vgrid") for line in short.lines)
    long = stress.Bench(devices, 1.2)
    stop = long.startup(1e-3)
    grid = next(line for line in long.lines if line.startswith("vgrid"))
    times = [float(word) for word in grid[grid.index("(") + 1:-1].split()[0::2]]
    assert times[1] == pytest.approx(1e-3)
    assert min(b - a for a, b in zip(times[1:], times[2:])) == pytest.approx(stress.STEP)
    assert times[-1] == pytest.approx(stop, abs=stress.STEP)
