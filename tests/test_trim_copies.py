"""The trim bench measures copies of each array with its resistor; they must match the cells."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent

# trim-bench instance, cell file, instance in that cell
COPIES = [
    ("XRF1A", "fe_stage1", "XRFP1"),
    ("XRF1B", "fe_stage1", "XRFP2"),
    ("XCF1", "fe_stage1", "XCFP"),
    ("XRD", "fe_cr", "XRDP"),
    ("XCC", "fe_cr", "XCCP"),
    ("XRF2", "fe_stage2", "XRFP"),
    ("XCF2", "fe_stage2", "XCFP"),
    ("XRT", "fe_preamp", "XRT"),
    ("XCT", "fe_preamp", "XCT"),
]


def instance(text: str, name: str) -> list[str]:
    for line in text.splitlines():
        words = line.split()
        if words and words[0] == name:
            return words
    raise AssertionError(f"no instance {name}")


def sizes(words: list[str]) -> tuple[str, dict[str, str]]:
    """The subcircuit or device name and its name=value parameters."""
    parameters = dict(word.split("=", 1) for word in words if "=" in word)
    model = next(word for word in reversed(words) if "=" not in word)
    return model, parameters


@pytest.mark.parametrize("copy, cell, original", COPIES)
def test_copy_has_the_cells_device_and_sizes(copy, cell, original):
    bench = (ROOT / "benches" / "trim.sp").read_text()
    source = (ROOT / "cells" / f"{cell}.spice").read_text()
    copy_model, copy_sizes = sizes(instance(bench, copy))
    cell_model, cell_sizes = sizes(instance(source, original))
    assert copy_model == cell_model
    assert copy_sizes == cell_sizes


def test_parameters_are_read_from_an_instance_line():
    model, parameters = sizes("XR a b VSS sky130_fd_pr__res_high_po w=1.41 l=9.6333".split())
    assert model == "sky130_fd_pr__res_high_po"
    assert parameters == {"w": "1.41", "l": "9.6333"}
    with pytest.raises(AssertionError):
        instance("XR a b c model w=1\n", "XQ")
