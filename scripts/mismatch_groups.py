#!/usr/bin/env python3
"""Netlists with mismatch on one device group"""

import argparse
import json
import re
import sys
import tomllib
from pathlib import Path

from merge_fingers import MergeError, number

KIT_DEVICE = re.compile(r"sg13_(?:lv|hv)_(?:n|p)mos|cap_cmim|cap_rfcmim|rppd|rhigh|rsil", re.IGNORECASE)
MOS = re.compile(r"sg13_\w+_(?:n|p)mos", re.IGNORECASE)

# The input OTA is the ota block of instance xota_in. Its copy gets its own name,
# so the block ota that stays behind is the feedback OTA alone.
SPLIT_BLOCK, SPLIT_INSTANCE, SPLIT_COPY = "ota", "xota_in", "ota_in"

# device groups: (block, instance names)
GROUPS = {
    "input_ota": [("ota_in", r".*")],
    "j_path": [("mocd", r"XM10[12]"), ("output_mirror", r"XMJ(?:B|C|P|PC|RB|RC)")],
    "feedback_pmos": [("feedback_cell", r"XM[MKO]")],
    "output_mirror": [("output_mirror", r"XM(?:PDI|NDI|C|BT|BTC|BA|BB|SA|SB|FA|FB|MA|MB|PG)|XC1")],
    "mocd": [("mocd", r"XM(?:[1-9]\d?|100)|XM[PN](?:KEEP|LOSS|HI)\w*")],
    "bias": [("vb_generator", r".*")],
    "feedback_ota": [("ota", r".*")],
    "rest": [("input_cell", r".*"), ("phase_generator", r".*"), ("logic_supply", r".*"),
             ("feedback_cell", r"XMC[MK]|XMB[MK][12]|XMR[SD]?|XMPU|XM[PN][IH]\d*|X[SDCR]\w+")],
}
ALL = "all"


class GroupError(Exception):
    pass


class Device:
    def __init__(self, name, nodes, model, params, last_line):
        self.name, self.nodes, self.model, self.params, self.last_line = name, nodes, model, params, last_line

    def size(self, key):
        try:
            return number(self.params.get(key, "0")) * number(self.params.get("m", "1"))
        except MergeError as error:
            raise GroupError(f"{self.name}: {error}") from None

    def signature(self):
        """What a device keeps through extraction and the finger merge: its model, nets and length."""
        nodes = [node.lower() for node in self.nodes]
        length = round(number(self.params.get("l", "0")) * 1e9, 1)
        if MOS.fullmatch(self.model):
            drain, gate, source, bulk = nodes
            return (self.model.lower(), gate, bulk, frozenset((drain, source)), length)
        width = round(number(self.params.get("w", "0")) * 1e9, 1)
        return (self.model.lower(), frozenset(nodes[:2]), tuple(nodes[2:]), length, width)


class Netlist:
    """A SPICE file of one or more subcircuits, with the kit devices of each."""

    def __init__(self, text, path="netlist"):
        self.path, self.lines, self.blocks = path, text.splitlines(), {}
        block, logical = None, []
        for index, line in enumerate(self.lines + [""]):
            if logical and not line.startswith("+"):
                self._read(block, logical)
                logical = []
            words = line.split()
            if words[:1] and words[0].lower() == ".subckt":
                block = words[1]
                self.blocks[block] = []
            elif words[:1] and words[0].lower() == ".ends":
                block = None
            elif block and words and words[0][0] in "xX":
                logical = [(index, line)]
            elif logical and line.startswith("+"):
                logical.append((index, line))

    def _read(self, block, logical):
        words = " ".join(line.lstrip("+") for _, line in logical).split()
        fields = [word for word in words if "=" not in word]
        params = dict(word.split("=", 1) for word in words if "=" in word)
        if KIT_DEVICE.fullmatch(fields[-1]):
            self.blocks[block].append(Device(fields[0], fields[1:-1], fields[-1], params, logical[-1][0]))

    def silenced(self, groups, keep):
        """The text with mm_ok=0 on every kit device whose group is not keep.

        A device with mm_ok=0 draws no random number, so the devices that keep their
        mismatch see other draws than in the run with every group on. Compare groups
        by their spread, never sample by sample.
        """
        lines = list(self.lines)
        for block, devices in self.blocks.items():
            for device in devices:
                if keep != ALL and groups[block][device.name] != keep:
                    line = re.sub(r"\s+mm_ok\s*=\s*\S+", "", lines[device.last_line])
                    lines[device.last_line] = line.rstrip() + " mm_ok=0"
        return "\n".join(lines) + "\n"

    def renamed(self, old, new):
        text = "\n".join(self.lines) + "\n"
        return re.sub(rf"(?im)^(\.(?:subckt|ends)[ \t]+){re.escape(old)}\b", rf"\g<1>{new}", text)


