#!/usr/bin/env python3
"""Run each part of a bench deck in an ngspice process of its own.

The controller's Icarus simulation runs once in a process, so a deck with
several analyses hands them to child processes, which run side by side.
The deck holds the line '.param part=0'; part N is a copy of the deck with
'.param part=N' in its place, run in the same folder. Any child that fails, or whose log shows an
error, fails the whole run and says so in the parent's log. With --attempts K the deck also
holds '.param attempt=0', and a part that fails runs again as attempt 1 and so on up to K - 1,
each failed attempt's log kept beside it; the part fails only when its last attempt does. An
attempt before the last ends as soon as its log shows a failure, and a part keeps its slot
through its attempts.

The sign-off already runs one bench run a core, so parts of every run on the
machine share one pool of slots, one a core: a part takes a slot (a locked
file under build/part_slots) before its ngspice starts and frees it when it
ends, also when it is killed.
"""

import argparse
import fcntl
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor

PART_LINE = re.compile(r"^\.param\s+part\s*=\s*0\s*$", re.IGNORECASE)
ATTEMPT_LINE = re.compile(r"^\.param\s+attempt\s*=\s*0\s*$", re.IGNORECASE)
TROUBLE = re.compile(r"^\s*(error|fatal)|simulation interrupted|timestep too small|mismatched|"
                     r"no simulations run|can not be reused|could not find", re.IGNORECASE)
CPU = re.compile(r"^Total analysis time \(seconds\) = ([-+0-9.eE]+)")


SLOT_FOLDER = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "build", "part_slots")


class PartError(Exception):
    pass


def slot_count():
    """Slots of the machine's pool: MAHSI_PART_SLOTS, else one a core."""
    value = os.environ.get("MAHSI_PART_SLOTS", "")
    if value:
        if not value.isdigit() or int(value) < 1:
            raise PartError(f"MAHSI_PART_SLOTS must be a whole number of 1 or more, not {value!r}")
        return int(value)
    return os.cpu_count() or 1


def take_slot(count, folder=SLOT_FOLDER, wait=0.2):
    """Lock one free slot file and return its open handle; closing it frees the slot."""
    os.makedirs(folder, exist_ok=True)

    # Wait in the kernel for the queue lock, so that only its holder polls the
    # slots. Parts that all polled raced for each freed slot, and one part of a
    # bench starved until sign-off timed the bench out.
    with open(os.path.join(folder, "queue"), "a") as queue:
        fcntl.flock(queue, fcntl.LOCK_EX)
        while True:
            for number in range(count):
                handle = open(os.path.join(folder, f"slot{number}"), "a")
                try:
                    fcntl.flock(handle, fcntl.LOCK_EX | fcntl.LOCK_NB)
                    return handle
                except BlockingIOError:
                    handle.close()
            time.sleep(wait)


def part_decks(text, count):
    """Return the text of parts 1 .. count of a deck."""
    lines = text.splitlines()
    places = [i for i, line in enumerate(lines) if PART_LINE.match(line)]
    if len(places) != 1:
        raise PartError(f"the deck needs exactly one line '.param part=0', it has {len(places)}")
    parts = []
    for number in range(1, count + 1):
        copy = list(lines)
        copy[places[0]] = f".param part={number}"
        parts.append("\n".join(copy) + "\n")
    return parts


def check_log(text):
    """Lines of a child's log that show a failure, and the analysis seconds that it prints."""
    trouble = [line.strip() for line in text.splitlines() if TROUBLE.search(line)]
    seconds = sum(float(match.group(1)) for match in map(CPU.match, text.splitlines()) if match)
    return trouble, seconds


def attempt_deck(part, attempt):
    """Return a part's deck with its attempt number in place of '.param attempt=0'."""
    lines = part.splitlines()
    places = [i for i, line in enumerate(lines) if ATTEMPT_LINE.match(line)]
    if len(places) != 1:
        raise PartError(f"a deck run with attempts needs exactly one line '.param attempt=0', it has {len(places)}")
    lines[places[0]] = f".param attempt={attempt}"
    return "\n".join(lines) + "\n"


