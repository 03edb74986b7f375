import json
import os
import subprocess
import sys
import textwrap

import pytest

from hanzet_bench import chunked, spice
from hanzet_bench.spice import SimulationError

DECK = """chunked test
V1 in 0 pwl(0 0 1n 0 1.05n 1 3n 1 3.05n 0)
R1 in out 1k
C1 out 0 1p
Bx x 0 v=tanh(10*sin(2*3.14159*1e8*time))
Rx x 0 1k
.tran 10p 20n 0 10p
.control
run
wrdata chunked.txt v(out) v(x)
.endc
.end
"""

# speaks the child's side of the protocol from a plan: each advance moves time by the plan's next
# step (state, time reached, lines for the log), in 1 ps samples of out = time and x = -time
STAND_IN = textwrap.dedent("""
    import array, json, os, sys
    REST_START = "REST"
    deck_path, log_path = sys.argv[1], sys.argv[2]
    plan = json.load(open(os.path.join(os.path.dirname(deck_path), "plan.json")))
    restarted = REST_START in open(deck_path).read()
    steps = plan["restarted" if restarted else "steps"]
    log = open(log_path, "a")
    answers = os.fdopen(os.dup(1), "wb")
    now = 0
    for request in sys.stdin:
        if request.strip() == "finish":
            log.write(plan.get("finish_log", "") + "\\n")
            log.flush()
            answers.write(b"done\\n")
            answers.flush()
            sys.exit(plan.get("code", 0))
        if not steps:
            sys.exit(0)
        state, reached, lines = steps.pop(0)
        log.write("".join(line + "\\n" for line in lines))
        log.flush()
        if state == "garbled":
            answers.write(b"what\\n")
            answers.flush()
            continue
        if state == "crash":
            sys.exit(3)
        times = [k * 1e-12 for k in range(now + 1, int(round(reached * 1e12)) + 1)]
        now += len(times)
        answers.write(f"{state} {len(times)} {reached!r}\\n".encode())
        for column in (times, times, [-t for t in times]):
            answers.write(array.array("d", column).tobytes())
        answers.flush()
""").replace('"REST"', repr(spice.REST_START))

PAUSED = ["1 : condition met: stop  after 1000", "doAnalyses: pause requested", "run simulation interrupted"]


@pytest.fixture
def stand_in(tmp_path, monkeypatch):
    script = tmp_path / "stand_in.py"
    script.write_text(STAND_IN)
    monkeypatch.setattr(chunked, "child_command",
                        lambda deck, log, vectors, urgent: [sys.executable, str(script), deck, log] + list(vectors))
    monkeypatch.setattr(spice, "spiceinit", lambda folder: None)

    def run(plan, ends, decide=None, deck=DECK):
        folder = tmp_path / "run"
        folder.mkdir(exist_ok=True)
        (folder / "plan.json").write_text(json.dumps(plan))
        calls = []

        def record(samples, reached):
            calls.append((samples, reached))
            return decide(len(calls), samples) if decide else None

        outcome = chunked.run(str(folder), deck, "deck", ["v(out)", "v(x)"], ends, record)
        return outcome, calls, folder

    return run


def test_stops_at_the_first_reason(stand_in):
    plan = {"steps": [["paused", 1e-9, PAUSED], ["paused", 2e-9, PAUSED], ["paused", 3e-9, PAUSED]]}
    (log, reason, reached), calls, folder = stand_in(plan, [1e-9, 2e-9, 3e-9, 4e-9],
                                                     lambda count, samples: "settled" if count == 2 else None)
    assert reason == "settled" and reached == 2e-9
    assert len(calls) == 2
    # each call gets only the samples added since the one before
    assert len(calls[0][0]["time"]) == 1000 and calls[1][0]["time"][0] == pytest.approx(1.001e-9)
    assert calls[1][0]["v(x)"][-1] == pytest.approx(-2e-9)
    assert (folder / "deck.stop").read_text() == "reached = 2e-09\nreason = settled\n"
    assert "condition met" in log


def test_runs_to_the_last_end_without_a_reason(stand_in):
    plan = {"steps": [["paused", 1e-9, PAUSED], ["ended", 2e-9, ["No. of Data Rows : 2000"]]]}
    (_, reason, reached), calls, folder = stand_in(plan, [1e-9, 2e-9])
    assert reason is None and reached == 2e-9 and len(calls) == 2
    assert "reason = none" in (folder / "deck.stop").read_text()


def test_a_run_that_ends_early_fails(stand_in):
    plan = {"steps": [["paused", 1e-9, PAUSED], ["ended", 1.5e-9, ["No. of Data Rows : 1500"]]]}
    with pytest.raises(SimulationError, match="before"):
        stand_in(plan, [1e-9, 2e-9])


def test_a_collapsed_step_fails_with_its_line(stand_in):
    collapse = "doAnalyses: TRAN:  Timestep too small; time = 1.2e-09, timestep = 1.25e-22: cause unrecorded."
    plan = {"steps": [["paused", 1e-9, PAUSED], ["ended", 1.2e-9, [collapse, "run simulation(s) aborted"]]]}
    with pytest.raises(SimulationError, match="Timestep too small"):
        stand_in(plan, [1e-9, 2e-9], lambda count, samples: "settled" if count == 2 else None)


def test_an_error_in_a_chunk_that_goes_on_still_fails(stand_in):
    plan = {"steps": [["paused", 1e-9, ["Error: no such vector v(out)"] + PAUSED], ["paused", 2e-9, PAUSED]]}
    with pytest.raises(SimulationError, match="no such vector"):
        stand_in(plan, [1e-9, 2e-9])


