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



# BLOCK CUTS AND REDUCTION

CUT_NODE = "cut_d"
_BLOCK = r"(?ims)^[ \t]*\.subckt[ \t]+{name}\b.*?^[ \t]*\.ends\b[^\n]*"


def replace_subckt(text, cell):
    """The netlist text with the one definition of cell.name replaced by cell.text()."""
    blocks = re.findall(_BLOCK.format(name=re.escape(cell.name)), text)
    if len(blocks) != 1:
        raise NetlistError(f"the netlist holds {len(blocks)} definitions of .subckt {cell.name}, not 1")
    return text.replace(blocks[0], cell.text(), 1)


def cut_at_cascode(text, cell="lna", output="out", extra=()):
    """The netlist with the cascode's drain, the one MOS drain on the cell's output port, moved to a
    new node joined to the output by a 0 V source Vcut: i(v.x...vcut) is the cascode drain current
    and nothing else, the tank's own current stays outside it. extra: lines added to the cell
    (a source that drives the cut node, say)."""
    lna = subckt(text, cell)
    if output not in lna.ports:
        raise NetlistError(f"{cell} has no port {output}")
    drains = [item for item in lna.instances() if is_mos(item) and item.nodes and item.nodes[0] == output]
    if len(drains) != 1:
        raise NetlistError(f"{cell}: {len(drains)} MOS drains sit on {output}, the cut needs exactly one (the cascode)")
    taken = {node for item in lna.instances() for node in item.nodes} | set(lna.ports)
    if CUT_NODE in taken:
        raise NetlistError(f"{cell} already uses the node name {CUT_NODE}")
    cascode = drains[0]
    body = []
    for line in lna.body:
        if parse_instance(line) == cascode:
            words = line.split()
            if words[1].lower() != output:
                raise NetlistError(f"cannot move the drain of {line!r}")
            line = " ".join([words[0], CUT_NODE, *words[2:]])
        body.append(line)
    body += [f"Vcut {CUT_NODE} {output} 0", *extra]
    return replace_subckt(text, Subckt(lna.name, lna.ports, body)), cascode.name


_SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0, "k": 1e3, "meg": 1e6, "g": 1e9}


def si_number(word):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkg]?)", word.strip(), re.I)
    if not match:
        raise NetlistError(f"not a number: {word!r}")
    return float(match.group(1)) * _SI[match.group(2).lower()]


JUNCTION = ("as", "ad", "ps", "pd")


def merge_parallel(text, cell):
    """The netlist with the cell's MOS fingers that share all four nets, model and every parameter
    but the junction geometry merged into one instance with m = count and the mean junction
    areas and perimeters, which keeps every total; fingers with all four terminals on one net,
    which carry no current and no charge, are dropped. Exact for a model whose junctions scale with
    area and perimeter; each finger's own mismatch draw is lost, so not for mismatch runs.
    Returns (text, instances before, instances after)."""
    core = subckt(text, cell)
    groups, order, body = {}, [], []
    before = 0
    for line in core.body:
        item = parse_instance(line)
        if item is None or not is_mos(item) or not item.name.startswith("x"):
            body.append(line)
            continue
        before += 1
        if len(item.nodes) != 4:
            raise NetlistError(f"{cell}: {item.name} has {len(item.nodes)} terminals, not 4")
        if len(set(item.nodes)) == 1:
            continue
        words = _words(line)
        params = {}
        for word in words[1:]:
            if "=" in word:
                key, value = word.split("=", 1)
                params[key.lower()] = value
        if "m" in params:
            raise NetlistError(f"{cell}: {item.name} already has a multiplier")
        missing = [key for key in JUNCTION if key not in params]
        if missing:
            raise NetlistError(f"{cell}: {item.name} lacks {', '.join(missing)}")
        key = (tuple(item.nodes), item.model, tuple(sorted((k, v) for k, v in params.items() if k not in JUNCTION)))
        if key not in groups:
            groups[key] = {"name": words[0], "params": params, "sums": dict.fromkeys(JUNCTION, 0.0), "count": 0}
            order.append(key)
            body.append(key)
        group = groups[key]
        group["count"] += 1
        for junction in JUNCTION:
            group["sums"][junction] += si_number(params[junction])
    lines = []
    for entry in body:
        if isinstance(entry, str):
            lines.append(entry)
            continue
        group = groups[entry]
        nodes, model, _ = entry
        params = dict(group["params"])
        for junction in JUNCTION:
            params[junction] = f"{group['sums'][junction] / group['count']:.6g}"
        params["m"] = str(group["count"])
        lines.append(" ".join([group["name"], *nodes, model, *(f"{k}={v}" for k, v in params.items())]))
    return replace_subckt(text, Subckt(core.name, core.ports, lines)), before, len(order)
