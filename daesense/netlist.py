"""Inner nets of an extracted macro brought out to ports, for benches that probe or break them."""

import re

MOS = re.compile(r"^sky130_fd_pr__[np]fet_\w+$", re.IGNORECASE)


class NetlistError(RuntimeError):
    pass


def _statements(lines):
    """SPICE lines with their continuations joined."""
    joined = []
    for line in lines:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        else:
            joined.append(line.rstrip())
    return joined


def _subckt(text, name):
    match = re.search(rf"^\.subckt\s+{re.escape(name)}\s.*?^\.ends\b[^\n]*$", text,
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise NetlistError(f"the netlist has no subcircuit {name}")
    return match


def _check_flat(statements, name):
    for statement in statements:
        words = statement.split()
        if words and words[0][:1].lower() == "x" and not any(MOS.match(word) or word.startswith("sky130_fd_pr__")
                                                              for word in words[1:]):
            raise NetlistError(f"{name} instantiates {words[-1]}, so it is not a flat extraction; "
                               "this bench needs the drawn macro extracted")


def bring_out(text, name, nets, gates=None):
    """The netlist with subcircuit name's inner nets appended to its ports, in the order given.

    gates maps a net to a new net that takes every MOS gate on it, which breaks a loop at a
    gate: the drivers and the wiring stay on the old net, the gates move to the new one. Both
    are then brought out too.
    """
    gates = gates or {}
    match = _subckt(text, name)
    statements = _statements(match.group(0).splitlines())
    header, body, end = statements[0], statements[1:-1], statements[-1]
    _check_flat(body, name)
    ports = header.split()[2:]

    nodes = set()
    moved = {net: 0 for net in gates}
    rewritten = []
    for statement in body:
        words = statement.split()
        if not words or words[0].startswith("*"):
            rewritten.append(statement)
            continue
        if words[0][:1].lower() in ("x", "m") and len(words) > 5 and MOS.match(words[5]):
            if words[2] in gates:
                moved[words[2]] += 1
                words[2] = gates[words[2]]
            nodes.update(words[1:5])
        elif words[0][:1].lower() in ("c", "r", "x", "d"):
            nodes.update(word for word in words[1:3])
        rewritten.append(" ".join(words))

    for net, count in moved.items():
        if count == 0:
            raise NetlistError(f"no MOS gate of {name} is on {net}")
    wanted = list(nets) + [net for pair in gates.items() for net in pair if net not in nets]
    for net in wanted:
        if net in ports:
            raise NetlistError(f"{net} is already a port of {name}")
        if net not in nodes and net not in gates.values():
            raise NetlistError(f"{name} has no net {net}")
    header = " ".join(header.split()[:2] + ports + wanted)
    edited = "\n".join([header] + rewritten + [end])
    return text[:match.start()] + edited + text[match.end():]
