import math

import pytest

from hanzet_bench import modelfile
from hanzet_bench.modelfile import ModelFileError


def entries():
    return {
        "corner": "tt", "temperature_c": 25, "vdd": 0.7, "reference_hz": 4e8, "window_v": (0.15, 0.55),
        "drift_v": (0.03, 0.05), "filter": (1e4, 13e-12, 0.52e-12), "bias_pole_hz": 2e9, "trim_codes": 16,
        "divider_delay_s": 40e-12, "pfd_reset_s": 35e-12, "pfd_charge_c": -2e-17, "leak_a": 1e-10,
        "target_crossover_hz": 6.2e6, "kvco_error": 0.045, "ring_noise": (500.0, 1e8),
        "pump_noise": (7e-23, 1e5), "bias_noise": [(1e3, 2e-13), (1e5, 1.8e-13), (1e7, 2e-15), (1e9, 4e-16)], "reference_noise": 4e-15,
        "bands": {band: [(0.15 + 0.4 * k / 3, (3e9 + 0.4e9 * k / 3) / (1 + 0.08 * band)) for k in range(4)]
                  for band in range(8)},
        "trims": {code: [(0.35, 2e-5 * 1.1 ** code, 2.01e-5 * 1.1 ** code), (0.15, 1.9e-5, 1.95e-5),
                         (0.55, 1.8e-5, 1.85e-5)] for code in (3, 7, 11)},
    }


def test_parameter_text_has_every_entry_once():
    text = modelfile.parameter_text(entries(), ["tt corner"])
    lines = text.splitlines()
    assert lines[0] == "# tt corner"
    keys = [line.split()[0] for line in lines[1:]]
    assert keys.count("band") == 8 and keys.count("trim") == 3
    for key in ["corner", "filter", "window_v", "ring_noise", "reference_noise"] + modelfile.SCALARS:
        assert keys.count(key) == 1, key
    assert "filter 10000 1.3e-11 5.2e-13" in lines
    assert "window_v 0.15 0.55" in lines
    band = next(line for line in lines if line.startswith("band 0 ")).split()
    assert len(band) == 2 + 8 and float(band[2]) < float(band[4])
    assert "bias_noise 1000 2e-13 100000 1.8e-13 1e+07 2e-15 1e+09 4e-16" in lines
    trim = next(line for line in lines if line.startswith("trim 3 ")).split()
    assert [float(x) for x in trim[2:5]] == pytest.approx([0.15, 1.9e-5, 1.95e-5])


def test_parameter_text_refuses_missing_or_bad_entries():
    for change in [
        lambda values: values.pop("drift_v"),
        lambda values: values["bands"].pop(7),
        lambda values: values["trims"].pop(3),
        lambda values: values.update(bias_pole_hz=math.nan),
        lambda values: values.update(corner="t t"),
        lambda values: values.update(filter=(1e4, 13e-12)),
        lambda values: values.update(window_v=(0.15, 0.8)),
        lambda values: values["bands"].update({2: values["bands"][2][:3]}),
        lambda values: values["trims"].update({7: [(0.35, 2e-5, -1e-6)]}),
        lambda values: values["trims"].update({16: values["trims"][7]}),
        lambda values: values.update(reference_noise="none"),
        lambda values: values.pop("bias_noise"),
        lambda values: values.update(bias_noise=(1e-13, 2e5)),
        lambda values: values.update(bias_noise=[(1e3, 2e-13)]),
        lambda values: values.update(bias_noise=[(1e3, 2e-13), (1e5,)]),
        lambda values: values.update(bias_noise=[(1e5, 2e-13), (1e3, 1e-13)]),
        lambda values: values.update(bias_noise=[(1e3, 2e-13), (1e3, 1e-13)]),
        lambda values: values.update(bias_noise=[(1e3, 2e-13), (1e5, 0.0)]),
        lambda values: values.update(bias_noise=[(1e3, 2e-13), (1e5, math.nan)]),
        lambda values: values.update(bias_noise=[(1e3, 2e-13), (math.inf, 1e-13)]),
    ]:
        values = entries()
        change(values)
        with pytest.raises(ModelFileError):
            modelfile.parameter_text(values)


