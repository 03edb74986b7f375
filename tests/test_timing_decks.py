import re

import pytest

from hanzet_bench import spice

INCLUDES = [".include header.sp", ".include netlist.sp", ".include kit.sp", ".include options.sp"]


@pytest.mark.parametrize("name", ["timing", "band_search", "feedback", "power"])
def test_deck_opens_with_the_four_includes(name):
    lines = spice.load_deck(name).splitlines()
    assert lines[0] and not lines[0].startswith(".")
    assert lines[1:5] == INCLUDES
    assert not any(re.match(r"\.options.*rshunt", line, re.IGNORECASE) for line in lines)


@pytest.mark.parametrize("name", ["timing", "band_search", "feedback", "power"])
def test_deck_takes_band_and_vctrl(name):
    text = spice.load_deck(name, {"band": 6, "vctrl": 0.31})
    assert ".param band = 6" in text
    assert ".param vctrl = 0.31" in text


def bits(expression, value):
    """Evaluate a band or trim bit expression of a deck for one code."""
    return eval(expression.replace("floor", "__import__('math').floor"), {}, {"band": value, "trim": value,
                                                                             "nsel": value})


@pytest.mark.parametrize("name, width", [("band", 3), ("trim", 4)])
def test_bit_expressions_decode_every_code(name, width):
    lines = spice.load_deck("power").splitlines()
    expressions = {}
    for line in lines:
        match = re.match(rf"Vset_{name}(\d) \S+ 0 \{{vddd\*(.*)\}}$", line)
        if match:
            expressions[int(match.group(1))] = match.group(2)
    assert sorted(expressions) == list(range(width))
    for code in range(1 << width):
        assert [bits(expressions[bit], code) for bit in range(width)] == [(code >> bit) & 1 for bit in range(width)]


STATIC_BITS = {
    "timing": ["bias_en", "band0", "band1", "band2"],
    "band_search": ["bias_en", "band0", "band1", "band2"],
    "feedback": ["bias_en", "band0", "band1", "band2", "nsel0", "nsel1"],
    "power": ["bias_en", "band0", "band1", "band2", "trim0", "trim1", "trim2", "trim3",
              "preset0", "preset1", "nsel0", "nsel1"],
}
SWITCHING = {"timing": ["en"], "band_search": [], "feedback": [], "power": ["en", "pfd_en"]}


@pytest.mark.parametrize("name", sorted(STATIC_BITS))
def test_static_bits_come_through_a_resistor_and_enables_through_a_buffer(name):
    lines = spice.load_deck(name).splitlines()
    resistors = {line.split()[2] for line in lines if re.match(r"Rset_\w+ set_\w+ \w+ \{bit_ohms\}$", line)}
    buffered = {line.split()[4] for line in lines if re.match(r"Xbuffer_\w+ 0 vddd set_\w+ \w+ BUFx2_ASAP7_75t_R$", line)}
    assert resistors == set(STATIC_BITS[name])
    assert buffered == set(SWITCHING[name])
    assert ".param bit_ohms = 1k" in lines
