# ----------------------------------------------------------------------------
# model.py    small-signal model of the 32 gain states
# ----------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

STATES = 32
STEP_DB = 0.5

# Roles of the core's npn13G2 arrays, by the net on their collectors, and of
# the base feeds and capacitors, by the base they sit on
ROLES = {"tail": "q1", "out": "q2", "c3": "q3"}
BASE_PARTS = {"rppd": {"b3": "r3", "b2": "r2"}, "cap_cmim": {"b3": "cx", "b2": "c2"}}

DEVICE_VALUES = ("gm", "go", "gpi", "gmu", "gx", "cbe", "cbex", "cbc", "cbcx", "cbep", "cbcp", "ib", "ic")
MODEL_VALUES = ("re", "rbx", "cbeo", "cbco", "xre", "xrb", "tnom")


# ----------------------------------------------------------------------------
# Core netlist
# ----------------------------------------------------------------------------

@dataclass
class Core:
    """The core as netlisted: its HBT arrays, base feeds, base capacitors and wire capacitors."""
    arrays: dict          # role -> instance names
    feeds: dict           # "r2", "r3" -> instance name
    base_caps: dict       # "c2", "cx" -> instance name
    wires: list           # (net, net, farads)


def sanitized(text, name="illstep_core"):
    """The netlist with the core's bracketed instance names made plain.

    xschem names arrays XQ1[7], which ngspice's @device[param] syntax cannot
    reach, so the schematic core's instances become XQ1_7.
    """
    match = re.search(rf"^\.subckt\s+{name}\b.*?^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ValueError(f"no subcircuit {name} in the netlist")
    body = re.sub(r"^(X\S*?)\[(\d+)\]", r"\1_\2", match[0], flags=re.M | re.I)
    return text[:match.start()] + body + text[match.end():]


def netlist_label(path, name="illstep_core"):
    """The comment that the netlist gives the core, such as 'illstep_core, extracted by Magic'."""
    lines = Path(path).read_text().splitlines()
    for index, line in enumerate(lines):
        if re.match(rf"\.subckt\s+{name}\b", line, re.I):
            above = lines[index - 1].lstrip("* ").strip() if index else ""
            return above if above.startswith(f"{name},") else f"{name}, schematic"
    raise ValueError(f"{path}: no subcircuit {name}")


def _value(word):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}
    match = re.fullmatch(r"([-+0-9.eE]+)(meg|[fpnumkg])?", word.lower())
    if not match:
        raise ValueError(f"unreadable value {word!r}")
    return float(match[1]) * scale.get(match[2] or "", 1.0)


