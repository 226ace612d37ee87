import math
import subprocess

import numpy as np
import pytest

from ikabin import measure, model



def ideal_words(inputs, units=measure.UNITS):
    """Monotonic switching on an ideal array, written out step by step."""
    sizes = np.array(units, dtype=float)
    words = []
    for value in inputs:
        top_p, top_n, word = 0.5 + value / 2, 0.5 - value / 2, 0
        for n in range(11, -1, -1):
            higher = top_p > top_n
            word |= int(higher) << n
            if n > 0:
                if higher:
                    top_p -= sizes[n - 1] / sizes.sum()
                else:
                    top_n -= sizes[n - 1] / sizes.sum()
        words.append(word)
    return np.array(words)


# known codes

def test_ideal_model_gives_the_known_words(tmp_path):
    inputs = np.array([-0.8003, -0.2501, 0.0013, 0.3337, 0.7771])
    words = model.convert(model.nominal_parameters(), inputs, 1, tmp_path)
    assert words.tolist() == ideal_words(inputs).tolist()


def test_quarter_scale_reconstructs_to_its_code(tmp_path):
    words = model.convert(model.nominal_parameters(), [0.5003], 1, tmp_path)
    code = measure.reconstruct(model.rows(words))[0]
    assert code == pytest.approx(0.75 * 1023, abs=0.5)


def test_offset_moves_the_code_by_its_size(tmp_path):
    plain = model.convert(model.nominal_parameters(), [0.1], 1, tmp_path)
    shifted = model.convert(model.nominal_parameters(offset_v=0.02), [0.1], 1, tmp_path)
    difference = measure.reconstruct(model.rows(plain)) - measure.reconstruct(model.rows(shifted))
    assert difference[0] == pytest.approx(0.02 / 2.0 * 1023, abs=1.0)


def test_scaled_capacitor_changes_the_words(tmp_path):
    scale = np.ones((2, model.HALF_UNITS))
    scale[0, -496:] = 1.05
    inputs = np.linspace(-0.9, 0.9, 41)
    plain = model.convert(model.nominal_parameters(), inputs, 1, tmp_path)
    larger = model.convert(model.nominal_parameters(unit_scale=scale), inputs, 1, tmp_path)
    assert (plain != larger).any()
    assert model.scaled(model.nominal_parameters(), scale).step[0, 0, 10] > model.nominal_parameters().step[0, 0, 10]


# noise draws

def test_noise_off_repeats_across_seeds(tmp_path):
    inputs = np.random.default_rng(3).uniform(-0.9, 0.9, 500)
    first = model.convert(model.nominal_parameters(), inputs, 1, tmp_path)
    second = model.convert(model.nominal_parameters(), inputs, 2, tmp_path)
    assert first.tolist() == second.tolist()


def test_noise_on_differs_across_seeds_and_repeats_within_one(tmp_path):
    inputs = np.random.default_rng(3).uniform(-0.9, 0.9, 500)
    parameters = model.nominal_parameters(noise_v=1e-3)
    first = model.convert(parameters, inputs, 1, tmp_path)
    again = model.convert(parameters, inputs, 1, tmp_path)
    second = model.convert(parameters, inputs, 2, tmp_path)
    assert first.tolist() == again.tolist()
    assert (first != second).sum() > 50


def test_set_scale_is_seeded():
    assert np.array_equal(model.set_scale(4), model.set_scale(4))
    assert not np.array_equal(model.set_scale(4), model.set_scale(5))
    assert model.set_scale(4).std() == pytest.approx(0.05, rel=0.1)


# failures

def test_missing_binary_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(model, "BINARY", tmp_path / "nothing")
    with pytest.raises(model.ModelError, match="missing"):
        model.convert(model.nominal_parameters(), [0.1], 1, tmp_path)


def test_garbled_parameter_file_fails(tmp_path, monkeypatch):
    text = model.nominal_parameters().text().replace("commons 1", "commons x")
    monkeypatch.setattr(model.Parameters, "text", lambda self: text)
    with pytest.raises(model.ModelError, match="failed"):
        model.convert(model.nominal_parameters(), [0.1], 1, tmp_path)


