# ============================================================================
# netlist.py    device roles and probed copy of a signoff netlist
# ============================================================================
from dataclasses import dataclass, field


class NetlistError(Exception):
    """A netlist the rect bench cannot use; the bench exits non-zero on it."""


# ----------------------------------------------------------------------------
# Kit devices and their terminals
# ----------------------------------------------------------------------------
MOS_TERMINALS = ("D", "G", "S", "B")
RESISTOR_TERMINALS = ("P", "M", "bulk")
CAP_TERMINALS = ("PLUS", "MINUS")

KIT_DEVICES = {
    "sg13_hv_pmos": MOS_TERMINALS,
    "sg13_hv_nmos": MOS_TERMINALS,
    "sg13_lv_pmos": MOS_TERMINALS,
    "sg13_lv_nmos": MOS_TERMINALS,
    "rhigh":        RESISTOR_TERMINALS,
    "rppd":         RESISTOR_TERMINALS,
    "rsil":         RESISTOR_TERMINALS,
    "cap_cmim":     CAP_TERMINALS,
}

ROLES = ("M1", "M2", "M3", "M4", "M5", "Rb2", "Rb5", "Cstore")
GROUND = "0"


# ----------------------------------------------------------------------------
# Netlist records
# ----------------------------------------------------------------------------
@dataclass
class Device:
    name: str
    model: str
    nets: tuple
    params: tuple = ()

    @property
    def terminals(self):
        return dict(zip(KIT_DEVICES[self.model], self.nets))

    def line(self, nets=None):
        words = [self.name, *(nets or self.nets), self.model, *self.params]
        return " ".join(words)


@dataclass
class Element:
    name: str
    nets: tuple
    value: str
    params: tuple = ()

    def line(self):
        return " ".join([self.name, *self.nets, self.value, *self.params])


@dataclass
class Instance:
    name: str
    nets: tuple
    subckt: str
    params: tuple = ()


@dataclass
class Subckt:
    name: str
    ports: tuple
    items: list = field(default_factory=list)


@dataclass
class Netlist:
    subckts: dict
    directives: list


@dataclass
class Flat:
    name: str
    ports: tuple
    devices: list
    wiring: list

    def nets(self):
        found = set(self.ports)
        for item in self.devices + self.wiring:
            found.update(item.nets)
        return found


@dataclass
class Roles:
    devices: dict
    nets: dict


# ----------------------------------------------------------------------------
# Reading
# ----------------------------------------------------------------------------
def _words(line, number):
    """Split a line on blanks, keeping quoted and braced values whole."""
    words = []
    current = ""
    closing = None
    for char in line:
        if closing:
            current += char
            if char == closing:
                closing = None
        elif char in "'{":
            current += char
            closing = "'" if char == "'" else "}"
        elif char.isspace():
            if current:
                words.append(current)
            current = ""
        else:
            current += char
    if closing:
        raise NetlistError(f"line {number}: unbalanced quote or brace")
    if current:
        words.append(current)

    # key = value written with blanks
    joined = []
    for word in words:
        if joined and (word.startswith("=") or joined[-1].endswith("=")):
            joined[-1] += word
        else:
            joined.append(word)
    return joined


def _split_params(words, number):
    positional = []
    params = []
    for word in words:
        if "=" in word:
            key, _, value = word.partition("=")
            if not key or not value or ("=" in value and value[0] not in "'{"):
                raise NetlistError(f"line {number}: bad parameter '{word}'")
            params.append(word)
        elif params:
            raise NetlistError(f"line {number}: '{word}' follows the parameters")
        else:
            positional.append(word)
    return positional, tuple(params)


def _logical_lines(text):
    lines = []
    for number, raw in enumerate(text.splitlines(), start=1):
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise NetlistError(f"line {number}: continuation with nothing to continue")
            lines[-1][1] += " " + line[1:]
            continue
        lines.append([number, line])
    return lines


def _element(words, number):
    positional, params = _split_params(words, number)
    name = positional[0]
    letter = name[0].upper()

    if letter == "X":
        if len(positional) < 3:
            raise NetlistError(f"line {number}: too few nodes in '{name}'")
        model = positional[-1]
        nets = tuple(positional[1:-1])
        if model in KIT_DEVICES:
            expected = len(KIT_DEVICES[model])
            if len(nets) != expected:
                raise NetlistError(
                    f"line {number}: {model} '{name}' has {len(nets)} nodes, needs {expected}")
            return Device(name, model, nets, params)
        return Instance(name, nets, model, params)

    if letter in "CR":
        if len(positional) != 4:
            raise NetlistError(f"line {number}: '{name}' needs two nodes and a value")
        return Element(name, tuple(positional[1:3]), positional[3], params)

    raise NetlistError(f"line {number}: element '{name}' is not supported")


