import os
import subprocess

import pytest

from logic_bench import (BAND, COPY_PENDING, CTRL, KVCO, LOST_LOCK, N_BUSY, REFUSED, STATUS, TRIM, WORD_B,
                         WORD_ERROR, WORD_K, WORD_M, ctrl)

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), ".."))
SOURCES = [os.path.join(ROOT, "tests", "cases", "hanzet_regs_tb.sv"), os.path.join(ROOT, "rtl", "hanzet_regs.sv")]
SHOWN = ("nsel", "close_request", "restart_request", "n_busy", "copy_ack", "port_error_ack", "word_k", "word_b",
         "word_m", "word_fits", "enable", "out_request")


@pytest.fixture(scope="module")
def bench(tmp_path_factory):
    folder = tmp_path_factory.mktemp("regs")
    binary = folder / "hanzet_regs_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-Wno-timescale", "-o", str(binary)] + SOURCES,
                   check=True, capture_output=True, text=True)
    return folder, binary


def simulate(bench, steps, name):
    folder, binary = bench
    path = folder / f"{name}.txt"
    path.write_text("\n".join(steps) + "\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+steps{path}"], capture_output=True, text=True)
    assert result.returncode == 0 and "done" in result.stdout.splitlines(), result.stdout + result.stderr
    reads, shows = [], []
    for line in result.stdout.splitlines():
        fields = line.split()
        if fields[0] == "read":
            reads.append((int(fields[1]), int(fields[2])))
        elif fields[0] == "show":
            shows.append(dict(zip(SHOWN, (int(field) for field in fields[1:]))))
        else:
            assert fields[0] == "done" or "$finish" in line, f"unknown line {line!r}"
    return reads, shows


def registers():
    return [f"read {address}" for address in range(8)]


def test_reset_values(bench):
    reads, shows = simulate(bench, registers() + ["show"], "reset")
    assert [data for _, data in reads] == [8 << 4, 0, 0, 128, 0, 1, 0, 0]
    assert shows[0]["nsel"] == 1 and shows[0]["word_fits"] == 1 and shows[0]["close_request"] == 0


# every kind of refusal, each leaving the old value
@pytest.mark.parametrize("name, steps, address, kept, word", [
    ("n_6", [f"write {CTRL} {ctrl(6)}"], CTRL, ctrl(8), False),
    ("n_10", [f"write {CTRL} {ctrl(10)}"], CTRL, ctrl(8), False),
    ("n_0", [f"write {CTRL} {ctrl(0)}"], CTRL, ctrl(8), False),
    ("k_63", [f"write {WORD_K} 63"], WORD_K, 128, True),
    ("k_206", [f"write {WORD_K} 206"], WORD_K, 128, True),
    ("k_under_8n", [f"write {CTRL} {ctrl(9, enable=False)}", "set close_ack 1", "step 4", "set seq_held 1",
                    "step 4", f"write {WORD_K} 71"], WORD_K, 128, True),
    ("k_high_bits", [f"write {WORD_K} {256 + 100}"], WORD_K, 128, True),
    ("b_not_below_m", [f"write {WORD_B} 1"], WORD_B, 0, True),
    ("m_0", [f"write {WORD_M} 0"], WORD_M, 1, True),
    ("m_257", [f"write {WORD_M} 257"], WORD_M, 1, True),
    ("m_not_above_b", [f"write {WORD_M} 5", f"write {WORD_B} 4", f"write {WORD_M} 4"], WORD_M, 5, True),
    ("word_while_running", ["set out_off 0", f"write {WORD_K} 100"], WORD_K, 128, True),
    ("band_8", [f"write {BAND} 8"], BAND, 0, False),
    ("trim_16", [f"write {TRIM} 16"], TRIM, 0, False),
])
def test_refusals(bench, name, steps, address, kept, word):
    reads, _ = simulate(bench, steps + [f"read {address}", f"read {STATUS}", f"write {STATUS} {REFUSED}",
                                        f"read {STATUS}"], f"refusal_{name}")
    assert reads[0][1] == kept
    assert reads[1][1] & REFUSED and bool(reads[1][1] & WORD_ERROR) == word
    assert not reads[2][1] & REFUSED


def test_legal_writes_are_taken(bench):
    steps = [f"write {WORD_M} 256", f"write {WORD_B} 255", f"write {WORD_K} 205", f"write {BAND} 5",
             f"write {TRIM} 15", f"write {CTRL} {ctrl(8, out_en=True, band_override=True, trim_override=True)}",
             "show"] + registers()
    reads, shows = simulate(bench, steps, "legal")
    data = dict(reads)
    assert (data[WORD_K], data[WORD_B], data[WORD_M]) == (205, 255, 256)
    assert data[BAND] == 5 << 8 and data[TRIM] == 15 << 8 and data[STATUS] == 0
    assert shows[0]["enable"] == shows[0]["out_request"] == 1


