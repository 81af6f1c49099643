"""MOS instances of a netlist by block, each one OSDI device that ngspice evaluates at every iteration."""

import argparse
import os
import re
import sys
from pathlib import Path

MOS = {"sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos"}
KIT = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
CELLS = KIT / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"
MODELS = KIT / "libs.tech" / "ngspice" / "models"


class NetlistError(ValueError):
    pass


def logical_lines(path):
    lines = []
    for raw in path.read_text(errors="replace").splitlines():
        text = re.split(r";|\s\$\s", raw, maxsplit=1)[0].rstrip()
        if not text.strip() or text.lstrip().startswith("*"):
            continue
        if text.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + text[1:]
        else:
            lines.append(text.strip())
    return lines


def kit_devices():
    names = set(MOS)
    for library in sorted(MODELS.glob("*.lib")):
        names.update(name.lower() for name in
                     re.findall(r"^\s*\.subckt\s+(\S+)", library.read_text(errors="replace"), re.M | re.I))
    return names


def instance_target(tokens):
    positional = []
    for token in tokens[1:]:
        if "=" in token or token.lower() == "params:":
            break
        positional.append(token)
    if len(positional) < 2:
        raise NetlistError(f"instance without nodes or subcircuit: {' '.join(tokens)}")
    return positional[-1].lower()


def read(path, definitions, seen, origin):
    path = Path(path).resolve()
    if path in seen:
        return
    if not path.is_file():
        raise NetlistError(f"{path}: no such file")
    seen.add(path)

    stack = []
    for line in logical_lines(path):
        tokens = line.split()
        keyword = tokens[0].lower()

        if keyword in (".include", ".inc"):
            name = line.split(None, 1)[1].strip().strip("'\"")
            target = path.parent / name
            if not target.is_file() and name == CELLS.name:
                target = CELLS
            read(target, definitions, seen, origin)
        elif keyword == ".subckt":
            if len(tokens) < 2:
                raise NetlistError(f"{path}: .subckt without a name")
            stack.append((tokens[1].lower(), []))
        elif keyword == ".ends":
            if not stack:
                raise NetlistError(f"{path}: .ends without .subckt")
            name, body = stack.pop()
            if name in definitions:
                raise NetlistError(f"{path}: {name} defined twice")
            definitions[name] = body
            origin[name] = path
        elif stack and keyword[0] == "x":
            stack[-1][1].append(instance_target(tokens))
        elif stack and keyword[0] == "m":
            stack[-1][1].append("m")
    if stack:
        raise NetlistError(f"{path}: {stack[-1][0]} has no .ends")


def load(paths, cells=CELLS):
    definitions, seen, origin = {}, set(), {}
    for path in paths:
        read(path, definitions, seen, origin)
    read(cells, definitions, seen, origin)
    blocks = {name for name, path in origin.items() if path != Path(cells).resolve()}
    return definitions, blocks


def own_count(name, definitions, blocks, kit, trail=()):
    if name in trail:
        raise NetlistError(f"{name} instantiates itself")
    count = 0
    for target in definitions[name]:
        if target == "m" or target in MOS:
            count += 1
        elif target in blocks:
            continue
        elif target in definitions:
            count += own_count(target, definitions, blocks, kit, trail + (name,))
        elif target not in kit:
            raise NetlistError(f"{name}: subcircuit {target} is not defined")
    return count


def by_block(paths, top, cells=CELLS):
    definitions, blocks = load(paths, cells)
    top = top.lower()
    if top not in blocks:
        raise NetlistError(f"{top} is not defined")
    kit = kit_devices()

    uses = {}

    def walk(name, times, trail=()):
        if name in trail:
            raise NetlistError(f"{name} instantiates itself")
        uses[name] = uses.get(name, 0) + times
        for target in definitions[name]:
            if target in blocks:
                walk(target, times, trail + (name,))

    walk(top, 1)
    return {name: (times, own_count(name, definitions, blocks, kit)) for name, times in uses.items()}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m scripts.mos_count")
    parser.add_argument("netlists", nargs="*", help="default: circuits/*.sp")
    parser.add_argument("--top", default="drift_trim")
    arguments = parser.parse_args(argv)
    paths = [Path(name) for name in arguments.netlists] or sorted(Path("circuits").glob("*.sp"))
    if not paths:
        print("no netlist given and none in circuits/", file=sys.stderr)
        return 2
    try:
        table = by_block(paths, arguments.top)
    except NetlistError as error:
        print(f"mos_count: {error}", file=sys.stderr)
        return 1

    total = 0
    print(f"{'block':<16}{'instances':>10}{'MOS each':>10}{'MOS':>8}")
    for name, (times, each) in sorted(table.items(), key=lambda item: -item[1][0] * item[1][1]):
        total += times * each
        print(f"{name:<16}{times:>10}{each:>10}{times * each:>8}")
    print(f"{'total':<16}{'':>10}{'':>10}{total:>8}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
