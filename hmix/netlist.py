"""Flatten the IP's subcircuits far enough to name every HBT's collector and emitter node."""

import re

PARAMETER = re.compile(r"^\w+\s*=")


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
    """name -> (ports, instance lines) for every .subckt in the text, names in lower case."""
    found, stack = {}, []
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            ports = [word.lower() for word in words[2:] if not PARAMETER.match(word) and word.lower() != "params:"]
            stack.append((words[1].lower(), ports, []))
        elif head == ".ends" and stack:
            name, ports, body = stack.pop()
            found[name] = (ports, body)
        elif stack and head[0] == "x":
            stack[-1][2].append(line)
    return found


def instance_parts(line):
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [word for word in words[1:] if "=" not in word]
    return words[0].lower(), [word.lower() for word in plain[:-1]], plain[-1].lower()


def devices(text, top_line, model="npn13g2"):
    """(instance path, collector node, emitter node) of every instance of model below the top instance."""
    library = subcircuits(text)
    found = []

    def walk(line, prefix, nets):
        name, nodes, cell = instance_parts(line)
        path = f"{prefix}{name}"
        if cell == model:
            found.append((path, nets(nodes[0]), nets(nodes[2])))
            return
        if cell not in library:
            return
        ports, body = library[cell]
        if len(ports) != len(nodes):
            raise ValueError(f"{path}: {len(nodes)} nodes for the {len(ports)} ports of {cell}")
        outer = dict(zip(ports, (nets(node) for node in nodes)))

        def inner(net):
            return "0" if net in ("0", "gnd") and net not in outer else outer.get(net, f"{path}.{net}")

        for child in body:
            walk(child, f"{path}.", inner)

    walk(top_line, "", lambda net: net)
    return found