def test_an_interruption_that_the_child_did_not_ask_for_fails(stand_in):
    plan = {"steps": [["paused", 1e-9, ["run simulation interrupted"]], ["paused", 2e-9, PAUSED]]}
    with pytest.raises(SimulationError, match="interrupted"):
        stand_in(plan, [1e-9, 2e-9])


def test_a_failure_while_writing_the_outputs_fails(stand_in):
    plan = {"steps": [["ended", 1e-9, []]], "finish_log": "Error: no such vector v(out)"}
    with pytest.raises(SimulationError, match="no such vector"):
        stand_in(plan, [1e-9])
    plan = {"steps": [["ended", 1e-9, []]], "code": 1}
    with pytest.raises(SimulationError, match="exited 1"):
        stand_in(plan, [1e-9])


def test_a_child_that_dies_or_garbles_fails(stand_in):
    with pytest.raises(SimulationError, match="answered ''"):
        stand_in({"steps": [["paused", 1e-9, PAUSED], ["crash", 0, []]]}, [1e-9, 2e-9])
    with pytest.raises(SimulationError, match="what"):
        stand_in({"steps": [["garbled", 0, []]]}, [1e-9])
    with pytest.raises(SimulationError, match="exited"):
        stand_in({"steps": [["exited", 1e-9, ["ngspice asked to exit with status 1"]]]}, [1e-9])


def test_a_decision_that_fails_stops_the_child(stand_in):
    plan = {"steps": [["paused", 1e-9, PAUSED]] * 3}

    def broken(count, samples):
        raise ValueError("judge failed")

    with pytest.raises(ValueError, match="judge failed"):
        stand_in(plan, [1e-9, 2e-9, 3e-9], broken)


def test_an_operating_point_failure_starts_again_from_rest(stand_in):
    plan = {"steps": [["ended", 0.0, ["transient op failed"]]],
            "restarted": [["paused", 1e-9, PAUSED], ["ended", 2e-9, []]]}
    (_, reason, reached), calls, folder = stand_in(plan, [1e-9, 2e-9])
    assert reached == 2e-9 and len(calls) == 2
    assert "transient op failed" in (folder / "deck.first.log").read_text()
    assert spice.REST_START in (folder / "deck.sp").read_text()


def test_refuses_decks_and_ends_it_cannot_run(stand_in):
    with pytest.raises(SimulationError, match="no run"):
        stand_in({"steps": []}, [1e-9], deck=DECK.replace("run\n", ""))
    with pytest.raises(SimulationError, match="rise"):
        stand_in({"steps": []}, [2e-9, 1e-9])
    with pytest.raises(SimulationError, match="rise"):
        stand_in({"steps": []}, [])


def test_pause_lines_are_left_out_only_in_their_own_order():
    log = "Circuit: x\n" + "\n".join(PAUSED) + "\n2 : condition met: stop  after 3000\n" \
          "doAnalyses: Too many iterations without convergence\nsimulation interrupted\nNo. of Data Rows : 9\n"
    assert chunked.without_pauses(log) == "Circuit: x\nNo. of Data Rows : 9\n"
    spice.check_log(chunked.without_pauses(log))
    collapsed = ("1 : condition met: stop  after 1000\ndoAnalyses: TRAN:  Timestep too small\n"
                 "run simulation(s) aborted\n")
    with pytest.raises(SimulationError):
        spice.check_log(chunked.without_pauses(collapsed))


def test_split_control():
    circuit, before, after = chunked.split_control(DECK.replace(".control\n", ".control\n" + spice.REST_START + "\n"))
    assert circuit[0] == "chunked test" and circuit[-1] == ".end" and ".control" not in circuit
    assert before == [spice.REST_START] and after == ["wrdata chunked.txt v(out) v(x)"]
    with pytest.raises(ValueError):
        chunked.split_control(DECK.replace("run\n", "run\nrun\n"))


# ngspice itself, a few seconds

def plain_init(folder):
    with open(os.path.join(folder, ".spiceinit"), "w") as handle:
        handle.write("set num_threads=1\n")


def test_chunks_follow_the_same_steps_as_one_run(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", plain_init)
    whole = tmp_path / "whole"
    whole.mkdir()
    plain_init(str(whole))
    (whole / "deck.sp").write_text(DECK)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=whole, capture_output=True, text=True)
    assert done.returncode == 0
    calls = []

    def count(samples, reached):
        calls.append(reached)
        return None

    log, reason, reached = chunked.run(str(tmp_path / "chunks"), DECK, "deck", ["v(out)"],
                                       [1e-9, 1.02e-9, 3e-9, 7.77e-9, 20e-9], count)
    assert reason is None and reached == pytest.approx(20e-9)
    assert [later >= end for later, end in zip(calls, [1e-9, 1.02e-9, 3e-9, 7.77e-9])] == [True] * 4
    assert (tmp_path / "chunks" / "chunked.txt").read_text() == (whole / "chunked.txt").read_text()


def test_a_collapsed_step_in_ngspice_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(spice, "spiceinit", plain_init)
    collapsing = DECK.replace("v=tanh(10*sin(2*3.14159*1e8*time))", "v=sqrt(2e-9-time)*1e4")
    with pytest.raises(SimulationError, match="Timestep too small"):
        chunked.run(str(tmp_path / "chunks"), collapsing, "deck", ["v(out)"], [1e-9, 3e-9, 20e-9],
                    lambda samples, reached: None)
