# Gate netlist check

SUPPLY_NETS = {"VPWR": "VDD", "VPB": "VDD", "VGND": "VSS", "VNB": "VSS"}


def read_cards(text):
    """Join continuation lines and drop comments, giving one token list a card."""
    cards = []
    for number, line in enumerate(text.splitlines(), 1):
        line = line.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not cards:
                raise ValueError(f"line {number}: continuation with no card above it")
            cards[-1].extend(line[1:].split())
        else:
            cards.append(line.split())
    return cards


def read_masters(text):
    """Return the pin list of every .SUBCKT in a CDL or SPICE library."""
    masters = {}
    for card in read_cards(text):
        if card[0].lower() == ".subckt":
            if len(card) < 2:
                raise ValueError("a .SUBCKT card without a name")
            masters[card[1]] = card[2:]
    if not masters:
        raise ValueError("no .SUBCKT in the cell library")
    return masters


def read_instances(text):
    """Return the name, nodes and master of every instance of a flat netlist."""
    instances = []
    depth = 0
    for card in read_cards(text):
        keyword = card[0].lower()
        if keyword == ".subckt":
            depth += 1
        elif keyword == ".ends":
            depth -= 1
        elif keyword.startswith("x"):
            if depth != 1:
                raise ValueError(f"instance {card[0]} outside the top subckt")
            if len(card) < 2:
                raise ValueError(f"instance {card[0]} has no master")
            instances.append((card[0], card[1:-1], card[-1]))
    if depth != 0:
        raise ValueError("unbalanced .SUBCKT and .ENDS")
    if not instances:
        raise ValueError("no instances in the gate netlist")
    return instances


def check_netlist(netlist_text, masters_text):
    """List every instance whose nodes disagree with its master's pins."""
    masters = read_masters(masters_text)
    supplies = set(SUPPLY_NETS.values())
    problems = []
    for name, nodes, master in read_instances(netlist_text):
        pins = masters.get(master)
        if pins is None:
            problems.append(f"{name}: unknown master {master}")
            continue
        if len(nodes) != len(pins):
            problems.append(f"{name}: {len(nodes)} nodes, {master} has {len(pins)} pins")
            continue

        # Check each pin against its net
        # The flow ties constants through conb_1, so a signal pin on a supply
        # net means the pin order is wrong.
        for pin, node in zip(pins, nodes):
            wanted = SUPPLY_NETS.get(pin)
            if wanted is not None and node != wanted:
                problems.append(f"{name}: {pin} on {node}, not {wanted}")
            elif wanted is None and node in supplies:
                problems.append(f"{name}: signal pin {pin} on supply {node}")
    return problems
