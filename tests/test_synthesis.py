import pytest

from hanzet_bench import synthesis
from hanzet_bench.waves import WaveError

SUPPLY = 0.7
RING = 312.5e-12
STEP = RING / 16
RAMP = 10e-12
DELAY = 30e-12
BUFFER = 10e-12
EN = 0.2e-9
ENABLE = 0.66e-9
# the first output edge lands on position 32, two ring cycles after this p0 edge
ORIGIN = 0.5e-9


def encode(position):
    return position % 16, ((position - 8) % 256) >> 4


def square(rises, high_time, stop):
    points = [(0.0, 0.0)]
    for rise in rises:
        points += [(rise - RAMP / 2, 0.0), (rise + RAMP / 2, SUPPLY),
                   (rise + high_time - RAMP / 2, SUPPLY), (rise + high_time + RAMP / 2, 0.0)]
    points.append((stop, 0.0))
    return points


def steps(changes, first, stop):
    """A logic level from (time, level) changes, starting at first."""
    points, level = [(0.0, first)], first
    for moment, new in changes:
        points += [(moment - RAMP / 2, level), (moment + RAMP / 2, new)]
        level = new
    points.append((stop, level))
    return points


def sample(points, moment):
    for (t0, v0), (t1, v1) in zip(points, points[1:]):
        if t0 <= moment <= t1:
            return v0 if t1 == t0 else v0 + (v1 - v0) * (moment - t0) / (t1 - t0)
    return points[-1][1]


def run(lengths, extra=None, periods=None):
    """Waveforms of a timing run whose edges follow the scheduled lengths.

    extra maps a period number to seconds added to its closing edge.
    """
    extra = extra or {}
    positions = [32]
    for length in lengths:
        positions.append(positions[-1] + length)
    rises = [ORIGIN + position * STEP + DELAY + extra.get(index - 1, 0.0)
             for index, position in enumerate(positions)]
    stop = rises[-1] + 2 * RING + 0.3e-9
    signals = {}
    cycles = int(stop / RING) + 2
    for k in range(16):
        signals[f"p{k}"] = square([ORIGIN - 2 * RING + k * STEP + n * RING for n in range(cycles)],
                                  RING / 2, stop)
    signals["pc0"] = signals["p0"]
    signals["clkout"] = square([rise - BUFFER for rise in rises], 2 * RING, stop)
    signals["out"] = square(rises, 2 * RING, stop)
    signals["en"] = steps([(EN, SUPPLY)], 0.0, stop)
    signals["enable"] = steps([(ENABLE, SUPPLY)], 0.0, stop)
    # each edge's bus shows the next edge's position 300 ps after the edge
    for bit in range(8):
        def level(position):
            sel, cyc = encode(position % 256)
            return SUPPLY * (((sel | cyc << 4) >> bit) & 1)
        changes = [(rise + 300e-12, level(following)) for rise, following in zip(rises, positions[1:])]
        signals[synthesis.BUS[bit]] = steps(changes, level(32), stop)
    signals["i_selector"] = [(0.0, 1e-3), (stop, 1e-3)]
    signals["i_outbuf"] = [(0.0, 1e-4), (stop, 1e-4)]
    time = sorted({t for points in signals.values() for t, _ in points if 0.0 <= t <= stop})
    data = {"time": time}
    for name in synthesis.PROBES:
        data[name] = [sample(signals[name], moment) for moment in time]
    return data


def test_periods_follow_the_schedule():
    lengths = [65] * 16
    result = synthesis.measure(run(lengths), SUPPLY, (65, 0, 1), 16)
    assert len(result["periods"]) == 16
    assert result["step"] == pytest.approx(STEP, rel=1e-6)
    assert max(abs(error) for error in result["errors"]) < 0.01e-12
    assert result["mean_error"] == pytest.approx(0.0, abs=0.01e-12)
    assert result["periods"][0] == pytest.approx(65 * STEP, abs=0.01e-12)
    assert all(delay == pytest.approx(DELAY - BUFFER, abs=0.01e-12) for delay in result["delays"])
    assert min(result["highs"]) == pytest.approx(2 * RING, abs=0.01e-12)
    assert result["first_cycle"] == 2


def test_fraction_word_with_its_carry():
    lengths = [170, 171, 171]
    result = synthesis.measure(run(lengths), SUPPLY, (170, 2, 3), 3)
    assert [round(period / STEP) for period in result["periods"]] == lengths
    assert result["mean_error"] == pytest.approx(0.0, abs=0.01e-12)


def test_late_edge_shows_with_its_sign():
    result = synthesis.measure(run([65] * 4, extra={1: 3e-12}), SUPPLY, (65, 0, 1), 4)
    assert result["errors"][1] == pytest.approx(3e-12, abs=0.01e-12)
    assert result["errors"][2] == pytest.approx(-3e-12, abs=0.01e-12)
    assert result["errors"][0] == pytest.approx(0.0, abs=0.01e-12)


def test_a_short_run_reports_the_periods_it_holds():
    result = synthesis.measure(run([65] * 5), SUPPLY, (65, 0, 1), 16)
    assert len(result["periods"]) == 5


def test_longer_run_is_cut_to_the_periods_wanted():
    result = synthesis.measure(run([65] * 6), SUPPLY, (65, 0, 1), 4)
    assert len(result["periods"]) == 4


def test_schedule_off_the_word_fails():
    with pytest.raises(WaveError):
        synthesis.measure(run([65, 66, 65]), SUPPLY, (64, 1, 3), 3)


def test_missing_enable_fails():
    data = run([65] * 3)
    data["enable"] = [0.0] * len(data["time"])
    with pytest.raises(WaveError):
        synthesis.measure(data, SUPPLY, (65, 0, 1), 3)


