"""Write the simulated netlist of the core from Magic's extraction."""

import re
import sys


RESISTORS = ("rhigh", "rppd", "rsil")
TRANSISTORS = ("sg13_lv_nmos", "sg13_lv_pmos")
JUNCTIONS = re.compile(r"\b(as|ad|ps|pd)=\S+", re.IGNORECASE)


def dummy(words):
    """An npn13G2 or a MOS with every terminal on one net, or a resistor with both ends on one.

    LVS drops these too. A shorted npn13G2 makes the operating point singular
    (doc/failures/extracted-dummies-operating-point.md).
    """
    if len(words) > 5 and words[5].lower() == "npn13g2":
        return len(set(words[1:4])) == 1
    if len(words) > 5 and words[5].lower() in TRANSISTORS:
        return len(set(words[1:5])) == 1
    if len(words) > 4 and words[4].lower() in RESISTORS:
        return words[1] == words[2]
    return False


def main(source, target):
    lines = open(source).read().splitlines()
    if not lines or not lines[0].startswith("* "):
        sys.exit(f"{source}: not an extracted netlist")
    out = [lines[0] + ", with selft=0 on every npn13G2, no shorted dummies and the model's junctions on"
                      " the drain dummies (layout/core_netlist.py)"]
    bipolars = dropped = mended = 0
    for line in lines[1:]:
        words = line.split()
        if words and words[0][0] in "Xx" and dummy(words):
            dropped += 1
            continue
        # A dummy gate with its drain and source on one net: Magic records one end of its diffusion
        # or none, and can hand the other the net's whole Metal1 area, so the kit's model computes
        # the junctions from w and ng instead, as it does in the schematic.
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() in TRANSISTORS and words[1] == words[3]:
            line = JUNCTIONS.sub(lambda match: match.group(1) + "=0", line)
            mended += 1
        # Magic gives an npn13G2 only its size, and the kit's default selft=1 adds a thermal node
        # that moves the operating point and slows transients about six times.
        if len(words) > 5 and words[0][0] in "Xx" and words[5].lower() == "npn13g2":
            if re.search(r"\bselft\s*=", line, re.IGNORECASE):
                sys.exit(f"{source}: an npn13G2 already sets selft: {line}")
            line += " selft=0"
            bipolars += 1
        out.append(line)
    if bipolars == 0:
        sys.exit(f"{source}: no npn13G2 found")
    open(target, "w").write("\n".join(out) + "\n")
    print(f"{target}: {bipolars} npn13G2 with selft=0, {dropped} dummies dropped, "
          f"{mended} drain dummies with the model's junctions")


if __name__ == "__main__":
    main(*sys.argv[1:])
