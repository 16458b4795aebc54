"""Flattened view of a simulated deck: where every kit MOS device sits below one instance."""

import os

HV_MOS = ("sg13_hv_nmos", "sg13_hv_pmos")
LV_MOS = ("sg13_lv_nmos", "sg13_lv_pmos")
MOS = HV_MOS + LV_MOS
PMOS = ("sg13_hv_pmos", "sg13_lv_pmos")

# Kit subcircuits other than MOS, which the walk passes over
KIT_DEVICES = {
    "bondpad", "cap_cmim", "cap_rfcmim", "cparasitic", "dantenna", "ddnwpsub", "diodevdd_2kv",
    "diodevdd_4kv", "diodevss_2kv", "diodevss_4kv", "dpantenna", "dpwdnw", "isolbox", "nmoscl_2",
    "nmoscl_4", "npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t",
    "ntap1", "pnpmpa", "ptap1", "rhigh", "rparasitic", "rppd", "rsil", "schottky_nbl1",
    "sg13_hv_svaricap",
}


class NetlistError(Exception):
    pass


def logical_lines(path, title=False):
    """Words of every line, with continuations joined and comments dropped.

    The first line of a deck is its title, which ngspice never reads as an element, so it is
    dropped when title is set.
    """
    if not os.path.isfile(path):
        raise NetlistError(f"{path}: no such file")
    lines = []
    try:
        with open(path) as handle:
            raw_lines = handle.readlines()
    except (OSError, UnicodeDecodeError) as error:
        raise NetlistError(f"{path}: {error}") from None
    for raw in raw_lines[1:] if title else raw_lines:
        line = raw.split(";")[0].split("$ ")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"{path}: continuation before any line")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return [line.split() for line in lines]


def deck_lines(path, folder, chain=()):
    """Lines of a deck with the files it includes from folder put in place.

    Includes outside folder are the kit's model files and are left out, like .lib lines.
    """
    lines = []
    for words in logical_lines(path, title=not chain):
        if words[0].lower() not in (".include", ".inc"):
            lines.append(words)
            continue
        if len(words) != 2:
            raise NetlistError(f"{path}: garbled include line: {' '.join(words)}")
        target = os.path.realpath(os.path.join(os.path.dirname(path), words[1].strip("\"'")))
        if os.path.commonpath([folder, target]) != folder:
            continue
        if target in chain or target == path:
            raise NetlistError(f"{path}: {target} includes itself")
        lines.extend(deck_lines(target, folder, chain + (path,)))
    return lines


def nodes_of(words):
    return [word.lower() for word in words if "=" not in word and word.lower() != "params:"]


def parse(lines):
    """Subcircuits by name, each with its ports and instances, and the top-level instances."""
    subcircuits, top = {}, []
    current, in_control = None, False
    for words in lines:
        keyword = words[0].lower()
        if in_control:
            in_control = keyword != ".endc"
        elif keyword == ".control":
            in_control = True
        elif keyword == ".end":
            break
        elif keyword == ".subckt":
            if current:
                raise NetlistError(f"subcircuit inside {current}: {' '.join(words)}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            current = words[1].lower()
            if current in subcircuits:
                raise NetlistError(f"subcircuit {current} is defined twice")
            subcircuits[current] = {"ports": nodes_of(words[2:]), "instances": []}
        elif keyword == ".ends":
            if not current:
                raise NetlistError(".ends outside any subcircuit")
            current = None
        elif keyword.startswith("x"):
            nodes = nodes_of(words[1:])
            if not nodes:
                raise NetlistError(f"instance {words[0]} names no subcircuit")
            instance = (keyword, nodes[:-1], nodes[-1])
            if current:
                subcircuits[current]["instances"].append(instance)
            else:
                top.append(instance)
    if current:
        raise NetlistError(f"subcircuit {current} has no .ends")
    return subcircuits, top


def read_subcircuits(paths):
    lines = []
    for path in paths:
        lines += logical_lines(path)
    return parse(lines)[0]


def read_deck(path):
    """Subcircuits and top-level instances of a deck and its own includes."""
    path = os.path.realpath(path)
    return parse(deck_lines(path, os.path.dirname(path)))


def top_instance(top, name):
    """Nodes and subcircuit of the one top-level instance of that name."""
    found = [(nodes, cell) for instance, nodes, cell in top if instance == name]
    if len(found) != 1:
        raise NetlistError(f"{len(found)} instances {name} at the top of the deck, 1 expected")
    return found[0]


def devices(subcircuits, cell, instance, nodes, kinds=MOS):
    """(path, kind, terminal nets) of every device of the given kinds below one instance."""
    if cell not in subcircuits:
        raise NetlistError(f"{instance}: no subcircuit {cell}")
    ports = subcircuits[cell]["ports"]
    if len(ports) != len(nodes):
        raise NetlistError(f"{instance}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
    mapping = dict(zip(ports, nodes))

    def net(name):
        if name == "0":
            return "0"
        return mapping.get(name, f"{instance}.{name}")

    found = []
    for name, local, child in subcircuits[cell]["instances"]:
        path = f"{instance}.{name}"
        terminals = [net(node) for node in local]
        if child in MOS:
            if len(terminals) != 4:
                raise NetlistError(f"{path}: {len(terminals)} terminals for {child}, 4 expected")
            if child in kinds:
                found.append((path, child, terminals))
        elif child in subcircuits:
            found.extend(devices(subcircuits, child, path, terminals, kinds))
        elif child not in KIT_DEVICES:
            raise NetlistError(f"{path}: no subcircuit {child}")
    return found
