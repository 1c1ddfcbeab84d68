"""Accumulator LEF from the build"""

import re

import pytest

from hoist import build, magic
from hoist.blocks import accumulator


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    print("lef: the build writes the accumulator's LEF twice, into two folders")
    texts = []
    for name in ("first", "second"):
        out = tmp_path_factory.mktemp(name)
        assert build.main(["--out", str(out)]) == 0
        texts.append((out / "lef" / f"{accumulator.NAME}.lef").read_text())
    return texts


def pins(text):
    return re.findall(r"^\s*PIN (\S+)$", text, re.M)


def test_first_line_names_the_generator(built):
    print("lef: the first line is the generator line, exactly as the committed LEF has it")
    assert built[0].splitlines()[0] == magic.LEF_HEADER
    assert built[0].count(magic.LEF_HEADER) == 1


def test_every_port_has_a_pin(built):
    print("lef: the abstract holds one PIN for each port of the accumulator's subcircuit")
    assert sorted(pins(built[0])) == sorted(accumulator.PORTS)


def test_two_builds_write_the_same_bytes(built):
    print("lef: two builds into two folders write the same LEF, with no date or path in it")
    assert built[0] == built[1]
    assert "/tmp" not in built[0]


def test_header_helper_puts_one_line_first():
    print("lef: the header goes before Magic's text and nowhere else")
    assert magic.with_header("VERSION 5.7 ;\n").splitlines() == [magic.LEF_HEADER, "VERSION 5.7 ;"]
