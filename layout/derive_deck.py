"""Copy the kit's Magic deck with the MIM plane moved between metal3 and metal4.

The stock extract section places cap1 after metal5, so the MIM top plate never
shields metal4 from metal3, and every MIM gains a metal4-to-metal3 overlap that
the kit's MIM model already holds. Nothing but the plane order is changed.
"""

import re
import sys
from pathlib import Path

PLANE = re.compile(r"^(\s*planeorder\s+)(\S+)(\s+)(\d+)(\s*)$")


def derive(text: str) -> str:
    lines = text.splitlines(keepends=True)
    found = {}
    for index, line in enumerate(lines):
        match = PLANE.match(line.rstrip("\n"))
        if match:
            name = match[2]
            if name in found:
                raise SystemExit(f"the deck gives plane {name} twice in its plane order")
            found[name] = (index, int(match[4]))
    for name in ("metal3", "metal4", "cap1"):
        if name not in found:
            raise SystemExit(f"the deck's plane order has no {name}")

    order = [name for name, _ in sorted(found.items(), key=lambda item: item[1][1])]
    if sorted(number for _, number in found.values()) != list(range(len(order))):
        raise SystemExit("the deck's plane order is not numbered 0, 1, 2 and so on")
    order.remove("cap1")
    order.insert(order.index("metal3") + 1, "cap1")

    for number, name in enumerate(order):
        index = found[name][0]
        newline = "\n" if lines[index].endswith("\n") else ""
        match = PLANE.match(lines[index].rstrip("\n"))
        lines[index] = f"{match[1]}{name}{match[3]}{number}{match[5]}{newline}"
    return "".join(lines)


def main() -> int:
    if len(sys.argv) != 3:
        print("usage: derive_deck.py KIT_DECK DERIVED_DECK", file=sys.stderr)
        return 2
    source, target = map(Path, sys.argv[1:])
    if not source.is_file():
        print(f"no Magic deck at {source}; check PDK_ROOT", file=sys.stderr)
        return 1
    text = derive(source.read_text())

    # written under another name first, so that a reader never finds half a deck
    target.parent.mkdir(parents=True, exist_ok=True)
    partial = target.with_name(target.name + ".part")
    partial.write_text(text)
    partial.replace(target)
    return 0


if __name__ == "__main__":
    sys.exit(main())