def test_truncated_parameter_file_fails(tmp_path, monkeypatch):
    text = model.nominal_parameters().text().rsplit("common", 1)[0]
    monkeypatch.setattr(model.Parameters, "text", lambda self: text)
    with pytest.raises(model.ModelError, match="failed"):
        model.convert(model.nominal_parameters(), [0.1], 1, tmp_path)


def test_bad_shapes_are_refused():
    parameters = model.nominal_parameters()
    parameters.step = parameters.step[:, :, :10]
    with pytest.raises(model.ModelError, match="shape"):
        parameters.check()


def test_garbled_words_fail():
    with pytest.raises(model.ModelError):
        model.read_words("fff\n12\n")
    with pytest.raises(model.ModelError):
        model.read_words("fff\nxyz\n")


# block-deck measurements of the model bench

def synthetic_top_plates(path, level, held=(-2e-3, -1e-3), tau=1e-9, coupling=1e-3):
    """Top plates of a conversion with exponential steps, written as the DAC deck writes them."""
    from benches import model as bench

    decisions = bench.planned_words(level)
    sizes = np.array(measure.UNITS, dtype=float)
    step = sizes / (sizes.sum() + 40)
    times = np.arange(1e-6, 2e-6, 0.05e-9)
    tops = [np.full_like(times, bench.VCM + level / 2 + held[0]), np.full_like(times, bench.VCM - level / 2 + held[1])]
    for index, decision in enumerate(decisions[:-1]):
        k = 11 - index
        side = 0 if decision else 1
        start = 1e-6 + (4 + index) * bench.PERIOD + bench.FALLING
        shape = 1 - np.exp(-np.clip(times - start, 0, None) / tau)
        tops[side] -= step[k - 1] * shape
        tops[1 - side] -= coupling * step[k - 1] * shape
    np.savetxt(path, np.column_stack([times, *tops]))
    return decisions, step


def test_dac_measure_reads_known_steps(tmp_path):
    from benches import model as bench

    decisions, step = synthetic_top_plates(tmp_path / "top.txt", 0.54)
    held, steps, taus, drift, settle = bench.dac_measure(tmp_path / "top.txt", 0.54, 1e-6)
    assert held == pytest.approx([-2e-3, -1e-3], abs=1e-9)
    for index, decision in enumerate(decisions[:-1]):
        k = 11 - index
        side = 0 if decision else 1
        assert steps[side, k - 1] == pytest.approx(step[k - 1], rel=1e-6)
        assert drift[1 - side, k - 1] == pytest.approx(-1e-3 * step[k - 1], rel=1e-6)
        assert np.isnan(steps[1 - side, k - 1])
        if step[k - 1] > bench.SMALLEST_TIMED_STEP:
            assert taus[side, k - 1] == pytest.approx(1e-9, rel=0.02)
    assert np.median(settle) == pytest.approx(bench.PERIOD / 2 + bench.RISING - bench.FALLING + bench.PERIOD / 2, abs=0.1e-9)


def test_dac_measure_refuses_garbled_data(tmp_path):
    from benches import model as bench

    (tmp_path / "top.txt").write_text("1e-6 0.5\n2e-6 0.5\n")
    with pytest.raises(measure.MeasurementError):
        bench.dac_measure(tmp_path / "top.txt", 0.54, 1e-6)
    with pytest.raises(measure.MeasurementError):
        bench.dac_measure(tmp_path / "missing.txt", 0.54, 1e-6)


def test_fill_interpolates_between_levels_and_falls_back():
    from benches import model as bench

    table = np.full((2, 3, 11), np.nan)
    table[0, 0, 4], table[0, 2, 4] = 1.0, 3.0
    filled = bench.fill((-1.0, 0.0, 1.0), table, np.full((2, 11), 7.0))
    assert filled[0, :, 4].tolist() == [1.0, 2.0, 3.0]
    assert filled[1, :, 4].tolist() == [7.0, 7.0, 7.0]


def test_agreement_is_the_largest_difference_in_either_order():
    from benches import model as bench

    modelled = [10.0, 500.2, 990.0]
    transistor = [10.3, 499.5, 990.1]
    assert bench.agreement(modelled, transistor) == pytest.approx(0.7)
    assert bench.agreement(transistor, modelled) == pytest.approx(0.7)
    with pytest.raises(measure.MeasurementError):
        bench.agreement([1.0, 2.0], [1.0])


