import math
import re
from pathlib import Path

import numpy as np
import pytest

from benches import conversion
from ikabin import measure

CASES = Path(__file__).with_name("cases")


@pytest.fixture
def environment(monkeypatch, tmp_path):
    monkeypatch.setenv("SIGNOFF_HEADER", "header.spice")
    monkeypatch.setenv("SIGNOFF_NETLIST", "cells.spice")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    monkeypatch.setenv("SIGNOFF_VREF", "1.0")
    return tmp_path


def source(text, name):
    found = re.search(rf"^{name} \S+ 0 sin\((\S+) (\S+) (\S+) (\S+) (\S+) (\S+)\)$", text, re.M)
    offset, amplitude, frequency, delay, damping, phase = map(float, found.groups())
    assert delay == 0 and damping == 0
    return lambda time: offset + amplitude * math.sin(2 * math.pi * frequency * time + math.radians(phase))


def unsplit(time):
    return 0.5 + conversion.AMPLITUDE * math.sin(2 * math.pi * 13 / 32e-6 * time + math.radians(17.19))


# split record

def test_every_run_continues_the_same_sine(environment):
    for first in (0, 8, 16, 24):
        text = conversion.sine_deck(first, 8)
        positive, negative = source(text, "vinp"), source(text, "vinn")
        for time in np.linspace(0, 9e-6, 37):
            record_time = time + (first - 1) * 1e-6
            assert positive(time) == pytest.approx(unsplit(record_time), abs=1e-6)
            assert negative(time) == pytest.approx(1 - unsplit(record_time), abs=1e-6)


def test_runs_cover_the_record_once(environment):
    # run k keeps its conversions 1 to 8, which sample at the record's instants 8k to 8k+7
    texts = [conversion.sine_deck(first, 8) for first in (0, 8, 16, 24)]
    assert all("tran 10n 9.0200e-06 uic" in text for text in texts)
    assert all("avg i(vdda) from=1.0000e-06 to=9.0000e-06" in text for text in texts)
    assert [text.splitlines()[0] for text in texts] == [f"conversion, samples {8 * k} to {8 * k + 7}" for k in range(4)]


def test_kept_rows_drop_the_lead_in():
    lines = "".join(f"decision {index:012b} at {index * 1000 + 969.3:.3f} ns\n" for index in range(9))
    rows, times = conversion.kept_rows(lines, "samples8", 8)
    assert rows.shape == (8, 12)
    assert measure.reconstruct(rows[:1])[0] == pytest.approx(measure.design_weights()[0])
    assert times[0] == pytest.approx(1.9693e-6)


def test_main_prints_the_record_in_order(environment, monkeypatch, capsys):
    def logs(folder, runs):
        # run k's conversion j carries the value 9k + j, so the lead-ins are 0, 9, 18 and 27
        result = []
        for index, _ in enumerate(runs):
            text = "".join(f"decision {9 * index + n:012b} at {n * 1000 + 969.3:.3f} ns\n" for n in range(9))
            result.append(text + "supply_amps = 2e-05\nreference_amps = -1e-05\n")
        return result

    monkeypatch.setattr(conversion, "link_sequencer", lambda folder: None)
    monkeypatch.setattr(conversion, "side_by_side", logs)
    conversion.main()
    printed = capsys.readouterr().out
    assert measure.record(printed) == (32, 13)
    rows, times = measure.decisions(printed)
    values = rows @ (2 ** np.arange(12))
    assert values.tolist() == [9 * k + n for k in range(4) for n in range(1, 9)]
    assert np.allclose(times, (np.arange(32) + 0.9693) * 1e-6)
    assert "analog_uw = 34.00" in printed


def test_kept_rows_refuse_a_short_run():
    lines = "".join(f"decision {index:012b} at {index * 1000 + 969.3:.3f} ns\n" for index in range(8))
    with pytest.raises(measure.MeasurementError, match="converted 8 times, not 9"):
        conversion.kept_rows(lines, "samples8", 8)


# failures

def test_a_failed_simulation_stops_the_bench(tmp_path):
    text = (CASES / "conversion_unknown_cell.sp").read_text()
    with pytest.raises(conversion.RunError, match="ngspice failed on broken"):
        conversion.side_by_side(tmp_path, [("broken", text), ("broken_again", text)])


def test_main_exits_non_zero_when_a_run_fails(environment, monkeypatch, capsys):
    def fail(folder, runs):
        raise conversion.RunError("ngspice failed on samples16 (exit 1): []")

    monkeypatch.setattr(conversion, "link_sequencer", lambda folder: None)
    monkeypatch.setattr(conversion, "side_by_side", fail)
    with pytest.raises(SystemExit) as stopped:
        conversion.main()
    assert "samples16" in str(stopped.value.code)