def test_n_change_waits_for_the_port_and_the_sequencer(bench):
    steps = ["set out_off 0", f"write {CTRL} {ctrl(9, out_en=True)}", "step 5", "show", f"read {STATUS}",
             "set close_ack 1", "step 3", "show", "set out_off 1", "set close_ack 0", "step 3", "show",
             "set seq_held 1", "step 1", "show", f"read {CTRL}"]
    reads, shows = simulate(bench, steps, "n_change")
    # closed and waiting for the out domain
    assert shows[0]["close_request"] == 1 and shows[0]["restart_request"] == 0 and shows[0]["nsel"] == 1
    assert reads[0][1] & N_BUSY
    # checked, then held until the sequencer has stopped
    assert shows[1]["restart_request"] == 1 and shows[2]["restart_request"] == 1 and shows[2]["nsel"] == 1
    assert shows[3]["nsel"] == 2 and shows[3]["n_busy"] == 0 and shows[3]["close_request"] == 0
    assert reads[1][1] >> 4 == 9


@pytest.mark.parametrize("copy_k, accepted", [(64, False), (72, True)])
def test_n_change_checks_the_word_copied_before_the_close(bench, copy_k, accepted):
    steps = [f"write {WORD_K} 72", "set out_off 0", f"write {CTRL} {ctrl(9, out_en=True)}",
             f"set copy_k {copy_k}", "set copy_b 0", "set copy_m 1", "set copy_active 1", "set copy_request 1",
             "step 4", "set copy_active 0", "set close_ack 1", "step 4", "show", f"read {WORD_K}",
             f"read {STATUS}"]
    reads, shows = simulate(bench, steps, f"copy_{copy_k}")
    assert reads[0][1] == copy_k and shows[0]["copy_ack"] == 1
    assert shows[0]["restart_request"] == int(accepted) and shows[0]["close_request"] == int(accepted)
    assert bool(reads[1][1] & REFUSED) != accepted and bool(reads[1][1] & WORD_ERROR) != accepted


def test_flag_left_by_a_forced_stop_does_not_hold_the_word(bench):
    # the out domain's copy flag stays set after a stop that a lost reference
    # forced, but the word arrived and the registers are open again
    steps = ["set copy_active 1", "set copy_k 90", "set copy_m 1", "set copy_request 1", "step 3", f"read {STATUS}",
             f"write {WORD_K} 100", f"read {WORD_K}", f"read {STATUS}"]
    reads, _ = simulate(bench, steps, "stale_copy_flag")
    assert not reads[0][1] & COPY_PENDING
    assert reads[1][1] == 100 and not reads[2][1] & REFUSED


def test_n_write_while_one_is_in_progress_is_refused(bench):
    steps = ["set out_off 0", f"write {CTRL} {ctrl(9)}", f"write {CTRL} {ctrl(7)}", f"read {STATUS}",
             f"write {CTRL} {ctrl(9)}", f"read {STATUS}", f"write {STATUS} {REFUSED}", f"write {CTRL} {ctrl(9)}",
             f"read {STATUS}"]
    reads, _ = simulate(bench, steps, "n_busy")
    # the pending N may be written again with other fields, a third N may not
    assert reads[0][1] & (REFUSED | N_BUSY) == REFUSED | N_BUSY
    assert reads[2][1] & (REFUSED | N_BUSY) == N_BUSY


def test_copy_pending_and_sticky_status(bench):
    steps = ["set copy_active 1", "set out_off 0", f"read {STATUS}", "set out_off 1", "set copy_active 0",
             "set lost_lock_event 1", "step 1", "set lost_lock_event 0", "set port_error 1", "step 3", "show",
             "set port_error 0", "step 3", "show",
             "set kvco 77", f"read {STATUS}", f"read {KVCO}", f"write {STATUS} {LOST_LOCK}", f"read {STATUS}",
             f"write {STATUS} {WORD_ERROR}", f"read {STATUS}"]
    reads, shows = simulate(bench, steps, "status")
    assert reads[0][1] & COPY_PENDING
    assert shows[0]["port_error_ack"] == 1 and shows[1]["port_error_ack"] == 0
    assert reads[1][1] & (LOST_LOCK | WORD_ERROR | COPY_PENDING) == LOST_LOCK | WORD_ERROR
    assert reads[2][1] == 77
    assert reads[3][1] & (LOST_LOCK | WORD_ERROR) == WORD_ERROR and reads[4][1] == 0


def test_garbled_steps_fail(bench):
    folder, binary = bench
    path = folder / "garbled.txt"
    path.write_text("write 3\n")
    result = subprocess.run(["vvp", "-n", str(binary), f"+steps{path}"], capture_output=True, text=True)
    assert "bad write" in result.stdout + result.stderr
