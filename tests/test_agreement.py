import pytest

from hanzet_bench import agreement
from hanzet_bench.agreement import AgreementError


def lines(errors, step=0.0):
    return "\n".join(f"cycle {k} {k * 2.5e-9 + step:.6e} {k * 2.5e-9 + step + error:.6e} {error:.6e} 0.35"
                     for k, error in enumerate(errors)) + "\n"


def test_parse_cycles():
    rows = agreement.parse_cycles("# model\n\n" + lines([1e-9, 5e-10]))
    assert [row["k"] for row in rows] == [0, 1]
    assert rows[1]["error"] == pytest.approx(5e-10)
    assert rows[1]["fb"] == pytest.approx(3e-9)
    assert rows[0]["vctrl"] == pytest.approx(0.35)


def test_parse_cycles_refuses_garbled_output():
    with pytest.raises(AgreementError):
        agreement.parse_cycles("")
    with pytest.raises(AgreementError):
        agreement.parse_cycles(lines([1e-9]) + "warning: something\n")
    with pytest.raises(AgreementError):
        agreement.parse_cycles("cycle 0 0 1e-9 1e-9\n")
    with pytest.raises(AgreementError):
        agreement.parse_cycles("cycle 0 0 x 1e-9 0.35\n")
    with pytest.raises(AgreementError):
        agreement.parse_cycles("cycle 0 0 nan 1e-9 0.35\n")
    with pytest.raises(AgreementError):
        agreement.parse_cycles("cycle 1 0 1e-9 1e-9 0.35\n")


def test_trajectories_that_agree_after_normalising():
    transistor = [1.1e-9 * 0.9 ** k for k in range(50)]
    model = [1.0e-9 * 0.9 ** k for k in range(60)]
    assert agreement.trajectory_error_pct(transistor, model) == pytest.approx(0, abs=1e-9)


def test_a_loop_twice_as_fast_is_caught():
    transistor = [1e-9 * 0.9 ** k for k in range(50)]
    model = [1e-9 * 0.81 ** k for k in range(50)]
    # largest of 0.9^k - 0.81^k is at k = 4 or 5
    expected = 100 * max(0.9 ** k - 0.81 ** k for k in range(50))
    assert agreement.trajectory_error_pct(transistor, model) == pytest.approx(expected)
    assert agreement.trajectory_error_pct(model, transistor) == pytest.approx(expected)
    assert expected > 20


def test_a_sign_error_is_caught():
    transistor = [1e-9 * 0.9 ** k for k in range(10)]
    model = [1e-9 * (-0.9) ** k for k in range(10)]
    assert agreement.trajectory_error_pct(transistor, model) == pytest.approx(100 * 2 * 0.9)


def test_trajectory_needs_the_whole_run():
    with pytest.raises(AgreementError):
        agreement.trajectory_error_pct([1e-9] * 10, [1e-9] * 9)
    with pytest.raises(AgreementError):
        agreement.trajectory_error_pct([0.0] * 10, [1e-9] * 10)


def test_step_comparison():
    still = agreement.parse_cycles(lines([0.0] * 12))
    stepped = agreement.parse_cycles(lines([-20e-12 + 12e-12 * min(k, 10) / 10 for k in range(12)], 20e-12))
    moved = agreement.moved(still, stepped, 10)
    assert moved == pytest.approx(12e-12)
    assert agreement.step_error_pct(14e-12, moved) == pytest.approx(100 * 2 / 14)
    assert agreement.step_error_pct(14e-12, -14e-12) == pytest.approx(200)
    assert agreement.step_error_pct(7e-12, 14e-12) == pytest.approx(100)
    with pytest.raises(AgreementError):
        agreement.moved(still[:10], stepped, 10)
    with pytest.raises(AgreementError):
        agreement.step_error_pct(0.0, 1e-12)