def parse(text):
    """Read a signoff netlist into its subcircuits."""
    subckts = {}
    directives = []
    current = None

    for number, line in _logical_lines(text):
        words = _words(line, number)
        keyword = words[0].lower()

        if keyword == ".subckt":
            if current:
                raise NetlistError(f"line {number}: .subckt inside .subckt '{current.name}'")
            positional, params = _split_params(words[1:], number)
            if params:
                raise NetlistError(f"line {number}: parameters on .subckt are not supported")
            if not positional:
                raise NetlistError(f"line {number}: .subckt without a name")
            name = positional[0]
            if name in subckts:
                raise NetlistError(f"line {number}: subcircuit '{name}' defined twice")
            current = Subckt(name, tuple(positional[1:]))
            continue

        if keyword == ".ends":
            if not current:
                raise NetlistError(f"line {number}: .ends without .subckt")
            if len(words) > 1 and words[1] != current.name:
                raise NetlistError(f"line {number}: .ends {words[1]} closes '{current.name}'")
            subckts[current.name] = current
            current = None
            continue

        if keyword == ".end":
            break

        # other dot lines are kept aside, never written into the copy
        if keyword.startswith("."):
            directives.append(line)
            continue

        if not current:
            raise NetlistError(f"line {number}: element outside any .subckt")
        item = _element(words, number)
        if any(other.name == item.name for other in current.items):
            raise NetlistError(f"line {number}: '{item.name}' appears twice in '{current.name}'")
        current.items.append(item)

    if current:
        raise NetlistError(f"subcircuit '{current.name}' has no .ends")
    if not subckts:
        raise NetlistError("netlist holds no subcircuit")

    # own instances must resolve
    for subckt in subckts.values():
        for item in subckt.items:
            if not isinstance(item, Instance):
                continue
            if item.subckt not in subckts:
                raise NetlistError(
                    f"'{item.name}' in '{subckt.name}' uses unknown model '{item.subckt}'")
            ports = subckts[item.subckt].ports
            if len(item.nets) != len(ports):
                raise NetlistError(
                    f"'{item.name}' has {len(item.nets)} nodes, '{item.subckt}' has {len(ports)} ports")

    return Netlist(subckts, directives)


# ----------------------------------------------------------------------------
# Flattening
# ----------------------------------------------------------------------------
def flatten(netlist, top):
    """Expand own subcircuits under top, renaming inner nets x1/n to x1_n."""
    if top not in netlist.subckts:
        raise NetlistError(f"no subcircuit '{top}'")
    devices = []
    wiring = []

    def expand(subckt, path, netmap, stack):
        def net(name):
            if name in netmap:
                return netmap[name]
            if name == GROUND or not path:
                return name
            return f"{path}_{name}"

        def rename(name):
            return f"{name[0]}{path}_{name}" if path else name

        for item in subckt.items:
            nets = tuple(net(name) for name in item.nets)
            if isinstance(item, Device):
                devices.append(Device(rename(item.name), item.model, nets, item.params))
            elif isinstance(item, Element):
                wiring.append(Element(rename(item.name), nets, item.value, item.params))
            else:
                if item.params:
                    raise NetlistError(
                        f"'{item.name}' passes {' '.join(item.params)} to '{item.subckt}'; "
                        "parameters on own subcircuits are not supported")
                if item.subckt in stack:
                    raise NetlistError(f"subcircuit '{item.subckt}' contains itself")
                inner = netlist.subckts[item.subckt]
                child = f"{path}_{item.name}" if path else item.name
                expand(inner, child, dict(zip(inner.ports, nets)), stack + (item.subckt,))

    root = netlist.subckts[top]
    expand(root, "", {port: port for port in root.ports}, (top,))

    names = [item.name.lower() for item in devices + wiring]
    if len(names) != len(set(names)):
        raise NetlistError(f"flattening '{top}' gives two elements of the same name")
    return Flat(top, root.ports, devices, wiring)


# ----------------------------------------------------------------------------
# Roles
# ----------------------------------------------------------------------------
def _diffusions(device):
    terminals = device.terminals
    return {terminals["D"], terminals["S"]}


def _single(role, values):
    if len(values) > 1:
        raise NetlistError(f"{role} devices disagree on a net: {', '.join(sorted(values))}")
    return next(iter(values))