def test_output_rises_start_at_the_enable():
    data = run([65] * 3)
    rises = synthesis.output_rises(data, SUPPLY, 2)
    assert len(rises) == 2
    assert rises[0] == pytest.approx(ORIGIN + 32 * STEP + DELAY, abs=0.01e-12)


def test_deck_files_are_written(tmp_path, monkeypatch):
    written = {}

    def fake_subcircuit(program, folder, root):
        written["program"] = program
        return ".subckt acc\n.ends acc\n"

    class Corner:
        header, netlist, root = "h.sp", "n.sp", "."

    monkeypatch.setattr(synthesis, "acc_subcircuit", fake_subcircuit)
    deck = synthesis.prepare(str(tmp_path), Corner(), "k.sp", [(0.0, 64, 1, 3)], {"band": 5})
    assert ".param band = 5" in deck
    assert deck.splitlines()[1:6] == [".include header.sp", ".include netlist.sp", ".include kit.sp",
                                      ".include options.sp", ".include acc.sp"]
    assert (tmp_path / "acc.sp").read_text().startswith(".subckt acc")
    assert (tmp_path / "options.sp").exists()
    assert written["program"] == [(0.0, 64, 1, 3)]


def test_deck_probes_match_the_wrdata_line():
    deck = synthesis.load_deck(synthesis.DECK)
    lines = deck.splitlines()
    start = next(index for index, line in enumerate(lines) if line.startswith("wrdata"))
    fields = lines[start].split()[2:]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        fields += line[1:].split()
    assert len(fields) == len(synthesis.PROBES)
    assert fields[:2] == ["v(clkout)", "v(out)"]
    assert fields[-2:] == ["i(Vselector)", "i(Voutbuf)"]


def test_held_rises_skip_a_start_up_glitch():
    time = [0.0, 2e-12, 4e-12, 6e-12, 1e-9, 1.01e-9, 2e-9]
    values = [0.0, 0.6, 0.6, 0.0, 0.0, 0.7, 0.7]
    rises = synthesis.held_rises(time, values, 0.35)
    assert len(rises) == 1
    assert rises[0] == pytest.approx(1.005e-9, abs=1e-12)


def test_a_glitch_on_en_and_enable_does_not_move_the_enable():
    clean = run([65] * 3)
    glitched = {}
    for name, values in clean.items():
        extra = [1e-12, 2e-12] if name == "time" else [SUPPLY if name in ("en", "enable") else values[0]] * 2
        glitched[name] = values[:1] + extra + values[1:]
    assert synthesis.waves.crossings(glitched["time"], glitched["en"], SUPPLY / 2, "rise")[0] < 2e-12
    assert synthesis.enable_time(glitched, SUPPLY) == synthesis.enable_time(clean, SUPPLY)


# start of the rail and bias from a start run

START_NODES = """.ic v(xbias.gref) = 3.170000e-01
.ic v(xbias.t7) = 4.655000e-01
.ic v(vbn) = 6.650000e-01
.ic v(vbp) = 2.914000e-01
.ic v(ibias) = 3.020000e-01
.ic v(xring.vring) = 4.021000e-01
.ic v(xring.line0) = 6.650000e-01
.ic v(xring.n3) = 1.200000e-01
.ic v(p3) = 6.650000e-01
.ic v(vctrl) = 2.979100e-01
"""


def test_start_takes_the_rail_and_bias_only():
    lines = synthesis.start_conditions(START_NODES).splitlines()
    assert ".ic v(xring.vring)=0.4021" in lines
    assert ".ic v(vbp)=0.2914" in lines
    assert ".ic v(xbias.gref)=0.317" in lines
    assert ".ic v(xring.line0)=0.665" in lines
    assert not any("xring.n3" in line or "v(p3)" in line or "v(vctrl)" in line for line in lines)
    assert len([line for line in lines if line.startswith(".ic")]) == 7
    # the rail is held at its own start value until START_HOLD
    assert "Brail_hold xring.vring 0 i=v(rail_holding)*(v(xring.vring)-0.4021)/1" in lines
    assert "Vrail_holding rail_holding 0 pwl(0 1 1e-09 1 1.02e-09 0)" in lines


def test_start_without_the_rail_or_bias_fails():
    for node in ("xring.vring", "vbp", "xbias.gref"):
        text = "\n".join(line for line in START_NODES.splitlines() if f"v({node})" not in line)
        if node == "xbias.gref":
            text = "\n".join(line for line in text.splitlines() if "xbias." not in line)
        with pytest.raises(WaveError):
            synthesis.start_conditions(text)


def test_garbled_start_fails():
    for bad in (".ic v(xring.vring) = nan\n", ".ic v(vbp) = high\n", "vbp 0.29\n"):
        with pytest.raises(WaveError):
            synthesis.start_conditions(START_NODES + bad)


def test_start_file_is_written(tmp_path, monkeypatch):
    class Corner:
        header, netlist, root = "h.sp", "n.sp", "."

    monkeypatch.setattr(synthesis, "acc_subcircuit", lambda program, folder, root: "")
    deck = synthesis.prepare(str(tmp_path), Corner(), "k.sp", [(0.0, 65, 0, 1)], {})
    assert ".include start.sp" in deck.splitlines()
    assert (tmp_path / "start.sp").read_text() == ".ic v(xring.vring)={vdd-rail_drop}\n"
    start = synthesis.start_conditions(START_NODES)
    synthesis.prepare(str(tmp_path), Corner(), "k.sp", [(0.0, 65, 0, 1)], {}, start=start)
    assert (tmp_path / "start.sp").read_text() == start
