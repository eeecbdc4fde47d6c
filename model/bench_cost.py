"""Transistors and accepted time points of each bench of a sign-off run, counted from its decks and logs."""

import argparse
import re
import sys
from pathlib import Path

DECK_NAMES = ("run.sp", "deck.sp")
ACCEPTED = re.compile(r"^Accepted timepoints\s*=\s*(\d+)\s*$", re.MULTILINE)


class DeckError(ValueError):
    pass


def logical_lines(text):
    """Lines of a deck with continuations joined, comments and control blocks dropped."""
    lines, control = [], False
    for raw in text.splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        lowered = line.lower()
        if lowered.startswith(".control"):
            control = True
            continue
        if lowered.startswith(".endc"):
            control = False
            continue
        if control:
            continue
        if line.startswith("+"):
            if not lines:
                raise DeckError("a continuation line opens the deck")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def read_deck(path, seen=None):
    """Logical lines of a deck and of every file it includes, in order."""
    path = Path(path)
    seen = set() if seen is None else seen
    if not path.is_file():
        raise DeckError(f"no deck at {path}")
    if path.resolve() in seen:
        return []
    seen.add(path.resolve())
    lines = []
    for line in logical_lines(path.read_text(errors="replace")):
        words = line.split()
        if words[0].lower() in (".include", ".inc"):
            if len(words) < 2:
                raise DeckError(f"{path}: an include names no file")
            target = Path(words[1].strip("\"'"))
            lines += read_deck(target if target.is_absolute() else path.parent / target, seen)
        else:
            lines.append(line)
    return lines


def subcircuit_of(words):
    """The subcircuit an instance line calls: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if len(names) < 2:
        raise DeckError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def transistors(path):
    """Transistors in a deck, every subcircuit instance expanded."""
    bodies, top, current = {}, [], None
    for line in read_deck(path):
        words = line.split()
        keyword = words[0].lower()
        if keyword == ".subckt":
            if current is not None:
                raise DeckError(f"subcircuit {words[1]} opens inside {current}")
            current = words[1].lower()
            bodies[current] = []
        elif keyword == ".ends":
            if current is None:
                raise DeckError(".ends without a subcircuit")
            current = None
        elif keyword[0] in "mnx":
            (top if current is None else bodies[current]).append(words)
    if current is not None:
        raise DeckError(f"subcircuit {current} is never closed")

    counted = {}

    def count(lines, stack=()):
        total = 0
        for words in lines:
            if words[0][0].lower() != "x":
                total += 1
                continue
            name = subcircuit_of(words)
            if name not in bodies:
                raise DeckError(f"instance {words[0]} calls {name}, which the deck does not define")
            if name in stack:
                raise DeckError(f"subcircuit {name} calls itself")
            if name not in counted:
                counted[name] = count(bodies[name], stack + (name,))
            total += counted[name]
        return total

    return count(top)


def accepted_points(text):
    """Accepted time points that ngspice's rusage printed in a log, summed over its runs."""
    return sum(int(value) for value in ACCEPTED.findall(text))


def bench_counts(folder):
    """Largest deck's transistors and the accepted time points of every run below a bench's folder."""
    folder = Path(folder)
    decks = sorted(path for name in DECK_NAMES for path in folder.rglob(name))
    largest = max((transistors(deck) for deck in decks), default=None)
    texts = [log.read_text(errors="replace") for log in sorted(folder.rglob("run.log"))]
    return {"decks": len(decks), "largest_deck_transistors": largest,
            "accepted_points": sum(accepted_points(text) for text in texts),
            "logs_with_points": sum(1 for text in texts if ACCEPTED.search(text))}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("spec", type=Path, help="the spec folder of a sign-off run (build/signoff/NAME/spec)")
    args = parser.parse_args(argv)
    benches = sorted(path for path in args.spec.iterdir() if path.is_dir())
    if not benches:
        raise DeckError(f"no bench folder below {args.spec}")
    print("| Bench | Decks | Largest deck's transistors | Accepted time points | Logs with points |")
    print("|---|---|---|---|---|")
    for bench in benches:
        counts = bench_counts(bench)
        largest = counts["largest_deck_transistors"]
        print(f"| {bench.name} | {counts['decks']} | {'no deck' if largest is None else largest} |"
              f" {counts['accepted_points']} | {counts['logs_with_points']} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