SCALE = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9,
         "p": 1e-12, "f": 1e-15}


def spice_number(text):
    """Value of a SPICE number with its scale suffix (1.2k, 3meg, 4.7f)."""
    lowered = text.lower()
    for suffix in sorted(SCALE, key=len, reverse=True):
        if lowered.endswith(suffix):
            try:
                return float(lowered[:-len(suffix)]) * SCALE[suffix]
            except ValueError:
                break
    try:
        return float(lowered)
    except ValueError:
        raise NetlistError(f"value '{text}' is no number")


def base(net):
    """Net a piece belongs to: Magic's "rc" extraction names the other pieces
    of a net NET__SUFFIX and joins them by wiring resistors."""
    return net.split("__", 1)[0]


def find_roles(devices, ports=("IN", "OUT", "GND"), storage=True, load=None):
    """Sort the kit devices into the roles of the reference circuit.

    Every device must fall in exactly one role, and the nets IN, OUT, GND,
    G1, X and S4 must all differ. storage says whether Cstore must be there.
    Roles are found on whole nets, and the devices keep their own pieces.

    load names one more role for a circuit hung on OUT (such as the power-on
    reset of tag_supply). Where it is given, the devices that fit no role
    above go into it, as long as none of them touches IN, G1, X or S4.
    """
    proxies = [Device(device.name, device.model, tuple(base(net) for net in device.nets),
                      device.params) for device in devices]
    roles = _find_roles(proxies, ports, storage, load)
    originals = {proxy.name: device for proxy, device in zip(proxies, devices)}
    found = {role: [originals[proxy.name] for proxy in members]
             for role, members in roles.devices.items()}
    return Roles(found, roles.nets)


def _find_roles(devices, ports, storage, load=None):
    if load is not None and load in ROLES:
        raise NetlistError(f"load role '{load}' is already a role of the rectifier")
    net_in, net_out, net_gnd = ports
    nets = {"IN": net_in, "OUT": net_out, "GND": net_gnd}
    found = {role: [] for role in ROLES}

    def claim(name, value):
        for other, taken in nets.items():
            if taken == value:
                raise NetlistError(f"net '{value}' fits both {other} and {name}")
        nets[name] = value

    if len(set(ports)) != 3:
        raise NetlistError(f"ports {ports} are not three different nets")

    pmos = [device for device in devices if device.model == "sg13_hv_pmos"]
    nmos = [device for device in devices if device.model == "sg13_hv_nmos"]
    resistors = [device for device in devices if device.model in ("rhigh", "rppd")]
    caps = [device for device in devices if device.model == "cap_cmim"]

    # pass device and G1
    found["M1"] = [device for device in pmos
                   if _diffusions(device) == {net_in, net_out}
                   and device.terminals["B"] == net_out]
    if not found["M1"]:
        raise NetlistError("no M1: sg13_hv_pmos between IN and OUT with bulk on OUT")
    claim("G1", _single("M1", {device.terminals["G"] for device in found["M1"]}))
    net_g1 = nets["G1"]

    # PMOS from OUT to G1
    from_out = [device for device in pmos
                if _diffusions(device) == {net_g1, net_out}
                and device.terminals["B"] == net_out]
    found["M2"] = [device for device in from_out if device.terminals["G"] == net_g1]
    found["M3"] = [device for device in from_out if device.terminals["G"] != net_g1]
    for role in ("M2", "M3"):
        if not found[role]:
            raise NetlistError(f"no {role}: sg13_hv_pmos from OUT to G1 with bulk on OUT")
    claim("X", _single("M3", {device.terminals["G"] for device in found["M3"]}))
    net_x = nets["X"]

    # NMOS driven by IN
    driven = [device for device in nmos
              if device.terminals["G"] == net_in and device.terminals["B"] == net_gnd]
    found["M4"] = [device for device in driven if net_g1 in _diffusions(device)]
    if not found["M4"]:
        raise NetlistError("no M4: sg13_hv_nmos from G1 with gate on IN and bulk on GND")
    others = {net for device in found["M4"] for net in _diffusions(device) - {net_g1}}
    if not others:
        raise NetlistError("M4 has both diffusions on G1")
    claim("S4", _single("M4", others))
    net_s4 = nets["S4"]
    found["M5"] = [device for device in driven if _diffusions(device) == {net_out, net_x}]
    if not found["M5"]:
        raise NetlistError("no M5: sg13_hv_nmos between OUT and X with gate on IN and bulk on GND")

    # bias resistors and storage
    def ends(device):
        terminals = device.terminals
        return {terminals["P"], terminals["M"]}

    found["Rb2"] = [device for device in resistors if ends(device) == {net_s4, net_gnd}]
    found["Rb5"] = [device for device in resistors if ends(device) == {net_x, net_gnd}]
    for role, net in (("Rb2", "S4"), ("Rb5", "X")):
        if not found[role]:
            raise NetlistError(f"no {role}: rhigh or rppd between {net} and GND")
    found["Cstore"] = [device for device in caps
                       if device.terminals["PLUS"] == net_out and device.terminals["MINUS"] == net_gnd]
    if storage and not found["Cstore"]:
        raise NetlistError("no Cstore: cap_cmim with PLUS on OUT and MINUS on GND")
    if not storage and found["Cstore"]:
        raise NetlistError("Cstore found where no storage cap is expected")

    # leftovers
    mapped = {id(device) for members in found.values() for device in members}
    stray = [device for device in devices if id(device) not in mapped]
    if stray and load is None:
        names = ", ".join(device.name for device in stray)
        raise NetlistError(f"devices that fit no role: {names}")

    # load on OUT
    if load is not None:
        inner = {nets[name]: name for name in ("IN", "G1", "X", "S4")}
        touching = [f"{device.name} on {inner[net]}" for device in stray
                    for net in dict.fromkeys(device.nets) if net in inner]
        if touching:
            raise NetlistError(f"devices that fit no role: {', '.join(touching)}; "
                               f"a {load} device must stay off IN, G1, X and S4")
        found[load] = stray

    for role in found:
        found[role].sort(key=lambda device: device.name)
    return Roles(found, nets)


