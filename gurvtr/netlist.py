import re
from dataclasses import dataclass, field
from pathlib import Path

TOP = "vtref"
TOP_PORTS = ("vdd", "vss", "vref", "trim0", "trim1", "trim2", "trim3", "trim4")
LADDER = "vtref_res"
TAPS = tuple(f"t{index}" for index in range(32))

KIT_DEVICES = {  # device: terminal count
    "sky130_fd_pr__nfet_01v8": 4,
    "sky130_fd_pr__pfet_01v8": 4,
    "sky130_fd_pr__nfet_01v8_lvt": 4,
    "sky130_fd_pr__pfet_01v8_lvt": 4,
    "sky130_fd_pr__res_xhigh_po_0p69": 3,
}

IDEAL_ELEMENTS = {
    "r": "resistor",
    "c": "capacitor",
    "l": "inductor",
    "v": "voltage source",
    "i": "current source",
    "e": "voltage-controlled voltage source",
    "f": "current-controlled current source",
    "g": "voltage-controlled current source",
    "h": "current-controlled voltage source",
    "b": "behavioural source",
    "k": "inductor coupling",
    "d": "diode model",
    "q": "bipolar model",
    "j": "JFET model",
    "m": "MOSFET model",
}

MULTIPLIERS = ("m", "mult")
FORBIDDEN_CONTROLS = (".model", ".lib", ".include", ".inc")
HARMLESS_CONTROLS = (".param", ".global")

TOKEN = re.compile(r"""(?:[^\s{}()'"]+|\{[^}]*\}|\([^)]*\)|'[^']*'|"[^"]*")+""")


@dataclass
class Instance:
    name: str
    cell: str
    nets: list[str]
    parameters: dict[str, str]
    line: int


@dataclass
class Subckt:
    name: str
    ports: list[str]
    line: int
    instances: list[Instance] = field(default_factory=list)
    elements: list[tuple[str, int]] = field(default_factory=list)  # other element cards by line


@dataclass
class Netlist:
    path: Path
    subckts: dict[str, Subckt]
    problems: list[str]


def split(card: str) -> list[str]:
    return TOKEN.findall(re.sub(r"\s*=\s*", "=", card))


def cards(text: str):
    # COMMENTS AND CONTINUATIONS
    joined: list[list] = []
    orphans: list[int] = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if joined:
                joined[-1][1] += " " + line[1:]
            else:
                orphans.append(number)
            continue
        joined.append([number, line])
    return [(number, line) for number, line in joined], orphans


def parse_instance(tokens: list[str], number: int) -> Instance | None:
    positional: list[str] = []
    parameters: dict[str, str] = {}
    for token in tokens[1:]:
        if token.lower() == "params:":
            continue
        if "=" in token:
            key, value = token.split("=", 1)
            parameters[key.lower()] = value
        elif parameters:
            return None  # a net after a parameter
        else:
            positional.append(token.lower())
    if not positional:
        return None
    return Instance(tokens[0], positional[-1], positional[:-1], parameters, number)


def read(path) -> Netlist:
    path = Path(path)
    where = lambda number: f"{path}:{number}"
    lines, orphans = cards(path.read_text(errors="replace"))
    subckts: dict[str, Subckt] = {}
    problems = [f"{where(number)}: continuation line with no card before it" for number in orphans]
    current: Subckt | None = None

    for number, line in lines:
        tokens = split(line)
        keyword = tokens[0].lower()

        # CONTROL CARDS
        if keyword.startswith("."):
            if keyword == ".subckt":
                ports = [token.lower() for token in tokens[2:] if "=" not in token and token.lower() != "params:"]
                if len(tokens) < 2:
                    problems.append(f"{where(number)}: .subckt without a name")
                elif current is not None:
                    problems.append(f"{where(number)}: .subckt {tokens[1]} is nested in {current.name}")
                else:
                    name = tokens[1].lower()
                    if name in subckts:
                        problems.append(f"{where(number)}: subckt {name} is defined again (first on line {subckts[name].line})")
                    current = Subckt(name, ports, number)
                    subckts[name] = current
            elif keyword == ".ends":
                if current is None:
                    problems.append(f"{where(number)}: .ends with no open .subckt")
                current = None
            elif keyword == ".end":
                break
            elif keyword in FORBIDDEN_CONTROLS:
                problems.append(f"{where(number)}: {keyword} is not allowed in the netlist; models come from the kit in the testbench")
            elif keyword not in HARMLESS_CONTROLS:
                problems.append(f"{where(number)}: unknown control card {tokens[0]}")
            continue

        # ELEMENT CARDS
        if current is None:
            problems.append(f"{where(number)}: {tokens[0]} is outside any .subckt")
            continue
        if keyword.startswith("x"):
            instance = parse_instance(tokens, number)
            if instance is None:
                problems.append(f"{where(number)}: cannot read instance card: {line}")
            else:
                current.instances.append(instance)
        else:
            current.elements.append((tokens[0], number))

    if current is not None:
        problems.append(f"{where(current.line)}: subckt {current.name} has no .ends")
    return Netlist(path, subckts, problems)


