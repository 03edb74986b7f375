import cmath
import math
import os
import re
import subprocess

import pytest

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
BINARY = os.path.join(ROOT, "build", "hanzet_model")
CASES = os.path.join(ROOT, "tests", "cases")
TYPICAL = os.path.join(CASES, "model_tt.params")
LINEAR = os.path.join(CASES, "model_linear.params")


@pytest.fixture(scope="module")
def model():
    assert os.path.isfile(BINARY), f"{BINARY} is not built (run make model)"
    return BINARY


def run(binary, *arguments, check=True):
    result = subprocess.run([binary, *map(str, arguments)], capture_output=True, text=True, timeout=120)
    if check:
        assert result.returncode == 0, result.stderr
    return result


def figures(text):
    found = {}
    for line in text.splitlines():
        match = re.fullmatch(r"(\w+) = (\S+)", line)
        if match:
            found[match.group(1)] = float(match.group(2))
    return found


def cases(text):
    found = []
    for line in text.splitlines():
        if line.startswith("case "):
            fields = dict(item.split("=") for item in line.split()[1:])
            found.append({key: float(value) for key, value in fields.items()})
    return found


def case_of(text, n, band):
    matches = [c for c in cases(text) if c["n"] == n and c["band"] == band]
    assert len(matches) == 1, text
    return matches[0]


def cycles(text):
    rows = []
    for line in text.splitlines():
        fields = line.split()
        assert fields[0] == "cycle" and len(fields) == 6, line
        rows.append([float(x) for x in fields[2:]])
    return rows


def read_params(path):
    values = {}
    with open(path) as file:
        for line in file:
            fields = line.split("#")[0].split()
            if fields and fields[0] not in ("band", "trim", "corner"):
                values[fields[0]] = [float(x) for x in fields[1:]]
    return values


def trim_line(path, code):
    with open(path) as file:
        for line in file:
            fields = line.split()
            if fields[:2] == ["trim", str(code)]:
                return [float(x) for x in fields[2:]]
    raise AssertionError(f"no trim {code} in {path}")


def variant(tmp_path, source, changes, name="case.params"):
    """A copy of a case with whole lines replaced (None drops the line)."""
    lines = []
    with open(source) as file:
        for line in file:
            key = line.split()[0] if line.split() else ""
            if key in changes:
                if changes[key] is not None:
                    lines.append(changes[key] + "\n")
            else:
                lines.append(line)
    for key, text in changes.items():
        if text is not None and not any(line.split()[:1] == [key] for line in lines):
            lines.append(text + "\n")
    path = tmp_path / name
    path.write_text("".join(lines))
    return str(path)


class LinearLoop:
    """Open-loop gain of the linear case, written out from the filter's impedance."""

    def __init__(self, params, n, icp, kvco):
        self.r, self.c1, self.c2 = params["filter"]
        self.reference = params["reference_hz"][0]
        self.bias = params["bias_pole_hz"][0]
        self.n, self.icp, self.kvco = n, icp, kvco

    def impedance(self, f):
        s = 2j * math.pi * f
        series = self.c1 * self.c2 / (self.c1 + self.c2)
        return (1 + s * self.r * self.c1) / (s * (self.c1 + self.c2) * (1 + s * self.r * series))

    def gain(self, f):
        s = 2j * math.pi * f
        delay = cmath.exp(-s / (2 * self.reference))
        return self.icp * self.kvco * self.impedance(f) * delay / (self.n * s * (1 + 1j * f / self.bias))

    def tracking(self, f):
        g = self.gain(f)
        return abs(g / (1 + g))


def test_binary_is_built(model):
    assert os.access(model, os.X_OK)


