"""listra_latch_input must keep the device sizes of listra_latch's input side."""

import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DEVICE = re.compile(r"^(X\w+)\s+(.*?)\s+(sky130_fd_pr__\w+)\s+(w=.*)$")


def devices(name):
    found = {}
    for line in (ROOT / "circuits" / f"{name}.spice").read_text().splitlines():
        match = DEVICE.match(line.strip())
        if match:
            found[match.group(1)] = (match.group(3), match.group(4).split())
    return found


def test_input_side_has_the_latch_sizes():
    latch = devices("listra_latch")
    inputs = devices("listra_latch_input")
    assert set(inputs) == {"XTAIL", "XINP", "XINN", "XNM", "XNP", "XRXP", "XRXN"}
    for name, device in inputs.items():
        assert device == latch[name], name


def test_a_resized_latch_device_is_seen(tmp_path):
    # the same parse on a latch whose input pair grew would no longer match
    text = (ROOT / "circuits" / "listra_latch.spice").read_text().replace("XINP xp inp tail vss sky130_fd_pr__nfet_01v8 w=4 ",
                                                                        "XINP xp inp tail vss sky130_fd_pr__nfet_01v8 w=5 ")
    changed = {}
    for line in text.splitlines():
        match = DEVICE.match(line.strip())
        if match:
            changed[match.group(1)] = (match.group(3), match.group(4).split())
    assert changed["XINP"] != devices("listra_latch_input")["XINP"]