def read_core(path, name="illstep_core"):
    """The core subcircuit of a netlist, schematic or extracted."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such netlist")
    text = re.sub(r"\n\+", " ", path.read_text())
    match = re.search(rf"^\.subckt\s+{name}\b(.*?)^\.ends", text, re.I | re.M | re.S)
    if not match:
        raise ValueError(f"{path}: no subcircuit {name}")

    arrays = {role: [] for role in ROLES.values()}
    parts = {"rppd": {}, "cap_cmim": {}}
    wires = []
    for line in match[1].splitlines()[1:]:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        instance, lowered = words[0], [word.lower() for word in words]
        if "npn13g2" in lowered:
            collector = lowered[1]
            if collector not in ROLES:
                raise ValueError(f"{path}: {instance} has its collector on {collector}, not on an array net")
            arrays[ROLES[collector]].append(instance)
        elif kind := next((kind for kind in BASE_PARTS if kind in lowered), None):
            nets = set(lowered[1:3])
            key = next((key for net, key in BASE_PARTS[kind].items() if net in nets), None)
            if key is None or key in parts[kind]:
                raise ValueError(f"{path}: {kind} {instance} is not one of Q2's and Q3's base parts")
            parts[kind][key] = instance
        elif lowered[0].startswith("c"):
            wires.append((lowered[1], lowered[2], _value(words[3])))
        elif lowered[0].startswith("r") and float(_value(words[3])) < 1e12:
            raise ValueError(f"{path}: resistor {instance} in the core is not modelled")

    for role, instances in arrays.items():
        if not instances:
            raise ValueError(f"{path}: no {role} instances in {name}")
    for kind, keys in BASE_PARTS.items():
        for key in keys.values():
            if key not in parts[kind]:
                raise ValueError(f"{path}: no {key.upper()} ({kind}) in {name}")
    feeds, base_caps = parts["rppd"], parts["cap_cmim"]
    return Core(arrays, feeds, base_caps, wires)


# ----------------------------------------------------------------------------
# Names that ngspice gives the devices inside the macro
# ----------------------------------------------------------------------------

def hbt_path(instance, macro="xdut.xcore"):
    return f"q.{macro}.{instance.lower()}.qnpn13g2"


def hbt_model(instance, macro="xdut.xcore"):
    return f"{macro}.{instance.lower()}:npn13g2_nx_vbic"


def probes(core, macro="xdut"):
    """ngspice expressions for every value that the model reads from an operating point."""
    inside = f"{macro}.xcore"
    names = []
    for role, instances in core.arrays.items():
        for instance in instances:
            names += [f"@{hbt_path(instance, inside)}[{value}]" for value in DEVICE_VALUES]
            names += [f"@{hbt_model(instance, inside)}[{value}]" for value in MODEL_VALUES]
    for key, instance in core.feeds.items():
        names.append(f"@n.{inside}.{instance.lower()}.nr1[r_ac]")
    for key, instance in core.base_caps.items():
        names.append(f"@c.{inside}.{instance.lower()}.c1[capacitance]")
    for instance in ("xcin", "xcbe", "xcout"):
        names.append(f"@c.{macro}.{instance}.c1[capacitance]")
    for instance in ("xlin", "xle", "xlch", "xlout"):
        names += [f"@l.{macro}.{instance}.l1[inductance]", f"@r.{macro}.{instance}.r1[resistance]"]
    names += [f"@n.{macro}.xdac.{instance}.nr1[v]" for instance in ("xrein", "xreout0", "xreout1")]
    names += [f"@l.{macro}.xtraces.le2[inductance]", f"@l.{macro}.xtraces.le3[inductance]",
              f"@n.{macro}.xrlf.nr1[r_ac]", f"@n.{macro}.xcbias.xrc3.nr1[r_ac]",
              f"@c.{macro}.xcbias.xcvc3.c1[capacitance]"]
    return names


def read_probes(path):
    """Values that ngspice printed as 'name = value' lines."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no operating-point file")
    values = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(@\S+)\s*=\s*(\S+)\s*", line)
        if not match:
            raise ValueError(f"{path}, line {number}: not 'name = value': {line.strip()[:60]!r}")
        try:
            values[match[1].lower()] = float(match[2])
        except ValueError:
            raise ValueError(f"{path}, line {number}: {match[2]!r} is not a number") from None
    if not values:
        raise ValueError(f"{path}: no values")
    return values


# ----------------------------------------------------------------------------
# Operating points
# ----------------------------------------------------------------------------

@dataclass
class Hbt:
    """One array of npn13G2 instances in parallel, as a hybrid-pi at its operating point.

    cbe lies between the intrinsic base and emitter, cbex between the
    extrinsic base and the intrinsic emitter, cbc from the intrinsic base
    and cbcx from the extrinsic base to the collector, cbeo and cbco across
    the outer terminals, ccs from the collector to the substrate.
    """
    count: int
    gm: float
    gpi: float
    gmu: float
    go: float
    cbe: float
    cbex: float
    cbc: float
    cbcx: float
    cbeo: float
    cbco: float
    ccs: float
    rbx: float
    rbi: float
    re: float
    ib: float
    ic: float