def test_crossover_and_margin_closed_form(model):
    params = read_params(LINEAR)
    r, c1, c2 = params["filter"]
    reference = params["reference_hz"][0]
    c = case_of(run(model, "analyse", LINEAR).stdout, 8, 5)

    assert c["kvco"] == pytest.approx(1.5e9, rel=1e-3)
    crossover = c["icp"] * r * c["kvco"] / (2 * math.pi * 8)
    assert c["fc"] == pytest.approx(crossover, rel=0.01)

    zero = 1 / (2 * math.pi * r * c1)
    pole = 1 / (2 * math.pi * r * c1 * c2 / (c1 + c2))
    sampling = 180 * c["fc"] / reference
    margin = math.degrees(math.atan(c["fc"] / zero) - math.atan(c["fc"] / pole)) - sampling
    assert c["pm"] == pytest.approx(margin, abs=0.3)


def test_bias_pole_takes_its_phase(model, tmp_path):
    path = variant(tmp_path, LINEAR, {"bias_pole_hz": "bias_pole_hz 30e6"})
    params = read_params(path)
    r, c1, c2 = params["filter"]
    c = case_of(run(model, "analyse", path).stdout, 8, 5)
    wide = case_of(run(model, "analyse", LINEAR).stdout, 8, 5)
    assert c["fc"] < wide["fc"]
    zero = 1 / (2 * math.pi * r * c1)
    pole = 1 / (2 * math.pi * r * c1 * c2 / (c1 + c2))
    margin = math.degrees(math.atan(c["fc"] / zero) - math.atan(c["fc"] / pole) - math.atan(c["fc"] / 30e6))
    margin -= 180 * c["fc"] / params["reference_hz"][0]
    assert c["pm"] == pytest.approx(margin, abs=0.3)


def test_bandwidth_is_the_closed_loop_half_power_point(model):
    params = read_params(LINEAR)
    c = case_of(run(model, "analyse", LINEAR).stdout, 8, 5)
    loop = LinearLoop(params, 8, c["icp"], c["kvco"])
    assert loop.tracking(c["bw"]) == pytest.approx(1 / math.sqrt(2), abs=0.01)
    assert loop.tracking(0.9 * c["bw"]) > 1 / math.sqrt(2)
    assert c["bw"] > c["fc"]


def test_summary_takes_the_extremes_of_the_cases(model):
    result = run(model, "analyse", TYPICAL).stdout
    found = figures(result)
    listed = cases(result)
    assert {c["n"] for c in listed} == {7, 8, 9}
    assert found["bw_min_mhz"] == pytest.approx(min(c["bw"] for c in listed) / 1e6, rel=1e-3)
    assert found["bw_max_mhz"] == pytest.approx(max(c["bw"] for c in listed) / 1e6, rel=1e-3)
    assert found["pm_min_deg"] == pytest.approx(min(c["pm"] for c in listed), abs=0.01)
    shares = [found[f"jitter_share_{s}_pct"] for s in ("ring", "pump", "bias", "filter", "reference")]
    assert sum(shares) == pytest.approx(100, abs=0.01)


def test_kvco_error_widens_the_trim_choice(model):
    listed = [c for c in cases(run(model, "analyse", TYPICAL).stdout) if c["n"] == 8 and c["band"] == 4]
    assert len(listed) >= 2
    assert max(c["trim"] for c in listed) - min(c["trim"] for c in listed) == len(listed) - 1


@pytest.mark.parametrize("share, expected", [(0.3, 7), (0.7, 8)])
def test_trim_rule_picks_the_nearer_code(model, tmp_path, share, expected):
    # the case's target lies 0.3 of the way from code 7 to code 8 on a log scale, in steps of 6%
    crossover = 6e6 * 1.06 ** (share - 0.3)
    path = variant(tmp_path, LINEAR, {"target_crossover_hz": f"target_crossover_hz {crossover!r}"})
    c = case_of(run(model, "analyse", path).stdout, 8, 5)
    assert c["trim"] == expected
    assert c["icp"] == pytest.approx(trim_line(LINEAR, 7)[1] * 1.06 ** (expected - 7), rel=1e-3)