def test_top_plate_capacitance_follows_the_cap_corner():
    from benches import model as bench

    typical = bench.top_plate_capacitance(".lib /kit/cornerCAP.lib cap_typ\n", 1.0)
    best = bench.top_plate_capacitance(".lib /kit/cornerCAP.lib cap_bcs\n", 1.0)
    assert typical / model.HALF_UNITS == pytest.approx(2.352e-15, rel=1e-3)
    assert best / model.HALF_UNITS == pytest.approx(2.136e-15, rel=1e-3)
    with pytest.raises(measure.MeasurementError):
        bench.top_plate_capacitance(".lib /kit/cornerMOSlv.lib mos_tt\n", 1.0)


def test_ktc_of_a_known_capacitor():
    assert model.ktc_sigma(27, 2.5e-12) == pytest.approx(math.sqrt(2 * 1.380649e-23 * 300.15 / 2.5e-12))


def test_parameter_file_reads_back():
    parameters = model.scaled(model.nominal_parameters(noise_v=2e-4, offset_v=-1e-4), model.set_scale(1))
    again = model.read_parameters(parameters.text())
    assert again.text() == parameters.text()
    with pytest.raises(model.ModelError):
        model.read_parameters(parameters.text().replace("end", ""))
    with pytest.raises(model.ModelError):
        model.read_parameters(parameters.text().replace("vcm 0.5", "vcm x"))


def test_icarus_gives_the_same_words_as_verilator(tmp_path):
    source = model.ROOT / "rtl/ikabin_model.sv"
    subprocess.run(["iverilog", "-g2012", "-s", "ikabin_model", "-o", str(tmp_path / "model.vvp"), str(source)], check=True)
    parameters = model.nominal_parameters(noise_v=3e-4)
    parameters.ktc_v = 1e-4
    inputs = np.random.default_rng(8).uniform(-1, 1, 300)
    words = model.convert(parameters, inputs, 11, tmp_path)
    done = subprocess.run(["vvp", "-n", str(tmp_path / "model.vvp"), f"+params={tmp_path / 'model_params.txt'}",
                           f"+inputs={tmp_path / 'model_inputs.txt'}", f"+words={tmp_path / 'icarus.txt'}", "+seed=11"],
                          capture_output=True, text=True, check=True)
    assert "300 conversions" in done.stdout
    assert model.read_words((tmp_path / "icarus.txt").read_text()).tolist() == words.tolist()


def test_dac_deck_turns_each_switch_on_in_its_planned_order(monkeypatch):
    from benches import model as bench

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    levels = [0.54, -0.9, 0.9]
    text = bench.dac_deck(levels, "top.txt")
    turns_on = {}
    for line in text.splitlines():
        if line.startswith("vsw") and "pwl(" in line:
            name = line.split()[1]
            points = line.split("pwl(")[1].rstrip(")").split()
            turns_on[name] = [float(points[index]) for index in range(2, len(points), 8)]
    for index, level in enumerate(levels):
        start = index * bench.CONVERSION
        for position, decision in enumerate(bench.planned_words(level)[:-1]):
            name = f"sw{'p' if decision else 'n'}b{10 - position}"
            assert any(abs(rise - (start + (4 + position) * bench.PERIOD + bench.FALLING)) < 1e-12 for rise in turns_on[name])
    assert sum(len(times) for times in turns_on.values()) == 3 * 11


def test_noise_deck_probes_follow_a_flat_front_end(monkeypatch, tmp_path):
    from benches import model as bench

    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    flat = tmp_path / "flat.spice"
    flat.write_text(".subckt frontend a b\nX1 xcomparator_first_p a b vdd sg13_lv_pmos\n.ends\n")
    hierarchical = tmp_path / "hierarchical.spice"
    hierarchical.write_text(".subckt frontend a b\nxcomparator a b comparator\n.ends\n")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(flat))
    text = bench.noise_deck(0.03)
    assert "xfrontend.xcomparator_first_p" in text and "xfrontend.xcomparator." not in text
    monkeypatch.setenv("SIGNOFF_NETLIST", str(hierarchical))
    assert "xfrontend.xcomparator.first_p" in bench.noise_deck(0.03)


