import dataclasses
import re


class NetlistError(ValueError):
    pass


@dataclasses.dataclass
class Instance:
    name: str                # lower case, as ngspice names it
    nodes: list
    model: str               # subcircuit or model name, lower case; '' for plain R, C, L, V, I
    line: str


@dataclasses.dataclass
class Subckt:
    name: str
    ports: list
    body: list               # logical lines, comments stripped

    def instances(self):
        return [instance for instance in map(parse_instance, self.body) if instance]

    def text(self):
        return "\n".join([f".subckt {self.name} {' '.join(self.ports)}", *self.body, f".ends {self.name}"])


def logical_lines(text):
    """Lines with continuations joined and comments stripped; .control blocks dropped."""
    joined = []
    for raw in text.split("\n"):
        line = raw.rstrip()
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        line = re.split(r"\s[;$]|;|\s//", " " + line, maxsplit=1)[0][1:].rstrip()
        if not line.strip():
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise NetlistError(f"continuation with nothing to continue: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:].strip()
        else:
            joined.append(line.strip())
    result, control = [], False
    for line in joined:
        word = line.split()[0].lower()
        if word == ".control":
            control = True
        elif word == ".endc":
            control = False
        elif not control:
            result.append(line)
    return result


def _words(line):
    """Split at blanks, keeping '{...}' and 'key = value' together."""
    line = re.sub(r"\s*=\s*", "=", line)
    return re.findall(r"(?:[^\s{]*\{[^}]*\}[^\s]*|\S+)", line)


def parse_instance(line):
    words = _words(line)
    if not words or words[0].startswith("."):
        return None
    name = words[0].lower()
    kind = name[0]
    positional = [word for word in words[1:] if "=" not in word]
    if kind == "x":
        if len(positional) < 2:
            raise NetlistError(f"subcircuit instance without nodes: {line!r}")
        return Instance(name, [node.lower() for node in positional[:-1]], positional[-1].lower(), line)
    counts = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "b": 2, "e": 4, "g": 4, "f": 2, "h": 2}
    if kind in counts:
        count = counts[kind]
        if len(positional) < count:
            raise NetlistError(f"too few nodes: {line!r}")
        model = positional[count].lower() if kind in "dmq" and len(positional) > count else ""
        return Instance(name, [node.lower() for node in positional[:count]], model, line)
    if kind == "k":
        return Instance(name, [], "", line)
    if kind == "n":
        return Instance(name, [node.lower() for node in positional[:-1]], positional[-1].lower(), line)
    raise NetlistError(f"unknown element {words[0]!r}")


