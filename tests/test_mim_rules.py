import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# SG13G2 Layout Rules, section 6.11 (MIM): MIM.a, MIM.f and MIM.g
MIM_MIN_WIDTH_UM = 1.14
MIM_MIN_AREA_UM2 = 1.30
MIM_MAX_AREA_UM2 = 5625.0

# keeps a device drawn exactly at a limit from failing on float rounding
ROUNDING = 1e-9

SCALE = {
    "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "mil": 25.4e-6,
    "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15, "a": 1e-18,
}
# unit letters after the scale are legal SPICE but refused here, so that a typo can't pass as a scale
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|mil|[tgkmunpfa])?", re.IGNORECASE)


class NetlistError(ValueError):
    pass


def parse_value(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise NetlistError(f"not a SPICE number: {text!r}")
    value = float(match.group(1))
    if match.group(2):
        value *= SCALE[match.group(2).lower()]
    return value


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def mim_devices(text):
    devices = []
    for line in logical_lines(text):
        line = re.sub(r"\s*=\s*", "=", line.strip())
        tokens = line.split()
        if tokens[0].startswith(".") or tokens[0][0].lower() not in "xc":
            continue
        nodes = [token for token in tokens[1:] if "=" not in token]
        if not nodes or nodes[-1].lower() != "cap_cmim":
            continue
        params = dict(token.split("=", 1) for token in tokens[1:] if "=" in token)
        params = {key.lower(): value for key, value in params.items()}
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"{tokens[0]}: cap_cmim without {key}")
        devices.append({
            "name": tokens[0],
            "w": parse_value(params["w"]),
            "l": parse_value(params["l"]),
            "m": parse_value(params.get("m", "1")),
        })
    return devices


def rule_violations(device):
    # m places that many separate devices of w by l, so every rule applies to one copy
    width = device["w"] * 1e6
    length = device["l"] * 1e6
    area = width * length
    found = []
    if min(width, length) < MIM_MIN_WIDTH_UM - ROUNDING:
        found.append(f"MIM.a: {device['name']} is {min(width, length):.4g} um wide, under {MIM_MIN_WIDTH_UM} um")
    if area < MIM_MIN_AREA_UM2 - ROUNDING:
        found.append(f"MIM.f: {device['name']} is {area:.6g} um2, under {MIM_MIN_AREA_UM2} um2")
    if area > MIM_MAX_AREA_UM2 + ROUNDING:
        found.append(f"MIM.g: {device['name']} is {area:.6g} um2, over {MIM_MAX_AREA_UM2} um2")
    return found


def check_netlist(relative):
    path = ROOT / relative
    if not path.is_file():
        hint = " (make netlists writes it)" if relative.startswith("build/") else ""
        pytest.fail(f"{relative} is missing, so its cap_cmim devices can't be checked{hint}")
    devices = mim_devices(path.read_text())
    assert devices, f"{relative} holds no cap_cmim"
    found = [message for device in devices for message in rule_violations(device)]
    assert not found, "\n".join(found)
    return devices


# netlists of the converter

def test_cdac_netlist():
    devices = check_netlist("build/netlist/cdac.spice")
    assert sum(device["m"] for device in devices) == 1070


def test_core_netlist():
    check_netlist("spice/ikabin_core.spice")


# the parser

@pytest.mark.parametrize("text, value", [
    ("1.2u", 1.2e-6), ("1.2e-6", 1.2e-6), ("57.7u", 57.7e-6), ("57.7U", 57.7e-6),
    ("5f", 5e-15), ("2meg", 2e6), ("3m", 3e-3), (".5", 0.5), ("496", 496.0), ("1e3n", 1e-6),
])
def test_value_known(text, value):
    assert parse_value(text) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text", ["", "u", "1.2.3u", "1.2x", "1.2um", "{wunit}", "1,2u", "1.2 u", "e-6"])
def test_value_garbled(text):
    with pytest.raises(NetlistError):
        parse_value(text)


def test_netlist_format():
    text = """* decoupling
.subckt core vref vss
XCdec1 vref vss cap_cmim w=57.7u l=57.7u m=1
XCdec2 vref vss cap_cmim
+ w = 57.7e-6 l=57.7u
XCdec3 vref vss cparasitic c=5f
Xunit top bot cap_cmim w=1.2u l=1.2u m=496 $ array unit
.ends
"""
    devices = mim_devices(text)
    assert [device["name"] for device in devices] == ["XCdec1", "XCdec2", "Xunit"]
    assert devices[1]["w"] == pytest.approx(57.7e-6)
    assert devices[2]["m"] == 496
    assert not [message for device in devices for message in rule_violations(device)]


@pytest.mark.parametrize("line", [
    "XC1 top bot cap_cmim l=1.2u m=1",
    "XC1 top bot cap_cmim w=1.2u m=1",
    "XC1 top bot cap_cmim w= l=1.2u",
    "XC1 top bot cap_cmim w={wunit} l=1.2u",
])
def test_netlist_missing_or_garbled(line):
    with pytest.raises(NetlistError):
        mim_devices(line + "\n")


def device(w, l):
    return {"name": "XC1", "w": parse_value(w), "l": parse_value(l), "m": 1}


def rules_of(w, l):
    return [message.split(":")[0] for message in rule_violations(device(w, l))]


@pytest.mark.parametrize("w, l, rules", [
    ("1.2u", "1.2u", []),
    ("57.7u", "57.7u", []),
    ("75u", "75u", []),
    ("1.14u", "10u", []),
    ("1.13u", "10u", ["MIM.a"]),
    ("10u", "1.13u", ["MIM.a"]),
    ("1.14u", "1.14u", ["MIM.f"]),
    ("1.14u", "1.1403u", ["MIM.f"]),
    ("1.1403u", "1.14u", ["MIM.f"]),
    ("1.14u", "1.141u", []),
    ("75u", "75.01u", ["MIM.g"]),
    ("75.01u", "75u", ["MIM.g"]),
    ("115.4u", "115.4u", ["MIM.g"]),
    ("1.1u", "1.1u", ["MIM.a", "MIM.f"]),
])
def test_rule_limits(w, l, rules):
    assert rules_of(w, l) == rules