# tables off the levels

def equation_words(parameters, inputs):
    """The model's equations in numpy, with every table interpolated in the input or the common mode."""
    p = parameters
    latch, words = 0, []
    for value in inputs:
        def at(table):
            return np.array([[np.interp(value, p.levels, table[side, :, k]) for k in range(11)] for side in range(2)])

        step, tau, drift = at(p.step), at(p.tau), at(p.drift)
        top = [p.vcm + value / 2 + np.interp(value, p.levels, p.held_error[0]),
               p.vcm - value / 2 + np.interp(value, p.levels, p.held_error[1])]
        switched, word = {}, 0
        for n in range(11, -1, -1):
            settled = list(top)
            for k, side in switched.items():
                elapsed = p.settle + (k - n - 1) * p.period
                settled[side] -= step[side, k - 1] * (1 - math.exp(-elapsed / tau[side, k - 1]))
            threshold = np.interp((settled[0] + settled[1]) / 2, p.commons, p.threshold[latch])
            residue = settled[0] - settled[1] - threshold
            if residue > p.unresolved_v:
                latch = 1
            elif residue < -p.unresolved_v:
                latch = 0
            word |= latch << n
            if n > 0:
                switched[n] = 0 if latch else 1
                top[latch] += drift[latch, n - 1]
        words.append(word)
    return np.array(words)


def uneven_parameters():
    """Four levels whose every table differs from level to level, and two common modes."""
    generator = np.random.default_rng(21)
    levels = np.array([-0.8, -0.2, 0.3, 0.9])
    nominal = model.nominal_parameters().step[:, 0, :]
    return model.Parameters(
        levels=levels,
        held_error=np.array([[-3e-3, 1e-3, 2e-3, 5e-3], [2e-3, -1e-3, 0.5e-3, -4e-3]]),
        step=nominal[:, None, :] * (0.97 + 0.02 * np.arange(4)[None, :, None] + 0.01 * generator.random((2, 4, 11))),
        tau=generator.uniform(3e-9, 8e-9, (2, 4, 11)),
        drift=generator.uniform(-2e-4, 2e-4, (2, 4, 11)),
        commons=np.array([0.05, 0.5]),
        threshold=np.array([[-0.5e-3, 0.4e-3], [0.3e-3, -0.2e-3]]),
        noise=np.zeros(2),
        settle=20e-9,
    ).check()


def test_model_follows_its_equations_between_and_beyond_the_levels(tmp_path):
    parameters = uneven_parameters()
    inputs = np.random.default_rng(5).uniform(-1.0, 1.0, 400)
    words = model.convert(parameters, inputs, 1, tmp_path)
    assert words.tolist() == equation_words(parameters, inputs).tolist()

    # the same tables read at the nearest level instead give other words
    nearest = [parameters.levels[np.argmin(np.abs(parameters.levels - value))] for value in inputs]
    assert (equation_words(parameters, nearest) != words).sum() > 20


def held_shift_lsb(parameters, centre, tmp_path):
    """Mean code shift against an ideal converter over 400 inputs within 50 mV of centre."""
    inputs = centre + np.linspace(-0.05, 0.05, 400)
    plain = measure.reconstruct(model.rows(model.convert(model.nominal_parameters(), inputs, 1, tmp_path)))
    held = measure.reconstruct(model.rows(model.convert(parameters, inputs, 1, tmp_path)))
    return float(np.mean(held - plain))


def test_held_error_is_interpolated_in_the_input_and_held_beyond(tmp_path):
    parameters = model.nominal_parameters()
    parameters.levels = np.array([-0.5, 0.5])
    parameters.held_error = np.array([[0.0, 8e-3], [0.0, 0.0]])
    for table in ("step", "tau", "drift"):
        setattr(parameters, table, np.repeat(getattr(parameters, table), 2, axis=1))
    full = 8e-3 / 2 * 1023
    assert held_shift_lsb(parameters, -0.8, tmp_path) == pytest.approx(0.0, abs=0.2)
    assert held_shift_lsb(parameters, 0.0, tmp_path) == pytest.approx(full / 2, abs=0.2)
    assert held_shift_lsb(parameters, 0.25, tmp_path) == pytest.approx(0.75 * full, abs=0.2)
    assert held_shift_lsb(parameters, 0.8, tmp_path) == pytest.approx(full, abs=0.2)