@dataclass
class State:
    """One gain code at one corner: the three arrays and every passive of the RF path."""
    code: int
    dv: float
    temp_c: float
    q1: Hbt
    q2: Hbt
    q3: Hbt
    r2: float
    r3: float
    c2: float
    cx: float
    cin: float
    cbe: float
    cout: float
    lin: tuple            # (henry, ohm) of each ind_q10
    le: tuple
    lch: tuple
    lout: tuple
    le2: float
    le3: float
    rlf: float
    rc3: float
    cvc3: float
    wires: list           # (net, net, farads) of the extracted core


def _scaled(resistance, exponent, temp_c, tnom_c):
    return resistance * ((temp_c + 273.15) / (tnom_c + 273.15)) ** exponent


def _parallel(resistances):
    return 1 / sum(1 / r for r in resistances)


def hbt(values, instances, temp_c, macro="xdut.xcore"):
    """Sum the instances of one array into one hybrid-pi."""
    def get(name):
        if name not in values:
            raise ValueError(f"no value {name} in the operating point")
        return values[name]

    total = dict.fromkeys(DEVICE_VALUES, 0.0)
    rbx, re_ = [], []
    cbeo = cbco = 0.0
    for instance in instances:
        device, card = hbt_path(instance, macro), hbt_model(instance, macro)
        for name in DEVICE_VALUES:
            total[name] += get(f"@{device}[{name}]")
        tnom = get(f"@{card}[tnom]")
        rbx.append(_scaled(get(f"@{card}[rbx]"), get(f"@{card}[xrb]"), temp_c, tnom))
        re_.append(_scaled(get(f"@{card}[re]"), get(f"@{card}[xre]"), temp_c, tnom))
        cbeo += get(f"@{card}[cbeo]")
        cbco += get(f"@{card}[cbco]")
    if total["gx"] <= 0:
        raise ValueError("intrinsic base conductance is not positive")

    return Hbt(count=len(instances), gm=total["gm"], gpi=total["gpi"], gmu=total["gmu"], go=total["go"],
               cbe=total["cbe"], cbex=total["cbex"], cbc=total["cbc"], cbcx=total["cbcx"] + total["cbep"],
               cbeo=cbeo, cbco=cbco, ccs=total["cbcp"], rbx=_parallel(rbx), rbi=1 / total["gx"],
               re=_parallel(re_), ib=total["ib"], ic=total["ic"])


def state(code, dv, values, core, temp_c, macro="xdut"):
    """One code's State from its probe values."""
    inside = f"{macro}.xcore"

    def get(name):
        if name not in values:
            raise ValueError(f"no value {name} in the operating point of code {code}")
        return values[name]

    def inductor(instance):
        return (get(f"@l.{macro}.{instance}.l1[inductance]"), get(f"@r.{macro}.{instance}.r1[resistance]"))

    arrays = {role: hbt(values, instances, temp_c, inside) for role, instances in core.arrays.items()}
    return State(code=code, dv=dv, temp_c=temp_c, **arrays,
                 r2=get(f"@n.{inside}.{core.feeds['r2'].lower()}.nr1[r_ac]"),
                 r3=get(f"@n.{inside}.{core.feeds['r3'].lower()}.nr1[r_ac]"),
                 c2=get(f"@c.{inside}.{core.base_caps['c2'].lower()}.c1[capacitance]"),
                 cx=get(f"@c.{inside}.{core.base_caps['cx'].lower()}.c1[capacitance]"),
                 cin=get(f"@c.{macro}.xcin.c1[capacitance]"),
                 cbe=get(f"@c.{macro}.xcbe.c1[capacitance]"),
                 cout=get(f"@c.{macro}.xcout.c1[capacitance]"),
                 lin=inductor("xlin"), le=inductor("xle"), lch=inductor("xlch"), lout=inductor("xlout"),
                 le2=get(f"@l.{macro}.xtraces.le2[inductance]"),
                 le3=get(f"@l.{macro}.xtraces.le3[inductance]"),
                 rlf=get(f"@n.{macro}.xrlf.nr1[r_ac]"),
                 rc3=get(f"@n.{macro}.xcbias.xrc3.nr1[r_ac]"),
                 cvc3=get(f"@c.{macro}.xcbias.xcvc3.c1[capacitance]"),
                 wires=list(core.wires))


