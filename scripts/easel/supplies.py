"""Split supplies for the energy bench's copies of the top level and the control."""

import re

from .measure import MeasureError

SUPPLY = "vdd"

# Blocks of the top level, by the subcircuit that each instance calls
BLOCKS = {"sram_column": "columns", "row_decoder": "decoder", "sense_timing": "timing", "sram_control": "control"}

# Groups of the control, by the net that their driver drives; every other device is in control_rest
DRIVEN = {"capture_clock": "lat", "precharge_driver": "pre_b", "clamp_driver": "blb_clr"}
CONTROL_REST = "control_rest"

MOS_MODEL = re.compile(r"__[np]fet_", re.I)


def cards(text):
    """Lines of a netlist with continuations joined and comments dropped."""
    joined = []
    for line in text.splitlines():
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"a continuation line opens the netlist: {stripped}")
            joined[-1] += " " + stripped[1:].strip()
        else:
            joined.append(stripped)
    return joined


def subcircuit(text, name):
    """The header and the body cards of one subcircuit."""
    lines = cards(text)
    start = [index for index, line in enumerate(lines) if re.match(rf"\.subckt\s+{re.escape(name)}\s", line, re.I)]
    if len(start) != 1:
        raise MeasureError(f"the netlist holds {len(start)} definitions of {name}, not one")
    for end in range(start[0] + 1, len(lines)):
        if re.match(r"\.ends\b", lines[end], re.I):
            return lines[start[0]], lines[start[0] + 1:end]
        if re.match(r"\.subckt\b", lines[end], re.I):
            break
    raise MeasureError(f"{name} has no .ends of its own")


def ports(header):
    return header.split()[2:]


def split_card(card):
    """Instance name, nodes, model and parameters of an x card."""
    words = card.split()
    if not words[0].lower().startswith("x"):
        raise MeasureError(f"only subcircuit instances can be grouped, not: {card}")
    named = [index for index, word in enumerate(words) if "=" in word]
    model = (named[0] if named else len(words)) - 1
    if model < 2:
        raise MeasureError(f"an instance with no nodes: {card}")
    return words[0], words[1:model], words[model], words[model + 1:]


def driven_net(card):
    """A transistor drives its drain, and a cell or block its last port, as every kit cell does."""
    _, nodes, model, _ = split_card(card)
    return nodes[0] if MOS_MODEL.search(model) else nodes[-1]


def control_groups(header, body):
    """{instance: group} for the control's body.

    A group holds the drivers of its net in DRIVEN, and every stage whose output loads that group alone, so that a
    buffer's predriver counts with it. A port of the control has loads outside it and ends a group's fan-in.
    """
    outputs = {split_card(card)[0]: driven_net(card) for card in body}
    loads = {}
    for card in body:
        name, nodes, _, _ = split_card(card)
        for node in set(nodes) - {outputs[name]}:
            loads.setdefault(node, set()).add(name)
    drivers = {}
    for name, net in outputs.items():
        drivers.setdefault(net, set()).add(name)
    external = set(ports(header))

    groups = dict.fromkeys(outputs, CONTROL_REST)
    for group, net in DRIVEN.items():
        if net not in drivers:
            raise MeasureError(f"no instance drives {net} for the {group} group")
        members = set(drivers[net])
        grown = True
        while grown:
            grown = False
            for stage, found in drivers.items():
                if stage in external or found <= members or not loads.get(stage) or not loads[stage] <= members:
                    continue
                members |= found
                grown = True
        if taken := sorted(name for name in members if groups[name] != CONTROL_REST):
            raise MeasureError(f"{taken[0]} falls in both the {groups[taken[0]]} and the {group} group")
        groups.update(dict.fromkeys(members, group))
    return groups


def supply_net(group):
    return f"{SUPPLY}_{group}"


def rewire(card, supply):
    """The card with its supply node moved onto supply."""
    name, nodes, model, parameters = split_card(card)
    if SUPPLY not in nodes:
        return card
    nodes = [supply if node == SUPPLY else node for node in nodes]
    return " ".join([name, *nodes, model, *parameters])


def check_free(header, body, names):
    used = set(ports(header))
    for card in body:
        used.update(split_card(card)[1])
    taken = sorted(set(names) & used)
    if taken:
        raise MeasureError(f"the netlist already uses {taken[0]}, a name of the split supplies")


def split_control(text, name="sram_control"):
    """A copy of the control named <name>_split, each group of it on its own supply port; returns it and the groups."""
    header, body = subcircuit(text, name)
    if SUPPLY not in ports(header):
        raise MeasureError(f"{name} has no port {SUPPLY}")
    groups = control_groups(header, body)
    order = [*DRIVEN, CONTROL_REST]
    check_free(header, body, [supply_net(group) for group in order])

    # Put the rest on the old port's place and the driver groups after it
    names = [supply_net(CONTROL_REST) if port == SUPPLY else port for port in ports(header)]
    names += [supply_net(group) for group in DRIVEN]
    lines = [f".subckt {name}_split " + " ".join(names)]
    lines += [rewire(card, supply_net(groups[split_card(card)[0]])) for card in body]
    lines.append(f".ends {name}_split")
    return "\n".join(lines) + "\n", groups


def split_top(text, name="sram16x16"):
    """A copy of the top level named <name>_split with one supply port a block or control group, in supply_order."""
    header, body = subcircuit(text, name)
    if SUPPLY not in ports(header):
        raise MeasureError(f"{name} has no port {SUPPLY}")
    order = supply_order()
    check_free(header, body, [supply_net(group) for group in order])
    lines = []
    for card in body:
        instance, nodes, model, parameters = split_card(card)
        if model not in BLOCKS:
            raise MeasureError(f"{instance} calls {model}, which is no block of the energy split")
        if SUPPLY not in nodes:
            raise MeasureError(f"{instance} has no {SUPPLY} node")
        block = BLOCKS[model]
        if block != "control":
            lines.append(rewire(card, supply_net(block)))
            continue
        nodes = [supply_net(CONTROL_REST) if node == SUPPLY else node for node in nodes]
        nodes += [supply_net(group) for group in DRIVEN]
        lines.append(" ".join([instance, *nodes, f"{model}_split", *parameters]))
    found = {BLOCKS[split_card(card)[2]] for card in body}
    missing = sorted(set(BLOCKS.values()) - found)
    if missing:
        raise MeasureError(f"{name} has no {missing[0]} block")

    names = []
    for port in ports(header):
        names += [supply_net(group) for group in order] if port == SUPPLY else [port]
    return "\n".join([f".subckt {name}_split " + " ".join(names), *lines, f".ends {name}_split"]) + "\n"


def supply_order():
    """Every share of the split: the blocks, then the control's groups."""
    return ["columns", "decoder", "timing", *DRIVEN, CONTROL_REST]
