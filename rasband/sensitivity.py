import argparse
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

from rasband.measure import figure_lines

# threshold spread per square root of gate area, read from 40 single devices of
# each type in one mismatch sample at tt, in weak and moderate inversion
AVT_MV_UM = {"nfet": 2.7, "pfet": 4.8}

# the kit's res_high_po mismatch: body per square root of area, head per
# square root of width, and the head's sheet value
BODY_PCT_UM = 2.06
HEAD_PCT_UM = 6.3
HEAD_OHM_UM = 345.8
SHEET_OHM = 325.0

TEMPERATURES = (-40, 27, 85)
LOADS = (
    "va{k} oa{k} la{k} 0",
    "xla{k} la{k} la{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58",
    "vb{k} ob{k} lr{k} 0",
    "xrb{k} lr{k} lb{k} 0 sky130_fd_pr__res_high_po w=1.41 l=11.8",
    "xlb{k} lb{k} lb{k} 0 0 sky130_fd_pr__nfet_01v8 w=4 l=0.15 as=1.16 ad=1.16 ps=8.58 pd=8.58",
)
TIMEOUT = 1800


class SensitivityError(Exception):
    pass


@dataclass
class Group:
    name: str
    first: str
    units: int

    @property
    def kind(self) -> str:
        for kind in ("nfet", "pfet", "res_high_po"):
            if kind in self.first:
                return kind
        return "other"

    def size(self) -> tuple[float, float]:
        found = dict(re.findall(r"\b([wl])=([0-9.eE+-]+)", self.first))
        try:
            return float(found["w"]), float(found["l"])
        except KeyError:
            raise SensitivityError(f"{self.name}: no w and l in '{self.first}'") from None

    def unit_sigma(self) -> float:
        """One unit's spread, in mV of threshold or in percent of resistance."""
        width, length = self.size()
        if self.kind in AVT_MV_UM:
            return AVT_MV_UM[self.kind] / math.sqrt(width * length)
        head = HEAD_OHM_UM / width
        body = SHEET_OHM * length / width
        head_share = head / (head + body)
        return math.hypot(BODY_PCT_UM / math.sqrt(width * length), HEAD_PCT_UM / math.sqrt(width) * head_share)