# ----------------------------------------------------------------------------
# Node equations
# ----------------------------------------------------------------------------

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
T0 = 290.0

# The decoupled bias nodes are AC ground at RF. Q3's collector node is not:
# its decoupling carries the whole steered current in the deep codes.
GROUND = {"0", "gnd", "vcc", "vb2", "vb3", "bq1"}


class Network:
    """Kirchhoff's current law at every node, Y·v = i, at each frequency of s."""

    def __init__(self, s, temp_c):
        self.s = np.asarray(s)
        self.kt = BOLTZMANN * (temp_c + 273.15)
        self.nodes = {}
        self.terms = []
        self.sources = []

    def node(self, name):
        if name in GROUND:
            return None
        return self.nodes.setdefault(name, len(self.nodes))

    def branch(self, a, b, y):
        """An admittance y between nodes a and b."""
        self.control(a, b, a, b, y)

    def control(self, a, b, plus, minus, g):
        """A current g·(v(plus) - v(minus)) that leaves node a and enters node b."""
        self.terms.append((self.node(a), self.node(b), self.node(plus), self.node(minus), g))

    def resistor(self, a, b, ohms, group):
        self.branch(a, b, 1 / ohms)
        self.noise(a, b, 4 * self.kt / ohms, group)

    def noise(self, a, b, density, group):
        """A noise current of one-sided density (A²/Hz) between a and b."""
        self.sources.append((self.node(a), self.node(b), density, group))

    def matrix(self):
        size = len(self.nodes)
        y = np.zeros(self.s.shape + (size, size), dtype=complex)
        for a, b, plus, minus, g in self.terms:
            for row, sign in ((a, 1), (b, -1)):
                if row is None:
                    continue
                if plus is not None:
                    y[..., row, plus] += sign * g
                if minus is not None:
                    y[..., row, minus] -= sign * g
        return y

    def solve(self, injected):
        """Node voltages for currents injected into nodes, as {node: current}."""
        i = np.zeros(self.s.shape + (len(self.nodes),), dtype=complex)
        for name, current in injected.items():
            i[..., self.nodes[name]] += current
        v = np.linalg.solve(self.matrix(), i[..., None])[..., 0]
        return {name: v[..., index] for name, index in self.nodes.items()}

    def output_noise(self, node):
        """Noise density (V²/Hz) at node from every source, summed by group."""
        unit = np.zeros(self.s.shape + (len(self.nodes),), dtype=complex)
        unit[..., self.nodes[node]] = 1
        # row of Y^-1 for node: the transimpedance from each node's current to v(node)
        z = np.linalg.solve(np.swapaxes(self.matrix(), -1, -2), unit[..., None])[..., 0]
        groups = {}
        for a, b, density, group in self.sources:
            into_b = z[..., b] if b is not None else 0
            into_a = z[..., a] if a is not None else 0
            groups[group] = groups.get(group, 0) + np.abs(into_b - into_a) ** 2 * density
        return groups


def hybrid_pi(net, name, device, c, b, e, group):
    """An HBT array with its base and emitter resistances between c, b and e."""
    s = net.s
    bx, bi, ei = f"{name}.bx", f"{name}.bi", f"{name}.ei"

    net.resistor(b, bx, device.rbx, f"{group} base resistance")
    net.resistor(bx, bi, device.rbi, f"{group} base resistance")
    net.resistor(e, ei, device.re, f"{group} emitter resistance")

    net.branch(bi, ei, device.gpi + s * device.cbe)
    net.branch(bx, ei, s * device.cbex)
    net.branch(bi, c, device.gmu + s * device.cbc)
    net.branch(bx, c, s * device.cbcx)
    net.branch(b, e, s * device.cbeo)
    net.branch(b, c, s * device.cbco)
    net.branch(c, "gnd", s * device.ccs)

    net.control(c, ei, bi, ei, device.gm)
    net.branch(c, ei, device.go)

    net.noise(bi, ei, 2 * CHARGE * abs(device.ib), f"{group} base shot noise")
    net.noise(c, ei, 2 * CHARGE * abs(device.ic), f"{group} collector shot noise")