# ----------------------------------------------------------------------------
# Probed copy
# ----------------------------------------------------------------------------
def probes(roles):
    """Per role, each device's name and its probe source per terminal."""
    listing = {}
    for role, members in roles.devices.items():
        listing[role] = []
        for index, device in enumerate(members):
            sources = {terminal: f"Vp_{role}_{index}_{terminal}"
                       for terminal in KIT_DEVICES[device.model]}
            listing[role].append((device.name, sources))
    return listing


def probe_copy(flat, roles, gate_net=None):
    """Flat netlist text with every device terminal fed by a 0 V source.

    i(Vp_ROLE_INDEX_TERMINAL) is the current from the original net into the
    terminal. With gate_net, M1's gate probes hang on that net instead of G1.
    """
    listing = probes(roles)
    mapped = {device.name for members in roles.devices.values() for device in members}
    stray = [device.name for device in flat.devices if device.name not in mapped]
    if stray:
        raise NetlistError(f"devices without a role: {', '.join(stray)}")
    present = {name.lower() for name in flat.nets()}
    if gate_net is not None and gate_net.lower() in present:
        raise NetlistError(f"gate net '{gate_net}' is already a net of '{flat.name}'")

    lines = []
    for role, members in roles.devices.items():
        for device, (name, sources) in zip(members, listing[role]):
            nodes = []
            for terminal, net in device.terminals.items():
                source = sources[terminal]
                node = "p" + source[2:]
                if node.lower() in present:
                    raise NetlistError(f"probe node '{node}' is already a net")
                if role == "M1" and terminal == "G" and gate_net is not None:
                    net = gate_net
                lines.append(f"{source} {net} {node} 0")
                nodes.append(node)
            lines.append(device.line(nodes))
    for element in flat.wiring:
        lines.append(element.line())
    return "\n".join(lines) + "\n"


def m1_alone(flat, roles):
    """Flat netlist and roles of M1 and the storage cap alone. The bias
    network (M2 to M5, Rb2, Rb5) is left out, and so is every wiring element
    on G1, X or S4, which would float without it."""
    kept = ("M1", "Cstore")
    left = {id(device) for role, members in roles.devices.items() if role not in kept
            for device in members}
    inner = {roles.nets[name] for name in ("G1", "X", "S4")}
    devices = [device for device in flat.devices if id(device) not in left]
    wiring = [element for element in flat.wiring
              if not any(base(net) in inner for net in element.nets)]
    members = {role: (found if role in kept else []) for role, found in roles.devices.items()}
    return Flat(flat.name, flat.ports, devices, wiring), Roles(members, dict(roles.nets))


def ideal_copy(flat, roles, gate_net):
    """Probed copy with M1's gate moved from G1 to gate_net."""
    return probe_copy(flat, roles, gate_net=gate_net)