def test_lock_voltage_and_kvco_of_a_curved_band(model):
    # band 5 of the typical case is 2.8 GHz + 1.6 GHz/V x - 0.4 GHz/V^2 x^2, x = vctrl - 0.15 V
    listed = [c for c in cases(run(model, "analyse", TYPICAL).stdout) if c["n"] == 8 and c["band"] == 5]
    assert listed
    x = 2 - math.sqrt(3)
    for c in listed:
        assert c["vlock"] == pytest.approx(0.15 + x, abs=1e-3)
        assert c["kvco"] == pytest.approx(1.6e9 - 0.8e9 * x, rel=0.01)


def test_filter_follows_its_exact_solution(model):
    params = read_params(LINEAR)
    r, c1, c2 = params["filter"]
    current = trim_line(LINEAR, 7)[2]
    period = 1 / params["reference_hz"][0]
    vctrl, vint, pulse = 0.30, 0.27, 1e-9

    rows = cycles(run(model, "step", LINEAR, "--n", 8, "--band", 5, "--trim", 7, "--vctrl", vctrl, "--vint", vint,
                      "--phase-error", pulse, "--step", 0, "--cycles", 2).stdout)
    assert rows[0][3] == pytest.approx(vctrl, abs=1e-9)

    # up alone for the pulse, then nothing net until the next reference edge
    total = c1 + c2
    tau = r * c1 * c2 / total
    settled = current * r * c1 / total
    difference = settled + (vctrl - vint - settled) * math.exp(-pulse / tau)
    difference *= math.exp(-(period - pulse) / tau)
    charge = c1 * vint + c2 * vctrl + current * pulse
    expected = (charge + c1 * difference) / total
    assert rows[1][0] < rows[1][1]
    assert rows[1][3] == pytest.approx(expected, abs=1e-6)
    assert abs(rows[1][3] - vctrl) > 0.005


def linear_step_share(params, n, icp, kvco, time, points=400):
    """Share of a reference step followed by the fb edge in the continuous linear loop."""
    r, c1, c2 = params["filter"]
    reference = params["reference_hz"][0]
    bias = 2 * math.pi * params["bias_pole_hz"][0]
    period = 1 / reference
    dt = period / points
    vctrl = vint = vbias = moved = 0.0
    for _ in range(round(time / dt)):
        current = icp * (moved - 1.0) / period
        flow = (vctrl - vint) / r
        vctrl += dt * (current - flow) / c2
        vint += dt * flow / c1
        vbias += dt * min(bias, 0.5 / dt) * (vctrl - vbias)
        moved -= dt * kvco * vbias / (n * reference)
    return moved


@pytest.mark.parametrize("pole", [1e13, 20e6])
def test_step_matches_the_linear_loop(model, tmp_path, pole):
    path = variant(tmp_path, LINEAR, {"bias_pole_hz": f"bias_pole_hz {pole!r}"})
    params = read_params(path)
    analysis = run(model, "analyse", path).stdout
    c = case_of(analysis, 8, 5)
    start = ["step", path, "--n", 8, "--band", 5, "--trim", int(c["trim"]), "--vctrl", 0.15 + 0.2 / 1.5,
             "--vint", 0.15 + 0.2 / 1.5, "--phase-error", 0, "--cycles", 12]
    still = cycles(run(model, *start, "--step", 0).stdout)
    stepped = cycles(run(model, *start, "--step", 20e-12).stdout)

    assert all(abs(row[2]) < 0.05e-12 for row in still)
    assert stepped[0][2] == pytest.approx(-20e-12, abs=0.05e-12)
    share = (stepped[10][1] - still[10][1]) / 20e-12

    # the pump delivers a cycle's charge at its edges, half a period ahead of
    # the linear loop's mean current, so the linear loop is read half a period on
    expected = linear_step_share(params, 8, c["icp"], c["kvco"], 10.5 / params["reference_hz"][0])
    assert 0.1 < expected < 0.9
    assert share == pytest.approx(expected, rel=0.02)


