#!/usr/bin/env python3
import re
import sys
from pathlib import Path

KIT_PREFIX = "sky130_fd_pr__"


def problems(text, cell):
    lines = [line for line in text.splitlines() if line.strip()]
    found = []
    if not lines or lines[-1].split()[0].lower() not in (".end", ".ends"):
        found.append("does not end with .end or .ends")

    # join continuation lines
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        else:
            joined.append(line)

    defined = set()
    called = set()
    for line in joined:
        words = re.sub(r"'[^']*'", "0", line).split()
        head = words[0].lower()
        if head == ".subckt" and len(words) > 1:
            defined.add(words[1].lower())
        elif head.startswith("x"):
            model = [w for w in words[1:] if "=" not in w][-1].lower()
            called.add(model)
    opened = sum(1 for line in joined if line.split()[0].lower() == ".subckt")
    closed = sum(1 for line in joined if line.split()[0].lower() == ".ends")
    if opened != closed:
        found.append(f"has {opened} .subckt lines but {closed} .ends")
    if cell.lower() not in defined:
        found.append(f"holds no .subckt {cell}")
    for model in sorted(called - defined):
        if not model.startswith(KIT_PREFIX):
            found.append(f"calls {model}, which it does not define")
    return found


def main(paths):
    if not paths:
        print("usage: check_netlist.py NETLIST...", file=sys.stderr)
        return 2
    failed = False
    for path in map(Path, paths):
        if not path.is_file():
            print(f"{path}: missing", file=sys.stderr)
            failed = True
            continue
        for problem in problems(path.read_text(), path.stem):
            print(f"{path}: {problem}", file=sys.stderr)
            failed = True
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
