"""Mismatch left on for one group of devices, by giving every other kit device mm_ok=0."""

import os
import pathlib
import re
from dataclasses import dataclass

VARIABLE = "DIVOT_MISMATCH_GROUP"

# kit subcircuits whose mismatch libraries take mm_ok
BIPOLARS = frozenset({"npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t"})
MOS = frozenset({"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"})
RESISTORS = frozenset({"rhigh", "rppd", "rsil"})
OTHERS = frozenset({"cap_cmim", "cap_rfcmim", "sg13_hv_svaricap"})
KIT_DEVICES = BIPOLARS | MOS | RESISTORS | OTHERS

MM_OK = re.compile(r"\bmm_ok\s*=\s*\S+", re.IGNORECASE)


class GroupError(ValueError):
    pass


@dataclass(frozen=True)
class Part:
    """Kit devices of one kind in one of our cells, optionally only those whose name matches."""

    cell: str
    devices: frozenset
    names: str = ""

    def holds(self, cell, device, name):
        if cell != self.cell or device not in self.devices:
            return False
        return not self.names or re.fullmatch(self.names, name, re.IGNORECASE) is not None

    def __str__(self):
        return f"{'/'.join(sorted(self.devices))} in {self.cell}" + (f" named {self.names}" if self.names else "")


# Parts go by cell and device kind, so that they follow the schematics when units are added or
# renamed. The mirror's copies and their source resistors are picked by name (XM_A, XM_RADEG[3]),
# since M_AMP, M_BUF and their resistors sit in the same cell with the same devices.
GROUPS = {
    "npn": (Part("divot_core", BIPOLARS),),
    "mirror": (Part("divot_mirror", MOS, r"xm_[abo](_?\d+)?"),
               Part("divot_mirror", RESISTORS, r"xr[abo]deg(\[\d+\]|_\d+)?")),
    "amplifier": (Part("divot_core", MOS),),
    "resistors": (Part("divot_core", RESISTORS), Part("divot_ladder", RESISTORS)),
}


def statements(lines):
    """(first, last) line index of every statement, continuation lines included."""
    spans = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+"):
            if not spans:
                raise GroupError(f"line {index + 1}: continuation with nothing to continue")
            spans[-1][1] = index
        elif stripped and not stripped.startswith("*"):
            spans.append([index, index])
    return spans


def instance_device(words):
    """Device (subcircuit) name of an X line's words, lower case."""
    nodes_and_device = []
    for word in words[1:]:
        if "=" in word or word.lower() == "params:":
            break
        nodes_and_device.append(word)
    if not nodes_and_device:
        raise GroupError(f"instance {words[0]} has no subcircuit")
    return nodes_and_device[-1].lower()


def turn_off(line):
    """The line with mm_ok=0 set, ahead of any end-of-line comment."""
    if MM_OK.search(line):
        return MM_OK.sub("mm_ok=0", line)
    body, semicolon, comment = line.partition(";")
    return f"{body.rstrip()} mm_ok=0" + (f" {semicolon}{comment}" if semicolon else "")


def include_path(words, folder):
    path = pathlib.Path(os.path.expandvars(" ".join(words[1:]).strip("'\"")))
    return path if path.is_absolute() else folder / path


class Restriction:
    """Rewrites netlists for one group; copies of changed include files go to `out`."""

    def __init__(self, group, out):
        if group not in GROUPS:
            raise GroupError(f"unknown mismatch group {group!r}; known: {', '.join(GROUPS)}")
        self.group = group
        self.parts = GROUPS[group]
        self.out = pathlib.Path(out)
        self.on = {part: 0 for part in self.parts}
        self.off = 0
        self.copies = {}

    def text(self, text, folder, depth=0):
        lines = text.splitlines()
        cells = []
        for first, last in statements(lines):
            joined = " ".join(line.strip().lstrip("+") for line in lines[first:last + 1])
            words = re.sub(r"\s*=\s*", "=", joined.split(";")[0]).split()
            keyword = words[0].lower()
            if keyword == ".subckt":
                if len(words) < 2:
                    raise GroupError(f"line {first + 1}: .subckt without a name")
                cells.append(words[1].lower())
            elif keyword == ".ends":
                if not cells:
                    raise GroupError(f"line {first + 1}: .ends outside a subcircuit")
                cells.pop()
            elif keyword == ".include":
                lines[first] = f".include {self.include(include_path(words, folder), depth)}"
            elif keyword.startswith("x"):
                device = instance_device(words)
                if device not in KIT_DEVICES:
                    continue
                cell = cells[-1] if cells else ""
                holders = [part for part in self.parts if part.holds(cell, device, words[0])]
                if holders:
                    self.on[holders[0]] += 1
                else:
                    lines[last] = turn_off(lines[last])
                    self.off += 1
        if cells:
            raise GroupError(f"subcircuit {cells[-1]} has no .ends")
        return "\n".join(lines) + "\n"

    def include(self, path, depth):
        """The file to include in place of `path`: a rewritten copy, or itself if unchanged."""
        if depth > 8:
            raise GroupError(f"{path}: includes nested too deep")
        if path in self.copies:
            return self.copies[path]
        try:
            original = path.read_text()
        except OSError as error:
            raise GroupError(f"cannot read included file: {error}") from None
        rewritten = self.text(original, path.parent, depth + 1)
        target = path
        if rewritten.splitlines() != original.splitlines():
            target = self.out / f"mismatch_{len(self.copies)}_{path.name}"
            target.write_text(rewritten)
        self.copies[path] = target
        return target

    def check(self):
        missing = [str(part) for part, count in self.on.items() if count == 0]
        if missing:
            raise GroupError(f"group {self.group}: no instance of {', '.join(missing)}")


def restrict(group, deck, folder):
    """The deck's text with mismatch on for `group` alone, and the counts of devices on and off.

    Every included file that holds a device to turn off is copied into `folder`, rewritten.
    """
    restriction = Restriction(group, folder)
    text = restriction.text(deck, pathlib.Path(folder))
    restriction.check()
    return text, sum(restriction.on.values()), restriction.off