def test_step_settles_a_large_error(model):
    result = run(model, "step", TYPICAL, "--n", 8, "--band", 5, "--trim", 10, "--vctrl", 0.418, "--vint", 0.418,
                 "--phase-error", 300e-12, "--step", 0, "--cycles", 400)
    rows = cycles(result.stdout)
    assert len(rows) == 400
    assert rows[0][2] == pytest.approx(300e-12, abs=1e-15)

    # the pfd's charge and the leak balance at a static skew
    params = read_params(TYPICAL)
    period = 1 / params["reference_hz"][0]
    excess = params["pfd_charge_c"][0] + params["leak_a"][0] * period
    points = trim_line(TYPICAL, 10)
    vctrl = rows[-1][3]
    share = (vctrl - points[3]) / (points[6] - points[3])
    down = points[5] + share * (points[8] - points[5])
    errors = [row[2] for row in rows[-40:]]
    assert max(errors) - min(errors) < 0.1e-12
    assert errors[-1] == pytest.approx(-excess / down, rel=0.02)


def test_output_edges_follow_the_word(model, tmp_path):
    edges = tmp_path / "edges.txt"
    run(model, "step", LINEAR, "--n", 8, "--band", 5, "--trim", 7, "--vctrl", 0.15 + 0.2 / 1.5, "--vint",
        0.15 + 0.2 / 1.5, "--phase-error", 0, "--step", 0, "--cycles", 20, "--word", 64, 1, 3, "--edges", edges)
    rows = [line.split() for line in edges.read_text().splitlines()]
    positions = [int(row[3]) for row in rows]
    times = [float(row[2]) for row in rows]
    assert positions[0] == 32
    assert [b - a for a, b in zip(positions, positions[1:])][:6] == [64, 64, 65, 64, 64, 65]

    # locked at 3.2 GHz, a step is 1/16 of a ring period
    step = 1 / 3.2e9 / 16
    for (t0, p0), (t1, p1) in zip(zip(times, positions), list(zip(times, positions))[1:]):
        assert t1 - t0 == pytest.approx((p1 - p0) * step, abs=0.01e-12)


def band_integral(density, low=1e5, high=2e8, steps=20000):
    """Trapezoidal integral of density over low to high on a log grid, as the jitter row's band."""
    total = 0.0
    for i in range(steps):
        f0 = low * (high / low) ** (i / steps)
        f1 = low * (high / low) ** ((i + 1) / steps)
        total += 0.5 * (density(f0) + density(f1)) * (f1 - f0)
    return total


def test_flat_reference_noise_integral(model, tmp_path):
    quiet = {"ring_noise": "ring_noise 0 0", "pump_noise": "pump_noise 0 0", "bias_noise": "bias_noise 1e3 1e-60 1e9 1e-60",
             "temperature_c": "temperature_c -273.15", "reference_noise": "reference_noise 1e-14"}
    path = variant(tmp_path, LINEAR, quiet)
    params = read_params(path)
    result = run(model, "analyse", path).stdout
    found = figures(result)
    assert found["jitter_share_reference_pct"] == pytest.approx(100)

    c = case_of(result, 8, 5)
    loop = LinearLoop(params, 8, c["icp"], c["kvco"])
    total = band_integral(lambda f: loop.tracking(f) ** 2)
    jitter = math.sqrt(1e-14 * 64 * total) / (2 * math.pi * 3.2e9) * 1e12
    assert found["jitter_rms_ps"] == pytest.approx(jitter, rel=0.01)

    # in band the divider multiplies the reference's phase by N
    lines = [line.split() for line in run(model, "noise", path, "--n", 8).stdout.splitlines()]
    first = lines[0]
    assert first[0] == "noise" and float(first[1]) == pytest.approx(1e5)
    assert float(first[6]) == pytest.approx(10 * math.log10(1e-14 * 64 / 2), abs=0.05)
    assert float(first[7]) == pytest.approx(float(first[6]), abs=0.01)


