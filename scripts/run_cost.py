#!/usr/bin/env python3
"""Simulation cost of a signoff run folder: model instances of each deck's flattened netlist and
the time of each ngspice run, for the design notes.

A deck's time is taken from its folder: from the deck (run.sp, or each deck that a command bench
writes) to the last file of the same name that the run wrote. ngspice runs on one thread here, so
on a machine with a free core for every run that time is also its CPU time. A command bench's
minutes are the sum over its decks.
"""
import argparse
import collections
import re
import sys
from pathlib import Path

INCLUDE = re.compile(r"^\s*\.include\s+(\S+)", re.IGNORECASE)
KIT_DEVICE = re.compile(r"^sky130_fd_pr__\w+$")


def logical_lines(path, seen=None):
    """Lines of a SPICE file with its continuations joined and its own includes read in place."""
    seen = set() if seen is None else seen
    path = Path(path).resolve()
    if path in seen:
        return
    seen.add(path)
    try:
        text = path.read_text(errors="replace")
    except OSError as error:
        raise LookupError(f"{error}") from None
    joined = []
    for line in text.splitlines():
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)
    for line in joined:
        match = INCLUDE.match(line)
        if match:
            target = Path(match.group(1).strip("'\""))
            target = target if target.is_absolute() else path.parent / target
            # the kit's model files define no instances and are not read
            if "libs.tech" in str(target):
                continue
            yield from logical_lines(target, seen)
        else:
            yield line


def parse(lines):
    """Subcircuit bodies by name and the top level's instance lines."""
    subcircuits, top, current = {}, [], None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            subcircuits[current] = []
        elif keyword == ".ends":
            current = None
        elif keyword.startswith("x"):
            (subcircuits[current] if current else top).append(words)
    return subcircuits, top


def master(words, subcircuits):
    """The subcircuit or kit device that an instance line names (the last word before its parameters)."""
    names = [word for word in words[1:] if "=" not in word]
    for word in reversed(names):
        if word.lower() in subcircuits or KIT_DEVICE.match(word):
            return word.lower()
    return None


def count(instances, subcircuits, stack=()):
    """Kit device instances under a list of instance lines, flattened."""
    found = collections.Counter()
    for words in instances:
        name = master(words, subcircuits)
        if name is None:
            sys.exit(f"run_cost: no subcircuit or kit device in '{' '.join(words)[:80]}'")
        if name in subcircuits:
            if name in stack:
                sys.exit(f"run_cost: {name} instantiates itself")
            found.update(count(subcircuits[name], subcircuits, stack + (name,)))
        else:
            found[name] += 1
    return found


def deck_instances(deck):
    subcircuits, top = parse(logical_lines(deck))
    return count(top, subcircuits)


def deck_seconds(deck):
    """From a deck to the newest file of its stem beside it."""
    outputs = [path for path in deck.parent.iterdir() if path.is_file()
               and (deck.name == "run.sp" or path.name.startswith(deck.stem + "."))]
    return max(path.stat().st_mtime for path in outputs) - deck.stat().st_mtime


def runs(spec):
    """(bench, corner or sample, decks) of every run folder under a spec folder."""
    found = []
    for marker in sorted(spec.glob("**/run.sp")) + sorted(spec.glob("**/command.log.cmd")):
        folder = marker.parent
        parts = folder.relative_to(spec).parts
        if marker.name == "run.sp":
            decks = [marker]
        else:
            decks = sorted(path for path in folder.glob("**/*.sp") if path.name != "run.sp")
        found.append((parts[0], "/".join(parts[1:]), decks))
    return found


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("spec", help="the spec folder of a signoff run, which holds BENCH/CORNER/")
    args = parser.parse_args()
    spec = Path(args.spec)
    found = runs(spec)
    if not found:
        sys.exit(f"run_cost: no run.sp or command bench under {spec}")
    print("| Bench | Corner or sample | Decks | MOS | All kit devices | Minutes |")
    print("|---|---|---|---|---|---|")
    totals = collections.Counter()
    for bench, rest, decks in found:
        # a fault run's decks include files from a copy of the project that is gone by now
        try:
            counts = [deck_instances(deck) for deck in decks[:1] + decks[-1:]]
            devices = max(counts, key=lambda c: sum(c.values()), default=collections.Counter())
            mos = str(sum(n for name, n in devices.items() if "fet" in name))
            every = str(sum(devices.values()))
        except LookupError as error:
            mos = every = "not counted"
            print(f"run_cost: {bench} {rest}: {error}", file=sys.stderr)
        seconds = sum(deck_seconds(deck) for deck in decks)
        totals[bench] += seconds
        print(f"| {bench} | {rest} | {len(decks)} | {mos} | {every} | {seconds / 60:.1f} |")
    print()
    print("| Bench | Minutes, all runs |")
    print("|---|---|")
    for bench, seconds in sorted(totals.items()):
        print(f"| {bench} | {seconds / 60:.1f} |")
    print(f"| all | {sum(totals.values()) / 60:.1f} |")


if __name__ == "__main__":
    main()