def test_main_exits_non_zero_without_a_power_figure(environment, monkeypatch, capsys):
    count = conversion.SAMPLES // conversion.RUNS
    phase = 2 * math.pi * 13 * np.arange(32) / 32
    codes = np.rint(511.5 + 450 * np.sin(phase + 0.3)).astype(int)
    weights = measure.design_weights()

    def decisions_for(code):
        # greedy split of a code over the design weights, top bit first
        bits, left = [0] * 12, code
        for k in range(11, -1, -1):
            if weights[k] <= left + 0.5:
                bits[k], left = 1, left - weights[k]
        return "".join(str(bits[k]) for k in range(11, -1, -1))

    def logs(folder, runs):
        result = []
        for index, _ in enumerate(runs):
            part = [codes[0]] + list(codes[index * count:(index + 1) * count])
            text = "".join(f"decision {decisions_for(code)} at {n * 1000 + 969.3:.3f} ns\n" for n, code in enumerate(part))
            result.append(text + "supply_amps = 2e-05\n")
        return result

    monkeypatch.setattr(conversion, "link_sequencer", lambda folder: None)
    monkeypatch.setattr(conversion, "side_by_side", logs)
    with pytest.raises(SystemExit) as stopped:
        conversion.main()
    assert "reference_amps" in str(stopped.value.code)
    printed = capsys.readouterr().out
    assert "sinad_db = " in printed and "analog_uw" not in printed


# runs that stop at the isolbox

class FakeNgspice:
    """Stands in for ngspice: stops at the given times in turn, then runs through."""

    def __init__(self, stops):
        self.stops = list(stops)
        self.decks = []

    def __call__(self, command, cwd, **options):
        self.decks.append((Path(cwd) / command[-1]).read_text())
        if self.stops:
            stop = self.stops.pop(0)
            log = (f"doAnalyses: TRAN:  Timestep too small; time = {stop:.5e}, timestep = 1.25e-20: trouble with d.xiso0\n"
                   "tran simulation(s) aborted\n")
            return conversion.subprocess.CompletedProcess(command, 1, log, "")
        return conversion.subprocess.CompletedProcess(command, 0, "decision 000000000000 at 969.392 ns\n", "")


def grid_times(deck):
    line = next(line for line in deck.splitlines() if line.startswith("vgrid "))
    values = line.split("pwl(")[1].rstrip(")").split()
    return np.array([float(value) for value in values[0::2]])


def test_a_stopped_run_is_run_again_with_time_points_before_the_stop(monkeypatch, tmp_path):
    fake = FakeNgspice([1.69027e-6])
    monkeypatch.setattr(conversion.subprocess, "run", fake)
    deck = "title\nv1 a 0 1\n.control\ntran 10n 4u\n.endc\n.end\n"
    log = conversion.simulate(tmp_path, "run", deck)
    assert "decision" in log
    assert len(fake.decks) == 2 and "vgrid" not in fake.decks[0]
    times = grid_times(fake.decks[1])
    assert np.all(np.diff(times) > 0)
    inside = times[(times > 1.6877e-6) & (times < 1.6908e-6)]
    assert np.diff(inside).max() == pytest.approx(20e-12, rel=1e-3)
    assert fake.decks[1].index("vgrid") < fake.decks[1].index(".control")
    assert (tmp_path / "run.stop1.log").exists()


def test_the_grid_goes_ahead_of_end_in_a_deck_without_control(monkeypatch, tmp_path):
    fake = FakeNgspice([1e-6])
    monkeypatch.setattr(conversion.subprocess, "run", fake)
    conversion.simulate(tmp_path, "run", "title\nv1 a 0 1\n.tran 10n 4u\n.end\n")
    lines = fake.decks[1].splitlines()
    assert lines.index(".end") == len(lines) - 1
    assert any(line.startswith("vgrid ") for line in lines[:-1])


def test_overlapping_stops_share_one_window_and_late_times_keep_their_grid():
    times = grid_times("\n".join(conversion.time_grid([12.5e-6, 12.501e-6, 3e-6])))
    assert np.all(np.diff(times) > 0)
    late = times[times > 12e-6]
    assert np.diff(late).max() == pytest.approx(20e-12, rel=1e-3)
    assert late[0] == pytest.approx(12.5e-6 - 2.5e-9)


def test_a_run_that_keeps_stopping_fails(monkeypatch, tmp_path):
    fake = FakeNgspice([1e-6, 2e-6, 3e-6, 4e-6])
    monkeypatch.setattr(conversion.subprocess, "run", fake)
    with pytest.raises(conversion.RunError, match="after 3 runs with forced time points"):
        conversion.simulate(tmp_path, "run", "title\n.control\ntran 10n 5u\n.endc\n.end\n")
    assert len(fake.decks) == 4


def test_another_failure_is_not_run_again(monkeypatch, tmp_path):
    def failing(command, cwd, **options):
        return conversion.subprocess.CompletedProcess(command, 1, "Error: unknown subckt: missing_cell\n", "")

    monkeypatch.setattr(conversion.subprocess, "run", failing)
    with pytest.raises(conversion.RunError, match="unknown subckt"):
        conversion.simulate(tmp_path, "run", "title\n.control\ntran 10n 5u\n.endc\n.end\n")