def bias_only(tmp_path, table, name="bias.params"):
    quiet = {"ring_noise": "ring_noise 0 0", "pump_noise": "pump_noise 0 0", "temperature_c": "temperature_c -273.15",
             "reference_noise": "reference_noise 0", "bias_noise": f"bias_noise {table}"}
    return variant(tmp_path, LINEAR, quiet, name)


def bias_levels(model, path):
    rows = [line.split() for line in run(model, "noise", path, "--n", 8).stdout.splitlines()]
    return {float(row[1]): float(row[4]) for row in rows}


def test_flat_bias_table_is_white_noise(model, tmp_path):
    path = bias_only(tmp_path, "1e4 1e-16 1e8 1e-16")
    params = read_params(path)
    result = run(model, "analyse", path).stdout
    found = figures(result)
    assert found["jitter_share_bias_pct"] == pytest.approx(100)

    # s abs(Hb K S)^2 with fc = 0, held flat beyond the table's ends
    c = case_of(result, 8, 5)
    loop = LinearLoop(params, 8, c["icp"], c["kvco"])

    def psd(f):
        return 1e-16 * abs(c["kvco"] / (f * (1 + 1j * f / loop.bias) * (1 + loop.gain(f)))) ** 2

    jitter = math.sqrt(band_integral(psd)) / (2 * math.pi * 3.2e9) * 1e12
    assert found["jitter_rms_ps"] == pytest.approx(jitter, rel=0.01)
    for f, level in bias_levels(model, path).items():
        assert level == pytest.approx(10 * math.log10(psd(f) / 2), abs=0.02), f

    for table in ("1e3 1e-16 1e5 1e-16 1e7 1e-16 1e9 1e-16", "1e6 1e-16 2e6 1e-16"):
        other = figures(run(model, "analyse", bias_only(tmp_path, table, "other.params")).stdout)
        assert other["jitter_rms_ps"] == found["jitter_rms_ps"], table


def test_bias_table_is_log_log_between_points_and_held_beyond(model, tmp_path):
    flat = bias_levels(model, bias_only(tmp_path, "1e6 1e-16 1e8 1e-16", "flat.params"))
    sloped = bias_levels(model, bias_only(tmp_path, "1e6 1e-14 1e8 1e-18", "sloped.params"))
    assert sorted(sloped) == sorted(flat) and min(flat) < 1e6 and max(flat) > 1e8
    for f, level in sloped.items():
        density = 1e-14 * (min(max(f, 1e6), 1e8) / 1e6) ** -2
        assert level - flat[f] == pytest.approx(10 * math.log10(density / 1e-16), abs=0.002), f
    assert sloped[1e7] == pytest.approx(flat[1e7], abs=0.001)


def test_ring_noise_passes_outside_the_loop(model):
    lines = [line.split() for line in run(model, "noise", LINEAR, "--n", 8).stdout.splitlines()]
    last = lines[-1]
    f = float(last[1])
    assert f == pytest.approx(2e8)
    assert float(last[2]) == pytest.approx(10 * math.log10((200 / f ** 2 + 2e8 / f ** 3) / 2), abs=0.1)


def test_spur_from_leakage(model, tmp_path):
    path = variant(tmp_path, LINEAR, {"leak_a": "leak_a 1e-9"})
    params = read_params(path)
    found = figures(run(model, "analyse", path).stdout)
    c = case_of(run(model, "analyse", path).stdout, 8, 5)
    reference = params["reference_hz"][0]
    loop = LinearLoop(params, 8, c["icp"], c["kvco"])
    ripple = 2 * 1e-9 * abs(loop.impedance(reference))
    index = c["kvco"] * ripple / reference
    assert found["spur_dbc"] == pytest.approx(20 * math.log10(index / 2), abs=0.3)


