import pytest

from hanzet_bench import operating

TARGET = 3.2e9
VCTRLS = [0.15, 0.28, 0.42, 0.55]


def bank(top=5.6e9, ratio=0.88, span=0.25):
    """Eight linear bands, band 0 fastest, each spanning span of its top frequency."""
    curves = {}
    for band in range(8):
        high = top * ratio ** band
        low = high * (1 - span)
        curves[band] = [(v, low + (high - low) * (v - VCTRLS[0]) / (VCTRLS[-1] - VCTRLS[0])) for v in VCTRLS]
    return curves


def test_lock_point_uses_the_curvature():
    curve = [(v, 2.5e9 + 2e9 * (v - 0.15) + 3e9 * (v - 0.15) ** 2) for v in VCTRLS]
    band, vctrl = operating.lock_point({4: curve}, TARGET)
    assert band == 4
    assert 2.5e9 + 2e9 * (vctrl - 0.15) + 3e9 * (vctrl - 0.15) ** 2 == pytest.approx(TARGET, rel=1e-6)


def test_no_band_reaching_fails():
    curves = bank(top=2.0e9)
    with pytest.raises(operating.OperatingError):
        operating.lock_point(curves, TARGET)


def test_refine_lands_on_the_target():
    def measure(points):
        return [2.6e9 + 1.5e9 * v for v in points]
    assert operating.refine(measure, 0.45, TARGET) == pytest.approx(0.4, abs=1e-9)
    assert operating.refine(measure, 0.35, TARGET) == pytest.approx(0.4, abs=1e-9)


def test_refine_refuses_a_falling_curve():
    with pytest.raises(operating.OperatingError):
        operating.refine(lambda points: [4e9 - 1e9 * v for v in points], 0.4, TARGET)


# band search at the middle preset

SLOW_MIDDLE = [3.7031e9, 3.4677e9, 3.2598e9, 3.0755e9, 2.9105e9, 2.7622e9, 2.6281e9, 2.5067e9]
TT_MIDDLE = [4.1242e9, 3.8282e9, 3.5713e9, 3.3465e9, 3.1484e9, 2.9728e9, 2.8149e9, 2.6734e9]
FAST_MIDDLE = [4.6825e9, 4.2830e9, 3.9474e9, 3.6602e9, 3.4121e9, 3.1959e9, 3.0043e9, 2.8352e9]


def binary(frequencies, target=TARGET):
    asked = []

    def measure(band):
        asked.append(band)
        return frequencies[band]

    band, found = operating.binary_band(measure, target)
    assert set(found) == set(asked)
    return band, asked


def test_binary_search_matches_the_nearest_band():
    # the middle-preset frequencies of e30dc84's search runs at slow, tt and fast
    assert binary(SLOW_MIDDLE) == (2, [4, 2, 3])
    assert binary(TT_MIDDLE) == (4, [4, 2, 3])
    assert binary(FAST_MIDDLE) == (5, [4, 6, 5])
    for target in [2.4e9 + 0.05e9 * k for k in range(30)]:
        nearest = min(range(8), key=lambda band: abs(SLOW_MIDDLE[band] - target))
        band, asked = binary(SLOW_MIDDLE, target)
        assert band == nearest
        assert len(asked) <= 4


def test_binary_search_takes_the_slower_band_when_it_is_nearer():
    frequencies = [3.6e9, 3.4e9, 3.25e9, 3.19e9, 3.0e9, 2.9e9, 2.8e9, 2.7e9]
    assert binary(frequencies) == (3, [4, 2, 3])


def test_binary_search_ends_of_the_bank():
    assert binary([f * 2 for f in SLOW_MIDDLE]) == (7, [4, 6, 7])
    assert binary([f / 2 for f in SLOW_MIDDLE]) == (0, [4, 2, 1, 0])


def test_binary_search_refuses_bands_out_of_order():
    frequencies = list(SLOW_MIDDLE)
    frequencies[2] = 2.8e9
    with pytest.raises(operating.OperatingError):
        binary(frequencies)


def test_binary_search_passes_a_failed_run_on():
    def measure(band):
        raise operating.OperatingError(f"band {band} gave no frequency")

    with pytest.raises(operating.OperatingError):
        operating.binary_band(measure, TARGET)


# the ring's lock point from the two bands that bracket the target at the middle

def middle_frequencies(curves):
    """Each band's frequency at the middle of the window, on its chord."""
    middle = (VCTRLS[0] + VCTRLS[-1]) / 2
    return [curve[0][1] + (curve[-1][1] - curve[0][1]) * (middle - VCTRLS[0]) / (VCTRLS[-1] - VCTRLS[0])
            for curve in curves.values()]


