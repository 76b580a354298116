#!/usr/bin/env python3
import re
import sys

ESTIMATED = re.compile(r"\b(mlrst|pre|excb|saen)\d+\b")


# the simulated level carries estimated control-line and replica-output wires between the
# amplifiers; the layout check needs the circuit as drawn, without them
def strip(text):
    text = re.sub(r"\n\+", " ", text)
    kept = ["* sa_array as drawn, written by tools/lvs_netlist.py from netlist/sa_array.sp; do not edit"]
    inside = False
    for line in text.splitlines():
        words = line.split()
        if not words or line.startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt" and words[1] == "sa_array":
            inside = True
        if inside and keyword[0] in "rc":
            continue
        line = ESTIMATED.sub(lambda match: match.group(1).upper(), line)
        kept.append(line.replace("sout16", "REPLICA"))
        if keyword == ".ends":
            inside = False
    if not any(line.startswith(".subckt sa_array") for line in kept):
        raise SystemExit("lvs_netlist: no sa_array subcircuit in the input")
    return "\n".join(kept) + "\n"


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: lvs_netlist.py netlist/sa_array.sp OUTPUT")
    with open(argv[1]) as source:
        text = strip(source.read())
    with open(argv[2], "w") as target:
        target.write(text)


if __name__ == "__main__":
    main(sys.argv)