def inductor(net, a, b, element, group):
    """An ind_q10: the inductance with its series loss, whose noise is a current across the branch."""
    inductance, resistance = element
    impedance = net.s * inductance + resistance
    net.branch(a, b, 1 / impedance)
    net.noise(a, b, 4 * net.kt * resistance / np.abs(impedance) ** 2, group)


def macro(st, freq_hz):
    """The macro's RF path in one state, from 50 Ohm into 50 Ohm, as node equations."""
    net = Network(2j * np.pi * np.asarray(freq_hz, dtype=float), st.temp_c)
    s = net.s

    # noiseless 50 Ohm source and input match
    net.branch("rfin", "gnd", 1 / 50)
    net.branch("rfin", "nin", s * st.cin)
    inductor(net, "nin", "b1", st.lin, "input match")
    inductor(net, "b1", "bq1", st.lch, "input match")
    net.branch("b1", "e1", s * st.cbe)
    inductor(net, "e1", "gnd", st.le, "input match")

    # Q1 drives TAIL, which the traces split between Q2's and Q3's emitters
    hybrid_pi(net, "q1", st.q1, "tail", "b1", "e1", "Q1")
    net.branch("tail", "e2", 1 / (s * st.le2))
    net.branch("tail", "e3", 1 / (s * st.le3))
    hybrid_pi(net, "q2", st.q2, "out", "b2", "e2", "Q2")
    hybrid_pi(net, "q3", st.q3, "c3", "b3", "e3", "Q3")

    # Q2's base decoupled behind R2. Q3's base is left open behind R3 with
    # CX, so Q3 takes about gm3·(Cmu3 + CX)/(Cpi3 + Cmu3 + CX) of the split
    # (Altintas, "Bidirectional transceiver module for 8-28 GHz phased array
    # applications and a novel method to reduce amplitude and phase errors in
    # variable gain amplifiers", M.Sc. thesis, Sabanci University, 2022,
    # section 2.2). R3's own conductance stays in: without it code 31 lags
    # by a further 0.5 to 0.8 deg at tt.
    net.resistor("vb2", "b2", st.r2, "base feeds")
    net.branch("b2", "gnd", s * st.c2)
    net.resistor("vb3", "b3", st.r3, "base feeds")
    net.branch("b3", "gnd", s * st.cx)

    # Q3's collector node, decoupled below VCC
    net.resistor("vcc", "c3", st.rc3, "load")
    net.branch("c3", "gnd", s * st.cvc3)

    # extracted wiring of the drawn core
    for a, b, farads in st.wires:
        net.branch(a, b, s * farads)

    # output match into a noiseless 50 Ohm load
    inductor(net, "vcc", "out", st.lout, "load")
    net.branch("out", "rfout", s * st.cout)
    net.branch("rfout", "gnd", 1 / 50)
    net.resistor("rfout", "gnd", st.rlf, "load")
    return net


def s21(st, freq_hz):
    """S21 of one state over freq_hz."""
    return 2 * macro(st, freq_hz).solve({"rfin": 1 / 50})["rfout"]


def noise_budget(st, freq_hz):
    """Noise figure (dB) for a 290 K source, and each group's share of the noise factor."""
    net = macro(st, freq_hz)
    gain = net.solve({"rfin": 1 / 50})["rfout"]
    source = 4 * BOLTZMANN * T0 * 50 * np.abs(gain) ** 2
    shares = {group: density / source for group, density in net.output_noise("rfout").items()}
    return 10 * np.log10(1 + sum(shares.values())), shares


# ----------------------------------------------------------------------------
# A run of the model testbench
# ----------------------------------------------------------------------------