def in_filter(netlist, cells):
    """Whether a netlist holds a block of the configuration's cells (every netlist when none are listed)."""
    return not cells or bool(set(cells) & set(netlist.blocks))


def group_of(block, name, rules=GROUPS):
    found = [group for group, entries in rules.items()
             for rule_block, pattern in entries if rule_block == block and re.fullmatch(pattern, name, re.IGNORECASE)]
    if not found:
        raise GroupError(f"{block} {name} is in no group")
    if len(found) > 1:
        raise GroupError(f"{block} {name} is in the groups {' and '.join(found)}")
    return found[0]


def schematic_groups(netlist, rules=GROUPS):
    """{block: {instance: group}} of a schematic netlist."""
    return {block: {device.name: group_of(block, device.name, rules) for device in devices}
            for block, devices in netlist.blocks.items()}


def extracted_groups(extracted, schematic, rules=GROUPS):
    """{block: {instance: group}} of an extracted netlist, each device found in the schematic by its nets and length."""
    result = {}
    for block, devices in extracted.blocks.items():
        if block not in schematic.blocks:
            raise GroupError(f"{extracted.path}: no schematic of {block}")
        drawn = {}
        for device in schematic.blocks[block]:
            drawn.setdefault(device.signature(), []).append(device)
        result[block] = {}
        for device in devices:
            matches = drawn.get(device.signature())
            if not matches:
                raise GroupError(f"{extracted.path}: {block} {device.name} {' '.join(device.nodes)} matches no schematic device")
            groups = {group_of(block, match.name, rules) for match in matches}
            if len(groups) > 1:
                raise GroupError(f"{extracted.path}: {block} {device.name} merges devices of the groups {' and '.join(sorted(groups))}")
            width = sum(match.size("w") for match in matches)
            if MOS.fullmatch(device.model) and abs(device.size("w") - width) > 0.01 * width:
                raise GroupError(f"{extracted.path}: {block} {device.name} is {device.size('w') * 1e6:.4g} um wide, "
                                 f"its schematic devices {width * 1e6:.4g} um")
            result[block][device.name] = groups.pop()
    return result


def split_wiring(text, block=SPLIT_BLOCK, instance=SPLIT_INSTANCE, copy=SPLIT_COPY):
    """The top-level wiring with one instance moved onto its own copy of the block."""
    pattern = rf"(?im)^({re.escape(instance)}\b.*[ \t]){re.escape(block)}([ \t]*)$"
    result, count = re.subn(pattern, rf"\g<1>{copy}\g<2>", text)
    if count != 1:
        raise GroupError(f"the wiring has {count} instances {instance} of {block}, not one")
    return result


def outside_includes(text, folder, copied):
    """The text with every include of a file that is not copied along made absolute."""

    def absolute(match):
        name = match[2]
        if Path(name).is_absolute() or "$" in name or name in copied:
            return match[0]
        return match[1] + str((folder / name).resolve())

    return re.sub(r"(?im)^(\.include[ \t]+)(\S+)", absolute, text)


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(map(toml_value, value)) + "]"
    return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"


def toml_text(settings):
    plain = [f"{key} = {toml_value(value)}" for key, value in settings.items() if not isinstance(value, (dict, list)) or
             isinstance(value, list) and not all(isinstance(item, dict) for item in value)]
    lines = plain + [""]
    for key, value in settings.items():
        if isinstance(value, dict):
            lines += [f"[{key}]", *(f"{name} = {toml_value(item)}" for name, item in value.items()), ""]
    for key, value in settings.items():
        if isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                lines += [f"[[{key}]]", *(f"{name} = {toml_value(entry)}" for name, entry in item.items()), ""]
    return "\n".join(lines)