def test_garbled_input_stops_the_model(tmp_path):
    (tmp_path / "params.txt").write_text(model.nominal_parameters().text())
    (tmp_path / "inputs.txt").write_text("0.1\nhalf\n")
    done = subprocess.run([str(model.BINARY), f"+params={tmp_path / 'params.txt'}", f"+inputs={tmp_path / 'inputs.txt'}",
                           f"+words={tmp_path / 'words.txt'}", "+seed=1"], capture_output=True, text=True)
    assert done.returncode != 0
    assert "garbled" in done.stdout + done.stderr


# agreement inputs and step spread

def test_agreement_inputs_move_a_third_of_an_lsb_toward_mid_scale():
    from benches import model as bench

    inputs = bench.agreement_inputs()
    assert np.all(np.abs(inputs) < np.abs(bench.LEVELS))
    assert np.abs(inputs) - np.abs(bench.LEVELS) == pytest.approx(np.full(6, -2.0 / 1024 / 3), abs=2e-6)
    assert bench.agreement_inputs((-0.5, 0.25), 0.01).tolist() == pytest.approx([-0.49, 0.24])
    for levels in ((0.0, 0.5), (-0.5, math.nan), ()):
        with pytest.raises(measure.MeasurementError):
            bench.agreement_inputs(levels, 0.01)


def test_each_run_is_led_in_by_the_input_before_it(monkeypatch, tmp_path):
    from benches import model as bench

    inputs = [-0.9, -0.5, -0.1, 0.1, 0.5, 0.9]
    assert bench.led_in(inputs) == [[-0.9, -0.9, -0.5, -0.1], [-0.1, 0.1, 0.5, 0.9]]

    # words that count the conversions show which ones are kept
    monkeypatch.setattr(bench.model, "convert", lambda parameters, values, seed, folder: np.arange(len(values)))
    codes = bench.modelled_codes(model.nominal_parameters(), inputs, tmp_path)
    assert codes.tolist() == pytest.approx(measure.reconstruct(model.rows([1, 2, 3, 5, 6, 7])).tolist())


def test_step_spread_is_largest_less_smallest_over_the_mean():
    from benches import model as bench

    table = np.full((2, 6, 11), np.nan)
    table[0, :, 0] = [1.0, 1.1, 0.9, 1.0, 1.0, 1.0]
    table[1, :3, 10] = [4.0, 5.0, 6.0]
    table[1, 5, 9] = 2.0
    spread = bench.step_spread(table)
    assert spread[0, 0] == pytest.approx(0.2 / (6.0 / 6))
    assert spread[1, 10] == pytest.approx(2.0 / 5.0)
    assert np.isnan(spread[1, 9]) and np.isnan(spread[0, 5])
    assert np.nanargmax(spread) == np.ravel_multi_index((1, 10), spread.shape)

    swapped = table[::-1].copy()
    assert np.nanargmax(bench.step_spread(swapped)) == np.ravel_multi_index((0, 10), spread.shape)


def test_step_spread_refuses_garbled_tables():
    from benches import model as bench

    with pytest.raises(measure.MeasurementError):
        bench.step_spread(np.ones((2, 6, 10)))
    with pytest.raises(measure.MeasurementError):
        bench.step_spread(np.full((2, 6, 11), np.nan))
    table = np.ones((2, 6, 11))
    table[0, 2, 3] = -1e-3
    with pytest.raises(measure.MeasurementError):
        bench.step_spread(table)


def test_step_spread_prints_the_largest_as_a_figure(capsys):
    from benches import model as bench

    table = np.ones((2, 6, 11))
    table[1, :, 4] = [1.0, 1.0, 1.0, 1.0, 1.0, 1.3]
    bench.print_step_spread(table)
    text = capsys.readouterr().out
    assert measure.figure(text, "step_spread") == pytest.approx(0.3 / 1.05, abs=1e-4)
    assert "c5 on side n" in text