def subckts(text):
    """{name: Subckt} of every .subckt in a netlist; nested definitions are not allowed."""
    found, current = {}, None
    for line in logical_lines(text):
        words = _words(line)
        head = words[0].lower()
        if head == ".subckt":
            if current is not None:
                raise NetlistError(f"nested .subckt {words[1]!r} inside {current.name!r}")
            if len(words) < 2:
                raise NetlistError("a .subckt line without a name")
            ports = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            current = Subckt(words[1].lower(), ports, [])
        elif head == ".ends":
            if current is None:
                raise NetlistError(".ends without .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.body.append(line)
    if current is not None:
        raise NetlistError(f".subckt {current.name!r} has no .ends")
    return found


def subckt(text, name):
    found = subckts(text)
    if name.lower() not in found:
        raise NetlistError(f"no .subckt {name} (found: {', '.join(sorted(found)) or 'none'})")
    return found[name.lower()]


RESISTORS = {"rppd", "rsil", "rhigh"}


def is_resistor(instance):
    return instance.name.startswith("r") and not instance.model or instance.model in RESISTORS


def is_mos(instance):
    return instance.name.startswith("m") or re.search(r"(nmos|pmos)", instance.model) is not None


def is_npn(instance):
    return instance.model.startswith("npn") or instance.name.startswith("q")


def resistive_reach(instances, start, targets):
    """The first target reached from start through resistors alone, or None."""
    links = {}
    for instance in instances:
        if is_resistor(instance):
            first, second = instance.nodes[:2]
            links.setdefault(first, set()).add(second)
            links.setdefault(second, set()).add(first)
    seen, frontier = {start}, [start]
    while frontier:
        following = []
        for node in frontier:
            if node in targets and node != start:
                return node
            for neighbour in links.get(node, ()):
                if neighbour not in seen:
                    seen.add(neighbour)
                    following.append(neighbour)
        frontier = following
    return None


MIXER_PORTS = ["sp", "sn", "ifp", "ifn", "lop", "lon", "vg", "vbp", "vbn", "ib", "en_mix", "vdd_mix", "vdd_lo", "vss"]


@dataclasses.dataclass
class MixerMap:
    groups: dict             # instance name -> cg, quad, loads or lo_buffer
    base_p: str              # quad base node fed from vbp
    base_n: str


def map_mixer(core):
    """Sort the mixer core's devices into the CG pair (with its gate resistors), the quad, the IF
    loads with the header, and the LO buffer (the rest), and find the quad's two base nodes."""
    if len(core.ports) != len(MIXER_PORTS):
        raise NetlistError(f"mixer_core has {len(core.ports)} ports, the interface {len(MIXER_PORTS)}")
    port = dict(zip(MIXER_PORTS, core.ports))
    instances = core.instances()
    groups = {}
    cg = [item for item in instances if is_mos(item) and not re.search("pmos", item.model)
          and {item.nodes[0], item.nodes[2]} & {port["sp"], port["sn"]}]
    if not cg:
        raise NetlistError("mixer_core: no NMOS has its source on sp or sn, so the CG pair is not found")
    gates = {item.nodes[1] for item in cg}
    drains = {item.nodes[0] if item.nodes[2] in (port["sp"], port["sn"]) else item.nodes[2] for item in cg}
    for item in cg:
        groups[item.name] = "cg"
    for item in instances:
        if item.name not in groups and is_resistor(item) and set(item.nodes[:2]) & gates:
            groups[item.name] = "cg"
    quad = [item for item in instances if is_npn(item) and len(item.nodes) >= 3 and item.nodes[2] in drains]
    if len(quad) < 4:
        raise NetlistError(f"mixer_core: {len(quad)} npn emitters sit on the CG drains, a quad needs 4")
    for item in quad:
        groups[item.name] = "quad"
    bases = sorted({item.nodes[1] for item in quad})
    collectors = {item.nodes[0] for item in quad}
    if len(bases) != 2:
        raise NetlistError(f"mixer_core: the quad has {len(bases)} base nodes ({', '.join(bases)}), not 2")
    reach = {base: resistive_reach(instances, base, {port["vbp"], port["vbn"]}) for base in bases}
    to_p = [base for base in bases if reach[base] == port["vbp"]]
    to_n = [base for base in bases if reach[base] == port["vbn"]]
    if len(to_p) != 1 or len(to_n) != 1:
        raise NetlistError(f"mixer_core: cannot tell which quad base is fed from vbp ({reach})")
    outputs = collectors | {port["ifp"], port["ifn"]}
    for item in instances:
        if item.name in groups:
            continue
        if is_resistor(item) and set(item.nodes[:2]) & outputs:
            groups[item.name] = "loads"
        elif is_mos(item) and (port["vdd_mix"] in item.nodes[:3] or item.nodes[1] == port["en_mix"]):
            groups[item.name] = "loads"
        else:
            groups[item.name] = "lo_buffer"
    return MixerMap(groups, to_p[0], to_n[0])


TOP_PORTS = ["rfin", "lop", "lon", "ifp", "ifn", "iref", "en", "vdd_lna", "vdd_mix", "vdd_lo", "vdd_bias", "vss"]
CELL_GROUPS = {"pad_rf": "pad", "lna": "lna", "xfmr": "xfmr", "mixer_core": "mixer", "bias": "bias"}


def split_top(top, name="nf_top", extra=("nf_vbp", "nf_vbn")):
    """The top's body as a new subcircuit whose mixer_core instance takes vbp and vbn from two new
    ports, with the top's vbq net brought out as a third. Returns (text, {instance: cell})."""
    if len(top.ports) != len(TOP_PORTS):
        raise NetlistError(f"the top has {len(top.ports)} ports, the interface {len(TOP_PORTS)}")
    cores = [item for item in top.instances() if item.model == "mixer_core"]
    if len(cores) != 1:
        raise NetlistError(f"the top holds {len(cores)} mixer_core instances, not 1")
    core = cores[0]
    if len(core.nodes) != len(MIXER_PORTS):
        raise NetlistError(f"{core.name} has {len(core.nodes)} nodes, mixer_core {len(MIXER_PORTS)}")
    vbp, vbn = core.nodes[7], core.nodes[8]
    if vbp != vbn:
        raise NetlistError(f"the top drives vbp ({vbp}) and vbn ({vbn}) apart; the interface joins both to vbq")
    taken = set(top.ports) | {node for item in top.instances() for node in item.nodes}
    clash = [node for node in extra if node in taken]
    if clash:
        raise NetlistError(f"the top already uses the node names {', '.join(clash)}")
    nodes = list(core.nodes)
    nodes[7], nodes[8] = extra[0], extra[1]
    body = []
    for line in top.body:
        if parse_instance(line) == core:
            line = " ".join([core.name, *nodes, core.model])
        body.append(line)
    if vbp in top.ports:
        raise NetlistError(f"the top's vbq net {vbp} is one of its ports")
    ports = [*top.ports, *extra, vbp]
    text = "\n".join([f".subckt {name} {' '.join(ports)}", *body, f".ends {name}"])
    cells = {item.name: item.model for item in top.instances() if item.name.startswith("x")}
    return text, cells

