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
    assert all("tran 10n 9.0200e-06" in text for text in texts)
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