def check(netlist: Netlist) -> list[str]:
    path = netlist.path
    where = lambda number: f"{path}:{number}"
    problems = list(netlist.problems)

    # DEVICES
    for subckt in netlist.subckts.values():
        for element, number in subckt.elements:
            kind = IDEAL_ELEMENTS.get(element[0].lower())
            if kind:
                problems.append(f"{where(number)}: {element} in {subckt.name} is an ideal {kind}; only kit devices are allowed")
            else:
                problems.append(f"{where(number)}: {element} in {subckt.name} is not an instance (X) card")

        for instance in subckt.instances:
            own = netlist.subckts.get(instance.cell)
            label = f"{where(instance.line)}: {instance.name} in {subckt.name}"
            if own is not None:
                for key in MULTIPLIERS:
                    if key in instance.parameters:
                        problems.append(f"{label} carries {key}={instance.parameters[key]}; draw every copy of {instance.cell} as its own instance")
                expected = len(own.ports)
            elif instance.cell in KIT_DEVICES:
                expected = KIT_DEVICES[instance.cell]
            else:
                problems.append(f"{label} names {instance.cell}, which is neither a subckt of this file nor an allowed kit device")
                continue
            if len(instance.nets) != expected:
                problems.append(f"{label} connects {len(instance.nets)} nets to {instance.cell}, which has {expected} ports")

    # TOP CELL
    top = netlist.subckts.get(TOP)
    if top is None:
        problems.append(f"{path}: subckt {TOP} is missing")
    elif tuple(top.ports) != TOP_PORTS:
        problems.append(f"{where(top.line)}: {TOP} ports are '{' '.join(top.ports)}', expected '{' '.join(TOP_PORTS)}'")

    # LADDER TAPS
    ladder = netlist.subckts.get(LADDER)
    if ladder is None:
        problems.append(f"{path}: subckt {LADDER} is missing")
        return problems
    taps = [port for port in ladder.ports if re.fullmatch(r"t\d+", port)]
    if sorted(taps) != sorted(TAPS):
        missing = [tap for tap in TAPS if tap not in taps]
        extra = [tap for tap in taps if tap not in TAPS or taps.count(tap) > 1]
        detail = "".join(
            [f", missing {' '.join(missing)}" if missing else "", f", unexpected {' '.join(extra)}" if extra else ""]
        )
        problems.append(f"{where(ladder.line)}: {LADDER} has {len(taps)} tap ports, expected {len(TAPS)} (t0 .. t31){detail}")
        return problems
    if top is None:
        return problems

    ladders = [instance for instance in top.instances if instance.cell == LADDER]
    if len(ladders) != 1:
        problems.append(f"{where(top.line)}: {TOP} holds {len(ladders)} instances of {LADDER}, expected exactly one")
        return problems
    instance = ladders[0]
    if len(instance.nets) != len(ladder.ports):
        return problems  # already reported as a port count mismatch
    first_tap: dict[str, str] = {}
    for port, net in zip(ladder.ports, instance.nets):
        if port not in TAPS:
            continue
        if net in first_tap:
            problems.append(f"{where(instance.line)}: {instance.name} ties taps {first_tap[net]} and {port} to the same net {net}")
        else:
            first_tap[net] = port
    return problems


def check_file(path) -> list[str]:
    path = Path(path)
    if not path.is_file():
        return [f"{path}: netlist not found"]
    return check(read(path))