def test_bracket_from_the_searches():
    # bands 4, 2, 3 measured: at tt band 3 is the slowest above target, at slow band 2
    _, found = operating.binary_band(lambda band: TT_MIDDLE[band], TARGET)
    assert operating.bracket(found, TARGET) == [3, 4]
    _, found = operating.binary_band(lambda band: SLOW_MIDDLE[band], TARGET)
    assert operating.bracket(found, TARGET) == [2, 3]
    # at fast band 5 is nearer at the middle, but band 4 is the slowest above target
    _, found = operating.binary_band(lambda band: FAST_MIDDLE[band], TARGET)
    assert operating.bracket(found, TARGET) == [4, 5]


def test_bracket_does_not_hang_on_the_order_found():
    forward = {2: 3.5e9, 3: 3.3e9, 4: 3.1e9}
    assert operating.bracket(forward, TARGET) == [3, 4]
    assert operating.bracket(dict(reversed(list(forward.items()))), TARGET) == [3, 4]


def test_bracket_at_the_ends_of_the_bank():
    assert operating.bracket({4: 9e9, 6: 8e9, 7: 7e9}, TARGET) == [7]
    assert operating.bracket({4: 1e9, 2: 1.2e9, 1: 1.3e9, 0: 1.4e9}, TARGET) == [0]


def test_bracket_keeps_the_band_of_the_whole_bank():
    # the lock point over the two bracketing bands is the one over every band, at every target
    for top in (4.8e9, 5.6e9, 6.4e9):
        curves = bank(top=top)
        middles = middle_frequencies(curves)
        for target in [2.6e9 + 0.05e9 * k for k in range(20)]:
            try:
                whole = operating.lock_point(curves, target)
            except operating.OperatingError:
                continue
            _, found = operating.binary_band(lambda band: middles[band], target)
            bands = operating.bracket(found, target)
            assert operating.lock_point({band: curves[band] for band in bands}, target) == whole


def test_ring_lock_point_runs_two_staircases(monkeypatch):
    curves = bank()
    middles = middle_frequencies(curves)
    staircases = []

    class Ring:
        @staticmethod
        def expected_frequency(corner, band):
            return 5e9

        @staticmethod
        def run_bands(corner, bands, max_step_for, tag):
            staircases.extend(bands)
            return {band: [{"vctrl": v, "frequency": f} for v, f in curves[band]] for band in bands}

    monkeypatch.setattr(operating.spice, "bench_module", lambda name: Ring)
    monkeypatch.setattr(operating, "search_runs", lambda corner, kit, name, band, vctrl, step: (band, None, 0))
    monkeypatch.setattr(operating.spice, "run", lambda folder, deck, name: None)
    monkeypatch.setattr(operating, "search_frequency", lambda corner, band, tstop: middles[band])
    monkeypatch.setattr(operating, "fixed_frequencies",
                        lambda corner, kit, band, points: [2.2e9 + 2.5e9 * v for v in points])

    class Bare:
        vdd = 0.7

    band, vctrl, fitted = operating.ring_lock_point(Bare(), "k.sp", TARGET)
    assert (band, fitted) == operating.lock_point(curves, TARGET)
    assert len(staircases) == 2 and max(staircases) - min(staircases) == 1
    assert band in staircases
    assert vctrl == pytest.approx((TARGET - 2.2e9) / 2.5e9, abs=1e-9)


# start run of the timing runs

class Corner:
    def __init__(self, folder):
        self.folder, self.header, self.netlist = str(folder), "h.sp", "n.sp"


def fake_start(monkeypatch, nodes):
    decks = []

    def run(folder, deck, name):
        decks.append(deck)
        if nodes is not None:
            with open(f"{folder}/ring_nodes.txt", "w") as handle:
                handle.write(nodes)

    monkeypatch.setattr(operating.spice, "run", run)
    return decks


def test_start_state_reads_the_rail_and_bias(tmp_path, monkeypatch):
    nodes = ".ic v(xbias.gref) = 0.32\n.ic v(vbn) = 0.66\n.ic v(vbp) = 0.37\n.ic v(xring.vring) = 0.402\n"
    decks = fake_start(monkeypatch, nodes + ".ic v(xring.n0) = 0.1\n")
    start = operating.start_state(Corner(tmp_path), "k.sp", 2, 0.2979)
    assert ".ic v(xring.vring)=0.402" in start.splitlines()
    assert "xring.n0" not in start
    assert ".param band = 2" in decks[0] and ".param vctrl = 0.2979" in decks[0]
    assert "wrnodev ring_nodes.txt" in decks[0]


def test_start_state_without_its_nodes_fails(tmp_path, monkeypatch):
    fake_start(monkeypatch, None)
    with pytest.raises(operating.spice.SimulationError):
        operating.start_state(Corner(tmp_path), "k.sp", 2, 0.2979)
