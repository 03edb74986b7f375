import math
import os
import re

import pytest

from hanzet_bench import loopfit, sequencer
from hanzet_bench.loopfit import FitError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))

# the pump's fin weights (fine 8 to 11, coarse 11, 17, 26 and 40), scaled to
# 17.36 uA at trim 7, which the loop bench measured at tt and 0.35 V (schematic)
WEIGHTS = [(8 + (code & 3)) * (11, 17, 26, 40)[code >> 2] for code in range(16)]
TT_CURRENTS = [17.36e-6 * weight / WEIGHTS[7] for weight in WEIGHTS]
TT_EDGES = dict(crossover_hz=6.2e6, resistance=10e3, window_cycles=600, span_v=0.28, reference_hz=400e6)


def test_gain_product():
    # 2 pi 6.2 MHz 600 0.28 V / (10 kOhm 400 MHz)
    assert sequencer.gain_product(**TT_EDGES) == pytest.approx(1.6361e-3, rel=1e-4)


def test_rtl_defaults_are_the_tt_table():
    edges = sequencer.trim_edges(TT_CURRENTS, **TT_EDGES)
    for name in ("hanzet_seq.sv", "hanzet_logic.sv"):
        text = open(os.path.join(ROOT, "rtl", name)).read()
        found = re.search(r"TRIM_EDGES = \{(.*?)\}", text, re.S).group(1)
        assert "{" + " ".join(found.split()) + "}" == sequencer.verilog_edges(edges)


def test_trim_code_matches_the_log_rule():
    edges = sequencer.trim_edges(TT_CURRENTS, **TT_EDGES)
    product = sequencer.gain_product(**TT_EDGES)
    for difference in range(20, 200):
        expected = loopfit.choose_trim(TT_CURRENTS, product / difference)
        assert sequencer.trim_code(edges, difference) == expected


def test_trim_code_order():
    edges = sequencer.trim_edges(TT_CURRENTS, **TT_EDGES)
    # a larger difference (steeper Kvco) needs less current
    assert sequencer.trim_code(edges, 76) == 9
    assert sequencer.trim_code(edges, 152) < sequencer.trim_code(edges, 76) < sequencer.trim_code(edges, 38)
    assert sequencer.trim_code(edges, 10) == 15 and sequencer.trim_code(edges, 400) == 0


@pytest.mark.parametrize("currents", [
    TT_CURRENTS[:15],
    TT_CURRENTS[:7] + [0.0] + TT_CURRENTS[8:],
    TT_CURRENTS[:7] + [math.nan] + TT_CURRENTS[8:],
    list(reversed(TT_CURRENTS)),
    [1e-12 * (1 + code / 10) for code in range(16)],
])
def test_bad_currents_fail(currents):
    with pytest.raises(FitError):
        sequencer.trim_edges(currents, **TT_EDGES)


def test_bad_loop_figures_fail():
    with pytest.raises(FitError):
        sequencer.trim_edges(TT_CURRENTS, **dict(TT_EDGES, window_cycles=0))
