import os
import re
import shutil
import subprocess

import pytest

from benches.conversion import ROOT

pytestmark = pytest.mark.skipif(shutil.which("ngspice") is None, reason="ngspice is not installed")

OFFSET_CELL = 40e-3 / 128
DELAY_CELL = 0.25e-3
MODEL_CELL = 5e-3 / 128


def control_of(name):
    if name == "model":
        os.environ.setdefault("SIGNOFF_HEADER", "header")
        os.environ.setdefault("SIGNOFF_NETLIST", "netlist")
        from benches import model
        text = model.offset_deck(0.03)
        text = re.sub(r"(?m)^\s*alterparam sampled[^\n]*\n", "", text)
        return text[text.index(".control"):]
    text = (ROOT / f"benches/comparator_{name}.sp").read_text()
    if name == "delay":
        # the decisions at 1 mV are left out, and the search starts as if both were right
        return ".control\nlet searched = 1\n" + text[text.index("save compp compn\nlet after_negative"):]
    return text[text.index(".control"):]


def stand_in(control, after_negative, after_positive, decides=True, measured=True):
    """The deck's search on a comparator replaced by a known threshold for each previous decision."""
    threshold = f"((side lt 0)*{after_negative!r} + (side gt 0)*{after_positive!r})"
    decided = "supply" if decides else "0"
    control = re.sub(r"(?m)^(\s*)tran [^\n]*\n", r"\1op\n", control)
    control = control.replace("save compp compn", "")
    control = re.sub(r"(?m)^(\s*)reset\n", "", control)
    control = re.sub(r"meas tran early_p[^\n]*", "let early_p = supply*(side gt 0)", control)
    control = re.sub(r"meas tran early_n[^\n]*", "let early_n = supply*(side lt 0)", control)
    control = re.sub(r"meas tran high_p[^\n]*", f"let high_p = {decided}*(middle gt {threshold})", control)
    control = re.sub(r"meas tran high_n[^\n]*", f"let high_n = {decided}*(middle le {threshold})", control)
    if not measured:
        control = re.sub(r"(?m)^\s*let (early|high)_[pn] = [^\n]*\n", "", control)
    control = re.sub(r"(?m)^(\s*)op\n", r"\1op\n\1let runs = runs + 1\n", control)
    control = control.replace(".control\n", ".control\nlet runs = 0\n", 1)
    control = control.replace(".endc", "print runs\n.endc")
    circuit = [
        "threshold search on a stand-in",
        ".param sampled=0 first=-1 vcm=0.25",
        ".csparam supply=1.2",
        ".csparam common=0.25",
        "vinputp input_p 0 0.25",
        "vinputn input_n 0 0.25",
        "rinputp input_p 0 1k",
        "rinputn input_n 0 1k",
    ]
    return "\n".join(circuit) + "\n" + control


def search(tmp_path, name, after_negative, after_positive, decides=True, measured=True):
    deck = tmp_path / "search.sp"
    deck.write_text(stand_in(control_of(name), after_negative, after_positive, decides, measured))
    output = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, timeout=120).stdout
    figures = {key: float(value) for key, value in re.findall(r"(?m)^(\w+) = (\S+)$", output)}
    return figures, output


@pytest.mark.parametrize("name, cell, scale", [
    ("offset", OFFSET_CELL, 1e-3),
    ("model", MODEL_CELL, 1.0),
])
@pytest.mark.parametrize("after_negative, after_positive", [
    (0.1e-3, 0.1e-3),
    (-1.8e-3, -1.45e-3),
    (-1.45e-3, -1.8e-3),
    (-0.2e-3, -0.74e-3),
    (-0.2e-3, 0.35e-3),
    (3.1e-3, 3.6e-3),
])
def test_offset_and_model_thresholds(tmp_path, name, cell, scale, after_negative, after_positive):
    figures, output = search(tmp_path, name, after_negative, after_positive)
    assert "Error" not in output
    assert abs(figures["after_negative"] * scale - after_negative) < cell
    assert abs(figures["after_positive"] * scale - after_positive) < cell
    assert figures["memory_mv"] * 1e-3 == pytest.approx(figures["after_negative"] * scale - figures["after_positive"] * scale, abs=1e-7)


@pytest.mark.parametrize("after_negative, after_positive", [
    (-0.3e-3, -0.1e-3),
    (-0.1e-3, -0.3e-3),
    (-0.3e-3, -0.9e-3),
    (-1.1e-3, 0.2e-3),
    (0.1e-3, 3e-3),
])
def test_delay_memory(tmp_path, after_negative, after_positive):
    figures, output = search(tmp_path, "delay", after_negative, after_positive)
    assert "Error" not in output and "not measured" not in output
    assert abs(figures["memory_mv"] * 1e-3 - (after_negative - after_positive)) < 2 * DELAY_CELL


def test_edge_cell_takes_one_more_level(tmp_path):
    inside, _ = search(tmp_path, "offset", -1.8e-3, -1.7e-3)
    edge, _ = search(tmp_path, "offset", -1.8e-3, -1.45e-3)
    assert (inside["runs"], edge["runs"]) == (9, 10)


NO_DECISION = [
    ("offset", "Error: no single decision"),
    ("model", "Error: no single decision"),
    ("delay", "memory not measured"),
]


def test_offset_far_threshold_is_found(tmp_path):
    figures, output = search(tmp_path, "offset", 25e-3, 25e-3)
    assert "Error" not in output
    assert abs(figures["offset_mv"] * 1e-3 - 25e-3) < OFFSET_CELL


@pytest.mark.parametrize("name, message", NO_DECISION)
def test_no_decision_fails(tmp_path, name, message):
    _, output = search(tmp_path, name, 0.1e-3, 0.1e-3, decides=False)
    assert message in output


@pytest.mark.parametrize("name, message", NO_DECISION)
def test_stopped_transient_stops_the_search(tmp_path, name, message):
    figures, output = search(tmp_path, name, 0.1e-3, 0.1e-3, measured=False)
    assert message in output
    assert figures["runs"] == 1