def subcircuit(netlist: str, name: str) -> tuple[str, list[str]]:
    found = re.search(rf"^\.subckt {name} (.*?)$\n(.*?)^\.ends", netlist, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not found:
        raise SensitivityError(f"no subcircuit {name} in the netlist")
    return found.group(1).strip(), [line for line in found.group(2).splitlines() if line.strip() and not line.startswith("*")]


def groups(devices: list[str]) -> list[Group]:
    """Units named NAME_N form one group; every unit draws its own mismatch."""
    found: dict[str, Group] = {}
    for line in devices:
        instance = line.split()[0]
        name = re.sub(r"_\d+$", "", instance)
        if name in found:
            found[name].units += 1
        else:
            found[name] = Group(name, line, 1)
    return [group for group in found.values() if group.kind != "other"]


def perturbed(devices: list[str], group: Group) -> list[str]:
    """The group's first unit with 1 mV in series with its gate, or 1 % more body."""
    lines = []
    for line in devices:
        if line is not group.first:
            lines.append(line)
        elif group.kind == "res_high_po":
            lines.append(re.sub(r"\bl=([0-9.eE+-]+)", lambda match: f"l={float(match.group(1)) * 1.01:.6g}", line))
        else:
            fields = line.split()
            gate = fields[2]
            fields[2] = f"{gate}_offset"
            lines.append(" ".join(fields))
            lines.append(f"voffset {gate}_offset {gate} dc 1m")
    return lines


def deck(header: Path, ports: str, devices: list[str], found: list[Group]) -> str:
    variants = [devices] + [perturbed(devices, group) for group in found]
    lines = ["rasband bias sensitivity", f".include {header}", ".options method=gear"]
    for k, body in enumerate(variants):
        lines += [f".subckt variant{k} {ports}", *body, ".ends"]
        lines.append(f"xb{k} vdd 0 oa{k} ob{k} variant{k}")
        lines += [line.format(k=k) for line in LOADS]
    lines.append("vs vdd 0 pwl(0 0 1u {vdd})")
    lines += [".control", "set num_threads=1", f"foreach celsius {' '.join(str(t) for t in TEMPERATURES)}",
              "  reset", "  option temp=$celsius", "  tran 10n 20u 0 10n"]
    for k in range(len(variants)):
        lines.append(f"  meas tran current{k} avg i(va{k}) from=18u to=20u")
        lines.append(f'  echo "sensitivity $celsius {k} $&current{k}"')
    lines += ["end", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def currents(log: str, count: int, where: Path) -> dict[tuple[int, int], float]:
    found = {}
    for celsius, k, value in re.findall(r"^sensitivity (-?\d+) (\d+) (\S+)$", log, re.MULTILINE):
        try:
            found[(int(celsius), int(k))] = float(value)
        except ValueError:
            raise SensitivityError(f"{where}: unparsed current '{value}' of variant {k} at {celsius} C") from None
    missing = [(t, k) for t in TEMPERATURES for k in range(count) if (t, k) not in found]
    if missing:
        raise SensitivityError(f"{where}: no current of variant {missing[0][1]} at {missing[0][0]} C")
    if any(found[(t, 0)] <= 0 for t in TEMPERATURES):
        raise SensitivityError(f"{where}: iref_a of the nominal bias is not positive")
    return found


def shares(found: list[Group], current: dict[tuple[int, int], float]) -> list[tuple[str, float, float, float]]:
    """Each group's part of the spread of iref_a at 27 C and -40 C and of its 85 over -40 C ratio, in percent."""
    nominal_ratio = current[(85, 0)] / current[(-40, 0)]
    result = []
    for k, group in enumerate(found, start=1):
        weight = group.unit_sigma() * math.sqrt(group.units)
        room = 100 * (current[(27, k)] / current[(27, 0)] - 1) * weight
        cold = 100 * (current[(-40, k)] / current[(-40, 0)] - 1) * weight
        ratio = 100 * ((current[(85, k)] / current[(-40, k)]) / nominal_ratio - 1) * weight
        result.append((group.name, room, cold, ratio))
    return result


def figures(parts: list[tuple[str, float, float, float]]) -> list[tuple[str, float]]:
    lines = []
    for name, room, cold, ratio in sorted(parts, key=lambda part: -abs(part[1])):
        lines.append((f"{name}_level_pct", room))
        lines.append((f"{name}_ratio_pct", ratio))
    lines.append(("level_pct", math.sqrt(sum(part[1] ** 2 for part in parts))))
    lines.append(("level_m40_pct", math.sqrt(sum(part[2] ** 2 for part in parts))))
    lines.append(("ratio_pct", math.sqrt(sum(part[3] ** 2 for part in parts))))
    return lines


def run(folder: Path, header: Path, netlist: Path) -> list[tuple[str, float]]:
    ports, devices = subcircuit(netlist.read_text(), "rasband_bias")
    # Magic renames every device of an extraction, which leaves no group to offset
    if any(re.fullmatch(r"X\d+", line.split()[0]) for line in devices):
        raise SensitivityError(f"{netlist} is the extracted block, whose devices lost their names; "
                               "run the bench with --schematic")
    found = groups(devices)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sensitivity.spice"
    path.write_text(deck(header, ports, devices, found))
    try:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True, timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise SensitivityError(f"{path}: ngspice ran past {TIMEOUT} s") from None
    log = result.stdout + result.stderr
    (folder / "sensitivity.log").write_text(log)
    if result.returncode != 0 or re.search(r"\berror\b", log, re.IGNORECASE):
        raise SensitivityError(f"{path} failed, see {folder / 'sensitivity.log'}")
    return figures(shares(found, currents(log, len(found) + 1, path)))


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(
        prog="python3 -m rasband.sensitivity",
        description=(
            "Offsets each device group of rasband_bias by one unit's spread and prints each group's part "
            "of the spread of iref_a and of its 85 over -40 C ratio, and their root sums. Run by signoff "
            "as a command bench, which sets SIGNOFF_DIR, SIGNOFF_HEADER and SIGNOFF_NETLIST."
        ),
    )
    parser.parse_args(argv)
    try:
        folder, header, netlist = (Path(os.environ[f"SIGNOFF_{key}"]) for key in ("DIR", "HEADER", "NETLIST"))
    except KeyError as missing:
        print(f"rasband.sensitivity: {missing.args[0]} is not set; run this through signoff", file=sys.stderr)
        return 1
    try:
        lines = figure_lines(run(folder, header, netlist))
    except (SensitivityError, OSError) as error:
        print(f"rasband.sensitivity: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines))
    return 0


if __name__ == "__main__":
    sys.exit(main())