OUTPUT = """bw_min_mhz = 7.9
bw_max_mhz = 12.1
pm_min_deg = 58.5
jitter_rms_ps = 2.5
jitter_share_ring_pct = 60
jitter_share_pump_pct = 10
jitter_share_bias_pct = 20
jitter_share_filter_pct = 5
jitter_share_reference_pct = 5
spur_dbc = -48
case n=8 band=3 trim=7 vlock=0.35 kvco=1.4e9 icp=2.1e-5 fc=6.1e6 bw=9.5e6 pm=62.0
"""


def test_analysis_reads_the_figures():
    figures, cases = modelfile.analysis(OUTPUT)
    assert figures["bw_min_mhz"] == 7.9 and figures["spur_dbc"] == -48
    assert figures["jitter_share_bias_pct"] == 20
    assert cases == 1


def test_analysis_refuses_missing_or_garbled_output():
    with pytest.raises(ModelFileError):
        modelfile.analysis(OUTPUT.replace("pm_min_deg = 58.5\n", ""))
    with pytest.raises(ModelFileError):
        modelfile.analysis(OUTPUT.replace("58.5", "nan"))
    with pytest.raises(ModelFileError):
        modelfile.analysis(OUTPUT.replace("58.5", "fifty"))
    with pytest.raises(ModelFileError):
        modelfile.analysis(OUTPUT.split("case")[0])
    with pytest.raises(ModelFileError):
        modelfile.analysis("")


def test_parameter_text_takes_the_presets():
    values = dict(entries(), preset_v=(0.2141, 0.3519, 0.4829), preset_settle_s=153.8e-9)
    lines = modelfile.parameter_text(values).splitlines()
    assert "preset_v 0.2141 0.3519 0.4829" in lines and "preset_settle_s 1.538e-07" in lines
    for change in [dict(preset_v=(0.35, 0.21, 0.49)), dict(preset_v=(0.21, 0.35)), dict(preset_settle_s=0)]:
        with pytest.raises(ModelFileError):
            modelfile.parameter_text(dict(values, **change))


def step_entries():
    values = entries()
    for key in ("drift_v", "target_crossover_hz", "kvco_error", "ring_noise", "pump_noise", "bias_noise",
                "reference_noise"):
        values.pop(key)
    values["bands"] = {3: values["bands"][3]}
    values["trims"] = {7: values["trims"][7]}
    return values


def test_step_scope_text_holds_its_band_and_trim_and_no_noise():
    text = modelfile.parameter_text(step_entries(), ["tt corner"], scope="step")
    keys = [line.split()[0] for line in text.splitlines()[1:]]
    assert keys.count("band") == 1 and keys.count("trim") == 1
    assert any(line.startswith("band 3 ") for line in text.splitlines())
    for key in ("corner", "filter", "window_v", "leak_a", "pfd_charge_c", "bias_pole_hz", "divider_delay_s"):
        assert keys.count(key) == 1, key
    for key in ("drift_v", "ring_noise", "pump_noise", "bias_noise", "reference_noise", "kvco_error"):
        assert key not in keys


def test_step_scope_text_is_refused_as_an_analysis_file():
    with pytest.raises(ModelFileError, match="target_crossover_hz is missing"):
        modelfile.parameter_text(step_entries())
    full = entries()
    full["bands"] = {3: full["bands"][3]}
    with pytest.raises(ModelFileError, match="are not 0 to 7"):
        modelfile.parameter_text(full)


def test_step_scope_text_refuses_missing_or_bad_entries():
    for change in [
        lambda values: values.update(bands={}),
        lambda values: values.update(bands={8: values["bands"][3]}),
        lambda values: values.update(trims={}),
        lambda values: values.pop("leak_a"),
        lambda values: values.pop("window_v"),
        lambda values: values.update(divider_delay_s="late"),
    ]:
        values = step_entries()
        change(values)
        with pytest.raises(ModelFileError):
            modelfile.parameter_text(values, scope="step")
    with pytest.raises(ModelFileError, match="scope"):
        modelfile.parameter_text(step_entries(), scope="loop")