def read_run(folder):
    """Frequencies, the transistors' S21 of every code and every code's State, from a model run folder."""
    from illstep import measure

    folder = Path(folder)
    corner = read_corner(folder / "corner.txt")
    core = read_core(folder / "core.spice")
    states, transistors, freq = [], [], None
    for code in range(STATES):
        table = measure.read_wrdata(folder / f"sparam_{code}")
        if "s21" not in table:
            raise ValueError(f"{folder}/sparam_{code} has no s21 column")
        if freq is None:
            freq = table["frequency"].real
        elif len(table["frequency"]) != len(freq) or np.any(table["frequency"].real != freq):
            raise ValueError(f"{folder}/sparam_{code} has another frequency grid")
        transistors.append(table["s21"])
        op = measure.read_wrdata(folder / f"dv_{code}")
        if "dv" not in op:
            raise ValueError(f"{folder}/dv_{code} has no dv column")
        values = read_probes(folder / f"op_{code}")
        states.append(state(code, float(op["dv"].real[0]), values, core, corner["temp"]))
    return freq, np.array(transistors), states, corner


def write_corner(path, name, process, vdd, temp):
    Path(path).write_text(f"corner = {name}\nprocess = {process}\nvdd = {vdd}\ntemp = {temp}\n")


def read_corner(path):
    """The corner a run was made at, as written by write_corner."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no corner record")
    fields = dict(line.split(" = ", 1) for line in path.read_text().splitlines() if " = " in line)
    try:
        return {"name": fields["corner"], "process": fields["process"],
                "vdd": float(fields["vdd"]), "temp": float(fields["temp"])}
    except (KeyError, ValueError):
        raise ValueError(f"{path}: not a corner record") from None


# ----------------------------------------------------------------------------
# Errors across parts
# ----------------------------------------------------------------------------

# Kit statistics: every npn13G2 instance draws its area as agauss(1, 0.1),
# and the rppd card draws its sheet (1.5 %/sqrt(area)) and its width and
# length (0.01 um each); the contact heads (35 Ohm·um) do not vary.
AREA_SIGMA = 0.1
RPPD_SHEET = 260.0
RPPD_CONTACT = 35e-6
RPPD_SHEET_SIGMA = 0.015
RPPD_EDGE_SIGMA_UM = 0.01


def rppd_sigma(w_um, l_um, m=1):
    """Relative sigma of one rppd instance: the body follows sheet and length, the whole follows width."""
    body = RPPD_SHEET * l_um * 1e-6 / (RPPD_SHEET * l_um * 1e-6 + 2 * RPPD_CONTACT)
    sheet = body * RPPD_SHEET_SIGMA / math.sqrt(w_um * l_um * m)
    width = RPPD_EDGE_SIGMA_UM / w_um / math.sqrt(m)
    length = body * RPPD_EDGE_SIGMA_UM / l_um / math.sqrt(m)
    return math.sqrt(sheet ** 2 + width ** 2 + length ** 2)


@dataclass
class Parts:
    """What the mismatch of each device group does to the steering voltage, per code (V)."""
    vt: float
    dvi: np.ndarray           # dV at the pair's own bases, nominal
    drop3: np.ndarray         # Q3's base current in R3
    drop2: np.ndarray         # Q2's base current in R2
    string_drop: np.ndarray   # the mirrored IPTAT over the string above each tap
    depth: np.ndarray         # tap depth in unit segments
    unit_drop: float          # the mirrored IPTAT over one unit segment
    tail_gain: float          # share of an area error of Q1 or QR that reaches Q1's current
    mirror_degeneration: float
    sigma: dict               # relative sigma of each resistor group
    counts: dict              # instances of each HBT group


GROUPS = ("tail", "pair", "base_feeds", "followers", "string", "mirror", "references")


def parts(states, depth_units, unit_drop_v, counts, sizes, values):
    """Sensitivities of every code at one corner, from its States and the DAC's tap depths."""
    temp_c = states[0].temp_c
    vt = BOLTZMANN * (temp_c + 273.15) / CHARGE
    q1 = states[0].q1
    per_instance = q1.ic / q1.count
    own = vt + per_instance * q1.re * q1.count
    tail_gain = own / (own + per_instance * states[0].le[1] * q1.count)

    drop3 = np.array([st.q3.ib * st.r3 for st in states])
    drop2 = np.array([st.q2.ib * st.r2 for st in states])
    dv = np.array([st.dv for st in states])
    depth = np.asarray(depth_units, dtype=float)
    mirror = abs(values["@n.xdut.xdac.xrein.nr1[v]"])
    sigma = {name: rppd_sigma(*size) for name, size in sizes.items()}
    return Parts(vt=vt, dvi=dv - drop3 + drop2, drop3=drop3, drop2=drop2, string_drop=unit_drop_v * depth,
                 depth=depth, unit_drop=unit_drop_v, tail_gain=tail_gain, mirror_degeneration=mirror,
                 sigma=sigma, counts=counts)