def scratch_config(settings, folder, decks):
    """The configuration with every cell read from folder and every wired deck from its copy."""
    settings = json.loads(json.dumps(settings))
    library = settings["library"]
    library["cells"] = [*library["cells"], SPLIT_COPY]
    library["schematic"] = f"{folder}/netlist/{{cell}}.spice"
    entries = []
    for cell in settings.get("cell", []):
        if "extracted" in cell:
            cell = {"name": cell["name"], "netlist": f"{folder}/extracted/{Path(cell['extracted']).name}"}
            if cell["name"] == SPLIT_BLOCK:
                entries.append({"name": SPLIT_COPY, "netlist": f"{folder}/extracted/{SPLIT_COPY}_merged.spice"})
        entries.append(cell)
    settings["cell"] = entries

    # drop the planted faults, whose patches name the committed files
    settings.pop("fault", None)
    for bench in settings.get("bench", []):
        if bench.get("deck") in decks:
            bench["deck"] = decks[bench["deck"]]
    return settings


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--schematic", nargs="+", required=True, help="schematic netlists of the leaf blocks")
    parser.add_argument("--extracted", nargs="*", default=[], help="merged extracted netlists of the drawn blocks")
    parser.add_argument("--wiring", default="spice", help="folder of the top-level SPICE files")
    parser.add_argument("--config", default="signoff/mahsi.toml")
    parser.add_argument("--out", default="build/mismatch_groups")
    parser.add_argument("--group", action="append", choices=[*GROUPS, ALL], help="only these sets (default: every group and all)")
    args = parser.parse_args(argv)
    out = Path(args.out)
    try:
        # read the netlists and split the input OTA off
        print("mismatch_groups: reading the netlists")
        cells = set(tomllib.loads(Path(args.config).read_text()).get("library", {}).get("cells", []))
        files = {"netlist": [], "extracted": []}
        for kind, paths in (("netlist", args.schematic), ("extracted", args.extracted)):
            for path in map(Path, paths):
                netlist = Netlist(path.read_text(), str(path))
                if not in_filter(netlist, cells):
                    print(f"mismatch_groups: {path} holds no block of {args.config}, left out")
                    continue
                files[kind].append((path, netlist))
            for path, netlist in list(files[kind]):
                if SPLIT_BLOCK in netlist.blocks:
                    if len(netlist.blocks) > 1:
                        raise GroupError(f"{path}: {SPLIT_BLOCK} must stand in a file of its own")
                    copy = path.with_name(path.name.replace(SPLIT_BLOCK, SPLIT_COPY, 1))
                    files[kind].append((copy, Netlist(netlist.renamed(SPLIT_BLOCK, SPLIT_COPY), str(copy))))
        blocks = {kind: {} for kind in files}
        for kind, entries in files.items():
            for path, netlist in entries:
                for block in netlist.blocks:
                    if block in blocks[kind]:
                        raise GroupError(f"{path} defines {block} a second time")
                    blocks[kind][block] = netlist

        # place every device in exactly one group
        print("mismatch_groups: placing the devices")
        groups = {"netlist": {}, "extracted": {}}
        for _, netlist in files["netlist"]:
            groups["netlist"].update(schematic_groups(netlist))
        for path, netlist in files["extracted"]:
            for block in netlist.blocks:
                if block not in blocks["netlist"]:
                    raise GroupError(f"{path}: no schematic of {block}")
                groups["extracted"].update(extracted_groups(netlist, blocks["netlist"][block]))
        for kind, table in groups.items():
            for block, members in sorted(table.items()):
                found = {}
                for group in members.values():
                    found[group] = found.get(group, 0) + 1
                print(f"mismatch_groups:   {kind} {block}: " + ", ".join(f"{group} {count}" for group, count in found.items()))

        # count the simulated devices, extracted where the block is drawn
        counts = {group: 0 for group in GROUPS}
        for block, members in groups["netlist"].items():
            for group in groups["extracted"].get(block, members).values():
                counts[group] += 1
        print("mismatch_groups: simulated devices by group: " + ", ".join(f"{group} {count}" for group, count in counts.items()))

        # write one set of netlists, wiring, decks and configuration for each group
        settings = tomllib.loads(Path(args.config).read_text())
        wiring = Path(args.wiring)
        for keep in args.group or [*GROUPS, ALL]:
            folder = out / keep
            place = folder if folder.is_absolute() else f"$ROOT/{folder}"
            print(f"mismatch_groups: writing {folder} (mismatch on {keep})")
            for kind, entries in files.items():
                (folder / kind).mkdir(parents=True, exist_ok=True)
                for path, netlist in entries:
                    (folder / kind / path.name).write_text(netlist.silenced(groups[kind], keep))
            (folder / "spice").mkdir(exist_ok=True)
            copied = {path.name for path in wiring.glob("*.spice")}
            for path in sorted(wiring.glob("*.spice")):
                text = outside_includes(path.read_text(), wiring, copied)
                if re.search(rf"(?im)^{SPLIT_INSTANCE}\b", text):
                    text = split_wiring(text)
                (folder / "spice" / path.name).write_text(text)
            decks = {}
            (folder / "benches").mkdir(exist_ok=True)
            for bench in settings.get("bench", []):
                deck = bench.get("deck")
                if deck and "$ROOT/spice/" in (text := Path(deck).read_text()):
                    copy = folder / "benches" / Path(deck).name
                    copy.write_text(text.replace("$ROOT/spice/", f"{place}/spice/"))
                    decks[deck] = str(copy)
            config = out / f"mismatch_{keep}.toml"
            config.write_text(f"# MAHSI sign-off with mismatch on {keep}\n" + toml_text(scratch_config(settings, folder, decks)))
        print(f"mismatch_groups: configurations in {out}; from the project's root run, for example,")
        print(f"mismatch_groups:   signoff sim {out}/mismatch_input_ota.toml offset_high offset_low --corner tt --samples 20")
    except (OSError, GroupError, MergeError, tomllib.TOMLDecodeError) as error:
        print(f"mismatch_groups: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