@pytest.mark.parametrize("changes, message", [
    ({"leak_a": None}, "missing key 'leak_a'"),
    ({"filter": "filter 10e3 53e-12"}, "filter takes 3 numbers, got 2"),
    ({"vdd": "vdd 0.7x"}, "'0.7x' is not a finite number"),
    ({"vdd": "vdd nan"}, "'nan' is not a finite number"),
    ({"colour": "colour 3"}, "unknown key 'colour'"),
    ({"bias_noise": "bias_noise 1e-16 1e6"}, "bias_noise takes at least 2 frequency, density pairs, got 2 numbers"),
    ({"bias_noise": "bias_noise 1e3 1e-16 1e6"}, "bias_noise takes at least 2 frequency, density pairs, got 3 numbers"),
    ({"bias_noise": "bias_noise 1e3 1e-16 1e6 1e-16 1e7"}, "got 5 numbers"),
    ({"bias_noise": "bias_noise 1e6 1e-16 1e3 1e-16"}, "bias_noise frequencies must rise"),
    ({"bias_noise": "bias_noise 1e3 1e-16 1e3 2e-16"}, "bias_noise frequencies must rise"),
    ({"bias_noise": "bias_noise 1e3 0 1e6 1e-16"}, "bias_noise density must be positive"),
    ({"bias_noise": "bias_noise 1e3 1e-16 1e6 -1e-16"}, "bias_noise density must be positive"),
    ({"bias_noise": "bias_noise -1e3 1e-16 1e6 1e-16"}, "bias_noise frequency must be positive"),
    ({"bias_noise": "bias_noise 1e3 inf 1e6 1e-16"}, "'inf' is not a finite number"),
    ({"bias_noise": "bias_noise 1e3 1e-16 nan 1e-16"}, "'nan' is not a finite number"),
])
def test_bad_parameter_file_fails(model, tmp_path, changes, message):
    path = variant(tmp_path, LINEAR, changes)
    for command in (["analyse", path], ["noise", path, "--n", 8]):
        result = run(model, *command, check=False)
        assert result.returncode != 0
        assert message in result.stderr
        assert result.stdout == ""


def test_bad_command_line_fails(model):
    for arguments in (["analyse", os.path.join(CASES, "model_absent.params")],
                      ["step", LINEAR, "--n", 8],
                      ["step", LINEAR, "--n", 10, "--band", 5, "--trim", 7, "--vctrl", 0.3, "--vint", 0.3,
                       "--phase-error", 0, "--step", 0, "--cycles", 3],
                      ["noise", LINEAR, "--n", 8, "--colour", 3]):
        result = run(model, *arguments, check=False)
        assert result.returncode != 0
        assert result.stderr.startswith("hanzet_model: ")


STEP_SCOPE = os.path.join(CASES, "model_step.params")
STEP_START = ["--n", 8, "--vctrl", 0.3, "--vint", 0.29, "--phase-error", 30e-12, "--step", 20e-12, "--cycles", 12]


def without_lines(tmp_path, source, prefixes):
    path = tmp_path / "reduced.params"
    with open(source) as file:
        path.write_text("".join(line for line in file if not line.startswith(tuple(prefixes))))
    return str(path)


def test_step_scope_file_steps_as_the_whole_file(model):
    whole = run(model, "step", LINEAR, "--band", 5, "--trim", 7, *STEP_START).stdout
    scoped = run(model, "step", STEP_SCOPE, "--band", 5, "--trim", 7, *STEP_START).stdout
    assert len(cycles(scoped)) == 12
    assert scoped == whole


@pytest.mark.parametrize("command", [["analyse"], ["noise", "--n", 8], ["sequence"]])
def test_step_scope_file_is_refused_by_the_analysis(model, command):
    result = run(model, command[0], STEP_SCOPE, *command[1:], check=False)
    assert result.returncode == 2 and result.stdout == ""
    assert f"{command[0]} needs every band, the noises and at least 3 trim codes" in result.stderr
    for missing in ("drift_v", "ring_noise", "bias_noise", "reference_noise", "band 0", "band 7"):
        assert missing in result.stderr
    assert "band 5" not in result.stderr
    assert "has 1 trim code (a file of step scope serves the step command only)" in result.stderr