def draw(p, samples, seed, groups=GROUPS):
    """Each sample's shift of the pair's dV and of the followers' dV, per code (V), from the groups named."""
    rng = np.random.default_rng(seed)
    codes = len(p.dvi)
    pair = np.zeros((samples, codes))
    dv = np.zeros((samples, codes))

    def areas(name):
        return rng.normal(0, AREA_SIGMA, (samples, p.counts[name])).mean(axis=1)[:, None]

    def resistors(name, units=1):
        return rng.normal(0, p.sigma[name], (samples, units)).mean(axis=1)[:, None]

    if "tail" in groups:
        tail = p.tail_gain * (areas("q1") - areas("qr"))
        pair += -p.drop3 * tail + p.drop2 * tail
    if "references" in groups:
        iref = -resistors("iref_unit", p.counts["iref_units"])
        pair += -p.drop3 * iref + p.drop2 * iref
        dv += resistors("iptat_unit", p.counts["iptat_units"]) * p.string_drop
    if "pair" in groups:
        pair += p.vt * (areas("q3") - areas("q2"))
    if "base_feeds" in groups:
        pair += -p.drop3 * resistors("r3") + p.drop2 * resistors("r2")
    if "followers" in groups:
        dv += p.vt * (areas("vb3_follower") - areas("vb2_follower"))
    if "mirror" in groups:
        hbt = p.vt * (areas("mirror_out") - areas("mirror_in"))
        rppd = p.mirror_degeneration * (resistors("mirror_in") - resistors("mirror_out", 2))
        dv += -(hbt + rppd) / (p.vt + p.mirror_degeneration) * p.string_drop
    if "string" in groups:
        units = int(math.ceil(p.depth.max()))
        draws = rng.normal(0, p.sigma["string_unit"], (samples, units))
        above = np.cumsum(draws, axis=1)
        whole = np.clip(np.floor(p.depth).astype(int), 0, units)
        part = p.depth - whole
        running = np.concatenate([np.zeros((samples, 1)), above], axis=1)
        sums = running[:, whole] + part * draws[:, np.minimum(whole, units - 1)]
        dv += -p.unit_drop * sums
    return pair + dv, dv


def shifted(s21_states, dvi, shift):
    """S21 of every state with its pair dV moved by shift, interpolated along the nominal law."""
    from scipy.interpolate import CubicSpline

    log = np.log(s21_states)
    law = CubicSpline(dvi, np.real(log), axis=0, extrapolate=True)
    turn = CubicSpline(dvi, np.unwrap(np.imag(log), axis=0), axis=0, extrapolate=True)
    moved = dvi + shift
    return np.exp(law(moved) + 1j * turn(moved))


def mismatch(freq_hz, s21_states, p, samples=2000, seed=1, groups=GROUPS):
    """Rms phase and amplitude errors (highest over the band) and dV of every sample."""
    from illstep import measure

    pair_shift, dv_shift = draw(p, samples, seed, groups)
    phase, amplitude = np.zeros(samples), np.zeros(samples)
    for index in range(samples):
        moved = shifted(s21_states, p.dvi, pair_shift[index])
        phase[index], amplitude[index] = measure.rms_errors(freq_hz, moved)
    return phase, amplitude, dv_shift
