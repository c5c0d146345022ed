"""Flatten the IP's subcircuits far enough to name every HBT's collector and emitter node."""

import re

PARAMETER = re.compile(r"^\w+\s*=")

# Kit devices and standard cells that end the walk
KIT_DEVICES = {
    "npn13g2", "npn13g2l", "npn13g2v", "sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos",
    "rppd", "rsil", "rhigh", "cap_cmim", "cap_rfcmim", "dantenna", "dpantenna", "pnpmpa",
}
KIT_CELL_PREFIX = "sg13g2_"


def logical_lines(text):
    lines = []
    for raw in text.split("\n"):
        line = raw.split(" $ ")[0].split(";")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        else:
            lines.append(line.strip())
    return lines


def subcircuits(text):
    """name -> (ports, instance lines) for every .subckt in the text, names in lower case.

    A name defined twice raises, because the walk would otherwise follow whichever came last.
    """
    found, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if len(words) < 2:
                raise ValueError(f"a .subckt line without a name: {line}")
            ports = [word.lower() for word in words[2:] if not PARAMETER.match(word) and word.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif head == ".ends":
            if not stack:
                raise ValueError(f"an .ends line outside any subcircuit: {line}")
            name, ports, body = stack.pop()
            if name in found:
                raise ValueError(f"subcircuit {name} is defined twice")
            found[name] = (ports, body)
        elif stack and head[0] == "x":
            stack[-1][2].append(line)
    if stack:
        raise ValueError(f"subcircuit {stack[-1][0]} has no .ends")
    return found


def instance_parts(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word]
    if len(plain) < 2:
        raise ValueError(f"an instance without nodes or cell: {line}")
    return words[0].lower(), [word.lower() for word in plain[:-1]], plain[-1].lower()


def model_lines(text, model="npn13g2"):
    """name -> number of instance lines whose words name the model, for every .subckt in the text."""
    pattern = re.compile(rf"(?i)(^|\s){re.escape(model)}(\s|$)")
    return {name: sum(1 for line in body if pattern.search(line)) for name, (_, body) in subcircuits(text).items()}


def terminals(text, top_line, model="npn13g2"):
    """(instance path, [nodes]) of every instance of model below the top instance.

    A cell that is neither defined in the text nor a kit device or standard cell raises, and so does a
    device count that differs from the model's instance lines in the cells the walk passed through.
    """
    library = subcircuits(text)
    counts = model_lines(text, model)
    found, visits = [], {}

    def walk(line, prefix, nets):
        name, nodes, cell = instance_parts(line)
        path = f"{prefix}{name}"
        if cell == model:
            if len(nodes) < 3:
                raise ValueError(f"{path}: {len(nodes)} nodes for a {model}")
            found.append((path, [nets(node) for node in nodes]))
            return
        if cell not in library:
            if cell in KIT_DEVICES or cell.startswith(KIT_CELL_PREFIX):
                return
            raise ValueError(f"{path}: cell {cell} is not defined")
        visits[cell] = visits.get(cell, 0) + 1
        ports, body = library[cell]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        outer = dict(zip(ports, (nets(node) for node in nodes)))

        def inner(net):
            return "0" if net in ("0", "gnd") and net not in outer else outer.get(net, f"{path}.{net}")

        for child in body:
            walk(child, f"{path}.", inner)

    walk(top_line, "", lambda net: net)

    # Check the walk against the model's lines
    expected = sum(counts[cell] * times for cell, times in visits.items())
    if expected != len(found):
        raise ValueError(f"{len(found)} {model} devices found, but the cells passed hold {expected} {model} lines")
    return found


def devices(text, top_line, model="npn13g2"):
    """(instance path, collector node, emitter node) of every instance of model below the top instance."""
    return [(path, nodes[0], nodes[2]) for path, nodes in terminals(text, top_line, model)]
