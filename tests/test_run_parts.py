# Tests of the per-part bench runner

import os
import subprocess
import sys
import time

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "scripts"))
import run_parts  # noqa: E402

DECK = """* part test
.param part=0
.csparam part={part}
r1 a 0 1k
v1 a 0 {part}
.control
if part = 0
  shell python3 SCRIPT run.sp 2
  op
else
  op
  let current = -i(v1)
  wrdata part_{$&part}.txt current
  rusage time
end
.endc
.end
"""


def test_each_part_gets_its_number():
    parts = run_parts.part_decks(DECK, 3)
    assert len(parts) == 3
    assert ".param part=2\n" in parts[1]
    assert ".param part=0" not in "".join(parts)


def test_a_deck_without_the_part_line_fails():
    with pytest.raises(run_parts.PartError):
        run_parts.part_decks(DECK.replace(".param part=0\n", ""), 2)
    with pytest.raises(run_parts.PartError):
        run_parts.part_decks(DECK + ".param part=0\n", 2)


def test_errors_in_a_log_are_found():
    trouble, seconds = run_parts.check_log("Total analysis time (seconds) = 2.5\nError: no such vector\n")
    assert trouble == ["Error: no such vector"]
    assert seconds == pytest.approx(2.5)
    trouble, _ = run_parts.check_log("doAnalyses: TRAN:  Timestep too small; time = 1e-6\n")
    assert trouble


def test_parts_run_in_their_own_processes(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    run_parts.run_parts(str(deck), 2)
    for number in (1, 2):
        lines = (tmp_path / f"part_{number}.txt").read_text().split()
        assert float(lines[-1]) == pytest.approx(number / 1000.0, rel=1e-6)


def test_the_parent_deck_runs_its_parts_without_an_error(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace("SCRIPT", os.path.join(os.path.dirname(run_parts.__file__), "run_parts.py")))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    log = result.stdout + result.stderr
    assert result.returncode == 0
    assert "error" not in log.lower()
    assert "all 2 parts" in log
    assert (tmp_path / "part_2.txt").exists()


def test_a_failing_part_fails_the_run(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK.replace("  op\n", "  op\n  let broken = no_such_vector\n"))
    with pytest.raises(run_parts.PartError):
        run_parts.run_parts(str(deck), 2)


def test_a_taken_slot_is_not_handed_out_twice(tmp_path):
    first = run_parts.take_slot(2, folder=str(tmp_path))
    second = run_parts.take_slot(2, folder=str(tmp_path))
    assert os.path.basename(first.name) != os.path.basename(second.name)
    first.close()
    third = run_parts.take_slot(2, folder=str(tmp_path), wait=0.01)
    assert os.path.basename(third.name) == os.path.basename(first.name)
    second.close()
    third.close()


def test_a_bad_slot_count_fails(monkeypatch):
    monkeypatch.setenv("MAHSI_PART_SLOTS", "none")
    with pytest.raises(run_parts.PartError):
        run_parts.slot_count()
    monkeypatch.setenv("MAHSI_PART_SLOTS", "3")
    assert run_parts.slot_count() == 3


ATTEMPTS = """* attempt test
.param part=0
.csparam part={part}
.param attempt=0
.csparam attempt={attempt}
r1 a 0 1k
v1 a 0 {part + 10*attempt}
.control
if part = 0
  op
else
  op
  if attempt = 0 and part = 2
    let broken = no_such_vector
  end
  let current = -i(v1)
  wrdata part_{$&part}.txt current
end
.endc
.end
"""


def test_a_failed_attempt_runs_again_with_the_next_number(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(ATTEMPTS)
    run_parts.run_parts(str(deck), 2, attempts=2)
    first = float((tmp_path / "part_1.txt").read_text().split()[-1])
    second = float((tmp_path / "part_2.txt").read_text().split()[-1])
    assert first == pytest.approx(1 / 1000.0, rel=1e-6)
    assert second == pytest.approx(12 / 1000.0, rel=1e-6)
    assert (tmp_path / "run_part2_attempt0.log").exists()
    assert not (tmp_path / "run_part1_attempt0.log").exists()


def test_a_part_that_fails_every_attempt_fails_the_run(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(ATTEMPTS.replace("attempt = 0 and part = 2", "part = 2"))
    with pytest.raises(run_parts.PartError):
        run_parts.run_parts(str(deck), 2, attempts=3)
    assert (tmp_path / "run_part2_attempt1.log").exists()


def test_attempts_need_the_attempt_line(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(DECK)
    with pytest.raises(run_parts.PartError):
        run_parts.run_parts(str(deck), 2, attempts=2)
    with pytest.raises(run_parts.PartError):
        run_parts.run_parts(str(deck), 2, attempts=0)


# the first attempt shows its failure and then runs on for a minute
STOPS = ATTEMPTS.replace("  if attempt = 0 and part = 2\n    let broken = no_such_vector\n",
                         "  if attempt = 0\n    let broken = no_such_vector\n    shell sleep 60\n")


def test_an_attempt_that_shows_a_failure_is_stopped_at_once(tmp_path):
    deck = tmp_path / "run.sp"
    deck.write_text(STOPS)
    begun = time.monotonic()
    run_parts.run_parts(str(deck), 1, attempts=2)
    assert time.monotonic() - begun < 30
    assert float((tmp_path / "part_1.txt").read_text().split()[-1]) == pytest.approx(11 / 1000.0, rel=1e-6)
    assert "no_such_vector" in (tmp_path / "run_part1_attempt0.log").read_text()