def test_two_trim_codes_are_refused_by_the_analysis(model, tmp_path):
    path = without_lines(tmp_path, LINEAR, ["trim 15 "])
    result = run(model, "analyse", path, check=False)
    assert result.returncode == 2
    assert "and the file has 2 trim codes" in result.stderr
    run(model, "step", path, "--band", 5, "--trim", 3, *STEP_START)


@pytest.mark.parametrize("source, band, trim, message", [
    (STEP_SCOPE, 4, 7, "step at band 4 needs that band's tuning curve, and the file has band 5 only"),
    (STEP_SCOPE, 5, 8, "step at trim 8 needs that code measured or between two measured codes, and the file has trim 7"),
    (STEP_SCOPE, 5, 6, "step at trim 6 needs that code measured"),
])
def test_step_without_its_band_or_trim_fails(model, source, band, trim, message):
    result = run(model, "step", source, "--band", band, "--trim", trim, *STEP_START, check=False)
    assert result.returncode == 2 and result.stdout == ""
    assert message in result.stderr


def test_step_past_the_measured_trims_fails(model, tmp_path):
    path = without_lines(tmp_path, LINEAR, ["trim 15 "])
    result = run(model, "step", path, "--band", 5, "--trim", 9, *STEP_START, check=False)
    assert result.returncode == 2
    assert "and the file has trim 0, 7" in result.stderr


@pytest.mark.parametrize("prefix, message", [
    ("band ", "missing key 'band'"),
    ("trim ", "missing key 'trim'"),
    ("bias_pole_hz ", "missing key 'bias_pole_hz'"),
])
def test_step_scope_file_without_a_step_entry_fails(model, tmp_path, prefix, message):
    path = without_lines(tmp_path, STEP_SCOPE, [prefix])
    result = run(model, "step", path, "--band", 5, "--trim", 7, *STEP_START, check=False)
    assert result.returncode == 2
    assert message in result.stderr


def test_step_scope_text_of_the_bench_steps_in_the_model(model, tmp_path):
    from hanzet_bench import modelfile

    values = {"corner": "tt", "temperature_c": 27, "vdd": 0.7, "reference_hz": 4e8, "window_v": (0.15, 0.55),
              "filter": (10e3, 53e-12, 0.1325e-12), "bias_pole_hz": 1e13, "trim_codes": 16,
              "divider_delay_s": 60e-12, "pfd_reset_s": 40e-12, "pfd_charge_c": 0, "leak_a": 0,
              "bands": {5: [(0, 2.775e9), (0.2, 3.075e9), (0.4, 3.375e9), (0.6, 3.675e9), (0.7, 3.825e9)]},
              "trims": {7: [(0.1, 1.975777735e-05, 1.975777735e-05), (0.6, 1.975777735e-05, 1.975777735e-05)]}}
    path = tmp_path / "step.params"
    path.write_text(modelfile.parameter_text(values, scope="step"))
    # the writer keeps six digits, so the pump current differs from the case's in the seventh
    written = cycles(run(model, "step", str(path), "--band", 5, "--trim", 7, *STEP_START).stdout)
    expected = cycles(run(model, "step", STEP_SCOPE, "--band", 5, "--trim", 7, *STEP_START).stdout)
    assert len(written) == len(expected) == 12
    for row, other in zip(written, expected):
        assert row[:2] == pytest.approx(other[:2], rel=0, abs=1e-15)
        assert row[3] == pytest.approx(other[3], abs=1e-8)
    result = run(model, "analyse", str(path), check=False)
    assert result.returncode == 2 and "step scope" in result.stderr