def run_child(simulator, part_deck, folder, part_log, stop_on_trouble, poll=1.0):
    """Run one ngspice child into its log; return its exit code, CPU seconds and whether it was stopped.

    With stop_on_trouble the log is read as it grows, and a child whose log shows a
    failure is ended at once: its attempt has failed already, and a stopped transient
    operating point costs as long again in the deck's next analysis.
    """
    with open(part_log, "w") as log:
        child = subprocess.Popen([simulator, "-b", part_deck], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    stopped = False
    read = 0
    while True:
        pid, status, usage = os.wait4(child.pid, os.WNOHANG)
        if pid:
            break
        if stop_on_trouble:
            with open(part_log, "rb") as log:
                log.seek(read)
                grown = log.read()
            complete = grown[:grown.rfind(b"\n") + 1]
            read += len(complete)
            if check_log(complete.decode(errors="replace"))[0]:
                child.kill()
                stopped = True
                pid, status, usage = os.wait4(child.pid, 0)
                break
        time.sleep(poll)
    child.returncode = os.waitstatus_to_exitcode(status)
    return child.returncode, usage.ru_utime + usage.ru_stime, stopped


def run_part(folder, name, number, count, part, simulator, slots, attempts=1):
    part_deck = os.path.join(folder, f"{name}_part{number}.sp")
    part_log = os.path.join(folder, f"{name}_part{number}.log")
    total = 0.0
    print(f"part {number} of {count}: waiting for a slot", flush=True)

    # A part keeps its slot through its attempts, so a retry does not queue again
    # behind the parts of other runs.
    with take_slot(slots):
        for attempt in range(attempts):
            with open(part_deck, "w") as handle:
                handle.write(part if attempts == 1 else attempt_deck(part, attempt))
            print(f"part {number} of {count}: running" + (f", attempt {attempt}" if attempts > 1 else ""), flush=True)
            last = attempt == attempts - 1
            code, child_seconds, stopped = run_child(simulator, part_deck, folder, part_log, not last)
            trouble, _ = check_log(open(part_log, errors="replace").read())
            # the child's own user and system time; ngspice's "Total analysis time" runs on
            # while the child waits for a core, so it overstates CPU on a shared machine
            total += child_seconds
            if code != 0 and not stopped:
                trouble.append(f"ngspice exited with {code}")
            if not trouble or last:
                break

            # Keep the failed attempt's log and run the next attempt. The reason stays in
            # that log, so the parent's log, which sign-off reads, holds no error line.
            kept = os.path.join(folder, f"{name}_part{number}_attempt{attempt}.log")
            os.replace(part_log, kept)
            print(f"part {number} of {count}: attempt {attempt} stopped after {child_seconds:.1f} s of CPU, "
                  f"see {os.path.basename(kept)}; running attempt {attempt + 1}", flush=True)
    print(f"part {number} of {count}: {'failed' if trouble else 'done'}, {total:.1f} s of CPU", flush=True)
    return trouble, total, part_log


def run_parts(deck, count, simulator="ngspice", jobs=None, attempts=1):
    folder = os.path.dirname(os.path.abspath(deck))
    name = os.path.splitext(os.path.basename(deck))[0]
    try:
        text = open(deck).read()
    except OSError as err:
        raise PartError(f"cannot read {deck}: {err}")

    # run the parts side by side, at most jobs at a time and one a free slot
    parts = part_decks(text, count)
    if attempts < 1:
        raise PartError(f"a part needs at least one attempt, not {attempts}")
    if attempts > 1:
        attempt_deck(parts[0], 0)
    slots = slot_count()
    with ThreadPoolExecutor(max_workers=count if jobs is None else max(1, jobs)) as pool:
        results = list(pool.map(lambda numbered: run_part(folder, name, numbered[0], count, numbered[1], simulator,
                                                          slots, attempts),
                                enumerate(parts, start=1)))

    # judge the parts in their order
    for number, (trouble, _, part_log) in enumerate(results, start=1):
        if trouble:
            raise PartError(f"part {number} of {count} failed, see {os.path.basename(part_log)}: " + "; ".join(trouble[:5]))
    print(f"all {count} parts: {sum(seconds for _, seconds, _ in results):.1f} s of CPU", flush=True)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("deck")
    parser.add_argument("count", type=int)
    parser.add_argument("--jobs", type=int, help="parts of this run at once (default: all, as slots allow)")
    parser.add_argument("--attempts", type=int, default=1,
                        help="runs of a failing part, each with the next '.param attempt' (default: 1)")
    args = parser.parse_args(argv)
    if args.count < 1:
        print("Error: the part count must be 1 or more", flush=True)
        return 2
    try:
        run_parts(args.deck, args.count, jobs=args.jobs, attempts=args.attempts)
    except PartError as err:
        print(f"Error: {err}", flush=True)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
