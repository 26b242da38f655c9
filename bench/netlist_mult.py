"""Give every kit device of an xschem netlist mult equal to its m, so that a mismatch run draws each array's
spread as from its own units.

The kit's models divide a device's mismatch by the square root of mult, while the kit's MIM symbol writes only MF
and m. Cells that the hand-written levels instance with m (the DCO's band bits and DAC units) get a parameter units,
which those levels set equal to their m, and their devices take mult = m * units.
"""

import re
import sys
from pathlib import Path

INSTANCED_WITH_M = {"dco_band_bit", "dco_dac_unit"}
KIT_DEVICE = re.compile(r"\bsky130_fd_pr__\w+", re.I)
MULTIPLIER = re.compile(r"(?<![\w.])m=(\d+)\b", re.I)
MULT = re.compile(r"(?<![\w.])mult=\S+", re.I)


def statements(lines):
    """Lines grouped into SPICE statements, each a list of its line and its continuation lines."""
    grouped = []
    for line in lines:
        if line.startswith("+") and grouped:
            grouped[-1].append(line)
        else:
            grouped.append([line])
    return grouped


def rewrite(text, cell):
    scaled = cell in INSTANCED_WITH_M
    out = []
    for statement in statements(text.splitlines()):
        first = statement[0]
        if first.lower().startswith(".subckt") and scaled and not re.search(r"\bunits=", first):
            statement[0] = first + " units=1"
        elif first[:1] in "xX" and KIT_DEVICE.search(first):
            joined = " ".join(statement)
            found = MULTIPLIER.findall(joined)
            if len(found) != 1:
                raise ValueError(f"{cell}: expected one m= on '{first.strip()}', found {len(found)}")
            mult = f"mult={{{found[0]}*units}}" if scaled else f"mult={found[0]}"
            if MULT.search(joined):
                statement = [MULT.sub(mult, line) for line in statement]
            else:
                statement[-1] = statement[-1] + " " + mult
        out += statement
    return "\n".join(out) + "\n"


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m bench.netlist_mult NETLIST", file=sys.stderr)
        return 2
    path = Path(argv[1])
    try:
        path.write_text(rewrite(path.read_text(), path.stem))
    except (OSError, ValueError) as error:
        print(f"netlist_mult: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
