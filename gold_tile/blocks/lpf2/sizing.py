"""Hand sizing of lpf2: device sizes and capacitor units from fc and the bias current."""

import dataclasses
import math
import os
import re

import jinja2

from ... import kits, spice

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19
ROOM = 300.15
HOT = 343.15

FC_RANGE = (20.0, 500.0)
IBIAS_RANGE = (1e-9, 20e-9)

# The noise row and the share of it that the prediction may use. The dynamic-range stretch row asks
# 52 dB, and at 1% THD near 170 mVpp that needs half the noise row.
NOISE_LIMIT = 300e-6
NOISE_MARGIN = 0.5
NOISE_BAND = (1.0, 100.0)

# Degeneration conductance over half the pair's source conductance. At 1.0 the pair's gm is halved,
# and the rise of the follower's common source with the input balances the pair's compression. On
# an earlier sizing, THD at 150 mVpp and 10 Hz at tt was 0.57% at 1.0, 0.92% at 0.75, 0.78% at 1.25.
RHO = 1.0

# The bias divides ibias by FIRST_UNITS and then by one of SECOND_UNITS, in two diodes of whole units.
FIRST_UNITS = 8
SECOND_UNITS = (2, 3, 4, 5, 6, 7, 8, 10, 12)

# Gm2 and Gm3 may differ from Gm1 and Gm4 by this share, found within this many probes at the chosen current
GM_MATCH = 0.005
MATCH_PROBES = 3

# Largest share of C1 that the devices on node 1 may take. The DC gain's spread over mismatch
# needs large input stages, whose gates load node 1, so this share sets the least current.
DEVICE_SHARE = 0.35

# rejection limits at ff and 70 C
DIODE_LEAST_UT = 4.0
GATE_LEAK_SHARE = 0.01

# Headroom of every current source at ss, 1.08 V and 0 C, with the input common mode 30 mV under vcm and
# the differential input at either peak of 150 mVpp, held at 4 UT
HEADROOM_CORNER = ("ss", 1.08, 273.15)
HEADROOM_OFFSET = -0.03
HEADROOM_PEAK = 0.075
HEADROOM_LEAST_UT = 4.0

# the load on each output in every bench
LOAD = 0.2e-12

# Capacitor options: floating MIM, gate capacitance from each node to vss, and gate capacitance under
# MIM. CHOICE is the option the capacitor study picked on each kit.
OPTIONS = ("mim", "mos", "mix")
CHOICE = {"sky130": "mix", "sg13g2": "mim"}
GATE_DEVICE = {"sky130": "nfet_01v8_lvt", "sg13g2": "sg13_hv_nmos"}

# Gate capacitor units have a fixed length and a width that sets their value, so that the probe unit
# scales to them. Widths stay in one model bin (7 um up at L 5 um), where the probe unit lies too.
GATE_LENGTH = 5.0
GATE_WIDTH = (7.0, 50.0)
GATE_WIDTH_PROBE = 10.0

# Gate units on each side of C1, and MIM units of C1 at the least: two of each plate orientation, so that
# each entry of C1's array has two units about the array's centre. C2 has twice as many of each.
C1_UNITS = 2
C1_MIM_UNITS = 4
MIM_SHARE_MOST = 0.6

TEMPLATES = jinja2.Environment(loader=jinja2.PackageLoader("gold_tile", "templates"),
                               undefined=jinja2.StrictUndefined, keep_trailing_newline=True)


class Rejected(Exception):
    """A sized device that breaks one of the two rejection rules."""


def thermal_voltage(kelvin):
    return BOLTZMANN * kelvin / CHARGE


def check_value(name, value, low, high, unit, scale=1.0):
    if not (isinstance(value, (int, float)) and math.isfinite(value) and low <= value <= high):
        shown = f"{value / scale:g}" if isinstance(value, (int, float)) and math.isfinite(value) else str(value)
        raise kits.UsageError(f"bad --{name} {shown}; accepted: {low / scale:g} to {high / scale:g} {unit}")


def check_diodes(diodes, kelvin=HOT, corner="ff"):
    """Every diode's gate-source voltage at a fast corner and 70 C must reach 4 UT."""
    least = DIODE_LEAST_UT * thermal_voltage(kelvin)
    low = {name: vgs for name, vgs in diodes.items() if not vgs >= least}
    if low:
        name = min(low, key=lambda key: low[key] if math.isfinite(low[key]) else -math.inf)
        raise Rejected(f"diode {name} sits at {low[name] * 1e3:.1f} mV at {corner} and 70 C, "
                       f"under 4 UT ({least * 1e3:.1f} mV)")


def check_gate_leakage(gates, corner="ff"):
    """No gate may leak more than 1% of its branch current at a fast corner and 70 C; gates maps
    name to (ig, id)."""
    worst, share = None, 0.0
    for name, (leak, branch) in gates.items():
        ratio = abs(leak) / abs(branch) if branch else math.inf
        if not ratio <= GATE_LEAK_SHARE and (worst is None or ratio > share):
            worst, share = name, ratio
    if worst is not None:
        raise Rejected(f"gate {worst} leaks {share * 100:.2f}% of its branch at {corner} and 70 C, over 1%")


def check_headroom(sources, kelvin=HEADROOM_CORNER[2], corner="ss"):
    """Every current source's drain-source voltage (V) must reach 4 UT; returns the least as (name, volts).
    A missing or unreadable figure fails, as a source under the limit does."""
    least = HEADROOM_LEAST_UT * thermal_voltage(kelvin)
    if not sources:
        raise Rejected("no headroom figure was measured")
    unread = sorted(name for name, volts in sources.items()
                    if not isinstance(volts, (int, float)) or not math.isfinite(volts))
    if unread:
        raise Rejected(f"headroom of {unread[0]} was not measured")
    name = min(sources, key=lambda key: (sources[key], key))
    if not sources[name] >= least:
        raise Rejected(f"{name} has {sources[name] * 1e3:.1f} mV at {corner}, {HEADROOM_CORNER[1]:g} V and "
                       f"{kelvin - 273.15:g} C, under 4 UT ({least * 1e3:.1f} mV)")
    return name, sources[name]


@dataclasses.dataclass
class Shape:
    width: float
    length: float

    @property
    def ratio(self):
        return self.width / self.length


def grid(value):
    """A length on the kit's 5 nm grid."""
    return round(value * 200) / 200


def device_view(kit, name, lower, upper=None, stack=1):
    """A device, or a composite of an upper device over a stack of equal lower ones."""
    device = kits.device(kit, name)
    view = {"model": device.model, "params": kit.instance_params(lower.width, lower.length)}
    if upper is not None:
        view = {"model": device.model, "lower": kit.instance_params(lower.width, lower.length),
                "upper": kit.instance_params(upper.width, upper.length), "stack": stack}
    return view


def composite_um2(parts):
    """Gate area of a composite: its upper device and every lower one of the stack."""
    lower, upper, stack = parts
    return upper.width * upper.length + stack * lower.width * lower.length


@dataclasses.dataclass
class Stage:
    """The shapes of one input stage subcircuit; its follower sinks take the shape of its tails."""
    pair: Shape
    follower: Shape
    replica: Shape
    degeneration: Shape
    tail: tuple
    source: tuple

    def gate_um2(self):
        singles = 2 * (self.pair.width * self.pair.length + self.follower.width * self.follower.length
                       + self.degeneration.width * self.degeneration.length)
        return (singles + self.replica.width * self.replica.length + 4 * composite_um2(self.tail)
                + composite_um2(self.source))


# the input stage of Gm1 and Gm4, and the smaller one of Gm2 and Gm3
LARGE, SMALL = "gm", "gms"


def reference_tag(name):
    """What the bias adds to the names of a stage's reference diodes and their nodes: nothing for the
    stage gm (nb and ps), s for gms (nbs and pss)."""
    return name.removeprefix("gm")


@dataclasses.dataclass
class Design:
    """Everything the netlist needs, and what the sizing predicts for it. stages maps each input stage
    subcircuit's suffix to its shapes: gm for Gm1 and Gm4, gms for Gm2 and Gm3."""
    kit: object
    fc: float
    ibias: float
    second_units: int
    nunit: tuple
    punit: tuple
    mirror: tuple
    sense: Shape
    stages: dict
    capacitor: str = "mim"
    cap_side: float = 10.0
    c1_units: int = 1
    c2_units: int = 1
    c1_gates: int = 0
    c2_gates: int = 0
    c1_gate_width: float = 0.0
    c2_gate_width: float = 0.0
    caps: object = None
    predicted: dict = dataclasses.field(default_factory=dict)
    notes: list = dataclasses.field(default_factory=list)
    least_diode: str = ""
    headroom: dict = dataclasses.field(default_factory=dict)
    least_headroom: tuple = ()

    @property
    def unit_current(self):
        return self.ibias / (FIRST_UNITS * self.second_units)

    def stage_view(self, name, stage):
        kit, data = self.kit, self.kit.LPF2
        nmos, pmos = data["nmos"], data["pmos"]
        tag = reference_tag(name)
        return dict(name=name, nb="nb" + tag, ps="ps" + tag, tag=tag,
                    pair=device_view(kit, nmos, stage.pair), follower=device_view(kit, nmos, stage.follower),
                    replica=device_view(kit, nmos, stage.replica),
                    degeneration=device_view(kit, nmos, stage.degeneration),
                    tail=device_view(kit, nmos, *stage.tail), source=device_view(kit, pmos, *stage.source))

    def context(self, cell="lpf2"):
        kit, data = self.kit, self.kit.LPF2
        nmos, pmos = data["nmos"], data["pmos"]
        cap = kit.CAPS[data["cap"]]
        stages = [self.stage_view(name, stage) for name, stage in self.stages.items()]
        nodes = " ".join(f"{view['nb']} {view['ps']}" for view in stages[1:])
        cmfb = data.get("cmfb", "direct")
        follower = device_view(kit, nmos, Shape(*data["cmfb_follower"])) if cmfb == "follower" else None
        return dict(
            cell=cell, fc=f"{self.fc:g}", kit=kit.NAME, first_units=FIRST_UNITS, second_units=self.second_units,
            nunit=device_view(kit, nmos, *self.nunit), punit=device_view(kit, pmos, *self.punit),
            mirror1=device_view(kit, pmos, *self.wide_mirror(3)), mirror2=device_view(kit, pmos, *self.mirror),
            sense=device_view(kit, pmos, self.sense), stages=stages,
            bias_ports=f"ibias nb pb ps {nodes} vdd vss", cmfb=cmfb,
            cmfb_follower=follower, capacitor=self.capacitor, c1=self.node_view(1), c2=self.node_view(2),
            cap={"model": cap["model"], "params": kit.cap_params(self.cap_side, self.cap_side)})

    def node_view(self, node):
        """MIM units and gate units a side of C1 or C2."""
        units, gates, width = ((self.c1_units, self.c1_gates, self.c1_gate_width) if node == 1
                               else (self.c2_units, self.c2_gates, self.c2_gate_width))
        gate = None
        if gates:
            gate = device_view(self.kit, GATE_DEVICE[self.kit.NAME], Shape(width, GATE_LENGTH))
        return {"units": units, "gates": gates, "gate": gate}

    def wide_mirror(self, units):
        """The mirror composite widened to carry the current of several input stages."""
        lower, upper, stack = self.mirror
        return Shape(lower.width * units, lower.length), Shape(upper.width * units, upper.length), stack

    def netlist(self, cell="lpf2"):
        return TEMPLATES.get_template("lpf2.spice.j2").render(**self.context(cell))


def start(kit, fc, ibias, second_units=3):
    data = kit.LPF2
    lower, upper = (Shape(*s) for s in data["nunit"])
    plower, pupper = (Shape(*s) for s in data["punit"][:2])
    mlower, mupper = (Shape(*s) for s in data["mirror"][:2])
    stages = {}
    for name, shapes in data["stages"].items():
        composites = {key: (Shape(*shapes[key][0]), Shape(*shapes[key][1]), shapes[key][2])
                      for key in ("tail", "source")}
        replica = Shape(*shapes["replica"])
        width = shapes["degeneration_width"]
        stages[name] = Stage(Shape(*shapes["pair"]), Shape(*shapes["follower"]), replica,
                             Shape(width, grid(width / (RHO * replica.ratio))), composites["tail"],
                             composites["source"])
    return Design(kit, fc, ibias, second_units, (lower, upper), (plower, pupper, data["punit"][2]),
                  (mlower, mupper, data["mirror"][2]), Shape(*data["sense"]), stages)


def microns(value):
    """A size of the netlist in um: plain on sky130, with the suffix u on ihp-sg13g2."""
    return float(value[:-1]) if value.lower().endswith("u") else float(value)


def size_params(words):
    """The W and L among an instance line's words as written, W= and L= on sky130 and w= and l= on
    ihp-sg13g2, under the keys W and L."""
    params = dict(word.split("=", 1) for word in words if "=" in word)
    return {key.upper(): value for key, value in params.items() if key.upper() in ("W", "L")}


def gate_areas(netlist, capacitors=()):
    """Each subcircuit of a netlist as its own gate area and its gate area with its subcircuits' (um2),
    and the count of its instances under the last subcircuit; instances of the capacitor models are
    not counted."""
    own, calls, order = {}, {}, []
    cell = None
    for line in netlist.splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            cell = words[1]
            own[cell], calls[cell] = 0.0, []
            order.append(cell)
        elif words[0].lower() == ".ends":
            cell = None
        elif cell is not None and words[0][0] in "Xx":
            params = size_params(words)
            names = [word for word in words[1:] if "=" not in word]
            if names[-1] in own:
                calls[cell].append(names[-1])
            elif names[-1] not in capacitors:
                own[cell] += microns(params["W"]) * microns(params["L"])
    area = {}
    for name in order:
        area[name] = own[name] + sum(area[called] for called in calls[name])
    top = order[-1]
    counts = {name: 0 for name in order}
    counts[top] = 1
    for name in reversed(order):
        for called in calls[name]:
            counts[called] += counts[name]
    return {name: (own[name], area[name], counts[name]) for name in order}


# the probe deck: the whole lpf2 for node capacitances, and each input stage alone on a mirror for its Gm
# and noise
PROBE = """lpf2 sizing probe
{header}
.temp {temp}
.param vdd={vdd}
{netlist}
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Bbias vdd ibias I = {ibias} * (temper + 273.15) / {room}
XDUT vdd 0 vcm vcm outp outn vcm ibias lpf2
Cp outp 0 {load}
Cn outn 0 {load}
Bone vdd ione I = {ibias} * (temper + 273.15) / {room}
Xone {bias_ports} lpf2_bias
Vin vd 0 dc 0 ac 1
Ep inp vcm vd 0 0.5
En inn vcm vd 0 -0.5
{alone}
{gate_probe}

.control
op
{prints}
ac dec 10 {band_low} 1k
{phases}
{noise}
.endc
.end
"""

ALONE = """{chain} inp inn {chain}_da {chain}_db {nb}one {ps}one vdd 0 lpf2_{name}
{chain}_mir {chain}_da {chain}_db {chain}_op {chain}_on nbone vdd 0 lpf2_mirror2
V{chain}_op {chain}_op 0 {{vdd/2}}
V{chain}_on {chain}_on 0 {{vdd/2}}
H{chain}_p {chain}_np 0 V{chain}_op 0.5
H{chain}_n {chain}_no {chain}_np V{chain}_on -0.5"""

# the devices of a stage alone: pair, degeneration, replica, output and sink
ALONE_DEVICES = {".xpa": "n", ".xda": "n", ".xr": "n", "_mir.xoah": "p", "_mir.xka1h": "n"}

# diodes as the nodes of their gate and of the rail or source under it; the last stands only in a CMFB
# with followers
DIODES = {"bias": ("ibias", "0"), "pmos reference": ("vdd", "xdut.pb"), "nmos reference": ("xdut.nb", "0"),
          "replica source reference": ("vdd", "xdut.ps"), "small nmos reference": ("xdut.nbs", "0"),
          "small replica source reference": ("vdd", "xdut.pss"), "transconductor mirror": ("vdd", "xdut.i1p"),
          "replica": ("xdut.xgm1.vg", "xdut.xgm1.cs"), "small replica": ("xdut.xgm2.vg", "xdut.xgm2.cs"),
          "sink mirror": ("xdut.cm1", "0"), "CMFB follower sink reference": ("xdut.xcmfb1.nu", "0")}

# one device of every kind in the filter, for the gate leakage
GATES = {"pair": ("xdut.xgm1.xpa", "n"), "tail": ("xdut.xgm1.xtal", "n"), "degeneration": ("xdut.xgm1.xda", "n"),
         "replica": ("xdut.xgm1.xr", "n"), "small pair": ("xdut.xgm2.xpa", "n"), "small tail": ("xdut.xgm2.xtal", "n"),
         "mirror": ("xdut.xmirror1.xmal", "p"), "output": ("xdut.xmirror1.xoal", "p"),
         "sink": ("xdut.xmirror1.xka1l", "n"), "sense": ("xdut.xcmfb1.xpa", "p"), "bias": ("xdut.xbias.xn1l", "n")}


def chain(name):
    """The instance of a stage alone in the probe deck: xgm for the stage gm, xgms for gms."""
    return "x" + name


def diodes(kit):
    """The diodes of the kit's circuit: the CMFB follower sinks' reference stands only with followers."""
    return {name: nodes for name, nodes in DIODES.items()
            if kit.LPF2.get("cmfb") == "follower" or name != "CMFB follower sink reference"}


def node_devices(kit):
    """Devices on the positive side of node 1 and node 2, and what each adds there. The CMFB senses a node
    on the gate of its pmos pair, or of its follower where it has one."""
    sense = ("xfa", "n") if kit.LPF2.get("cmfb") == "follower" else ("xpa", "p")
    node1 = [("xdut.xmirror1.xoah", "p", "drain")]
    node1 += [(f"xdut.xmirror1.xka{i}h", "n", "drain") for i in (1, 2, 3)]
    node1 += [("xdut.xgm2.xpb", "n", "gate"), ("xdut.xgm2.xfb", "n", "gate"), ("xdut.xgm3.xpa", "n", "gate"),
              ("xdut.xgm3.xfa", "n", "gate"), (f"xdut.xcmfb1.{sense[0]}", sense[1], "gate")]
    node2 = [("xdut.xmirror2.xoah", "p", "drain"), ("xdut.xmirror2.xka1h", "n", "drain"),
             ("xdut.xgm4.xpb", "n", "gate"), ("xdut.xgm4.xfb", "n", "gate"),
             (f"xdut.xcmfb2.{sense[0]}", sense[1], "gate")]
    return node1, node2


def gate_probe(kit):
    """One gate capacitor unit of the probe width, gate on vcm and the rest on vss."""
    device = kits.device(kit, GATE_DEVICE[kit.NAME])
    return f"Xgate 0 vcm 0 0 {device.model} {kit.instance_params(GATE_WIDTH_PROBE, GATE_LENGTH)}"


def op_vectors(kit, wanted):
    """ngspice's vector of each (path, polarity, field), and the key it is read back under."""
    devices = {"n": kits.device(kit, kit.LPF2["nmos"]), "p": kits.device(kit, kit.LPF2["pmos"])}
    return {kit.op_vector(path, devices[pol], field).lower(): (path, field)
            for (path, pol), fields in wanted.items() for field in fields}


def probe_wanted(kit, names):
    """Every device value that the probe prints, as (path, polarity) to fields."""
    fields = kit.NODE_CAPS
    wanted = {("xgate", "n"): fields["gate"]}
    for name in names:
        for suffix, pol in ALONE_DEVICES.items():
            wanted[(chain(name) + suffix, pol)] = ("id", "gm", "gmbs", "gds")
    for path, pol, _ in sum(node_devices(kit), []):
        wanted[(path, pol)] = tuple(dict.fromkeys(fields["gate"] + fields["drain"]))
    for path, pol in GATES.values():
        wanted[(path, pol)] = tuple(dict.fromkeys(wanted.get((path, pol), ()) + ("id", "igs", "igd", "igb")))
    return wanted


def probe_prints(kit, names):
    lines = [f"print {vector}" for vector in op_vectors(kit, probe_wanted(kit, names))]
    for i, (high, low) in enumerate(diodes(kit).values()):
        lines += [f"let diode_{i} = v({high})" + (f" - v({low})" if low != "0" else ""), f"print diode_{i}"]
    return "\n".join(lines)


def probe_analyses(names):
    """Each stage's phase at the top of the band, and its input noise spectrum; the first stage's noise
    is also given device by device."""
    phases, noise = [], []
    for i, name in enumerate(names):
        phases += [f"let phase_{name} = ph(v({chain(name)}_no))",
                   f"meas ac {name}_phase find phase_{name} at={NOISE_BAND[1]}"]
        noise += [f"noise v({chain(name)}_no) Vin dec 10 {NOISE_BAND[0]} {NOISE_BAND[1]}" + (" 1" if i == 0 else ""),
                  f"setplot noise{2 * i + 1}", f"echo spectrum of {name}", "print inoise_spectrum"]
        if i == 0:
            noise += [f"setplot noise{2 * i + 2}", "print all"]
    return "\n".join(phases), "\n".join(noise)


def probe(design, folder, corner="tt", kelvin=ROOM, vdd=1.2, operating_point=False):
    """One ngspice start: the operating point of every chosen device, and unless operating_point each
    stage's phase and noise alone. Returns the values, each stage's input noise spectrum and the first
    stage's noise by device."""
    names = list(design.stages)
    phases, noise = ("", "") if operating_point else probe_analyses(names)
    context = design.context()
    alone = "\n".join(ALONE.format(chain=chain(view["name"]), name=view["name"], nb=view["nb"], ps=view["ps"])
                      for view in context["stages"])
    bias_ports = " ".join({"ibias": "ione", "vdd": "vdd", "vss": "0"}.get(word, word + "one")
                          for word in context["bias_ports"].split())
    deck = PROBE.format(header=design.kit.sim_header(corner).rstrip(), temp=f"{kelvin - 273.15:g}", vdd=vdd,
                        netlist=design.netlist(), ibias=f"{design.ibias:g}", room=ROOM, load=LOAD,
                        bias_ports=bias_ports, alone=alone, gate_probe=gate_probe(design.kit),
                        prints=probe_prints(design.kit, names), band_low=NOISE_BAND[0], phases=phases, noise=noise)
    _, text = spice.run_text(deck, folder, "probe", kit=design.kit)
    values = {}
    vectors = op_vectors(design.kit, probe_wanted(design.kit, names))
    for vector, value in re.findall(r"^(@\S+\])\s*=\s*([-+0-9.eE]+)\s*$", text, re.M):
        if vector.lower() in vectors:
            values[vectors[vector.lower()]] = float(value)
    for i in range(len(diodes(design.kit))):
        found = re.search(rf"^diode_{i}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
        if found:
            values[("diode", i)] = float(found.group(1))
    if operating_point:
        if not values:
            raise spice.SimError(f"the sizing probe in {folder} printed no operating point")
        return values, {}, {}
    for name in names:
        phase = re.search(rf"^{name}_phase\s*=\s*([-+0-9.eE]+)", text, re.M)
        if not phase:
            raise spice.SimError(f"the sizing probe in {folder} printed no phase of the stage {name}")
        lag = -float(phase.group(1))
        values[("pole", name)] = NOISE_BAND[1] / math.tan(lag) if lag > 0 else math.inf
    spectra = {}
    parts = re.split(r"^spectrum of (\w+)\s*$", text, flags=re.M)
    for name, part in zip(parts[1::2], parts[2::2]):
        spectra[name] = [(float(f), float(v)) for f, v in
                         re.findall(r"^\d+\s+([-+0-9.eE]+)\s+([-+0-9.eE]+)\s*$", part, re.M)]
    if any(len(spectra.get(name, ())) < 5 for name in names) or not values:
        raise spice.SimError(f"the sizing probe in {folder} printed no operating point or spectrum")
    return values, spectra, noise_contributions(text)


def noise_contributions(text):
    """Each device's output noise over the band, as path.device, and its 1/f part as path.device.1overf.

    Built-in models print onoise_total.m.PATH.DEVICE and .1overf. OSDI models print onoise_total_n.PATH.DEVICE
    and each part with a suffix, the parts as squares and the 1/f part twice (once as zero), while the printed
    total matches neither their sum nor its root. The parts are taken, summed as squares."""
    found = {name: float(value) for name, value in
             re.findall(r"^onoise_total\.m\.(\S+)\s*=\s*([-+0-9.eE]+)", text, re.M)}
    parts = {}
    for path, part, value in re.findall(r"^onoise_total_n\.(\S+?\.n[a-z0-9]+_[a-z]v_[np]mos)_([a-z]+)\s*=\s*"
                                        r"([-+0-9.eE]+)\s*$", text, re.M):
        device = parts.setdefault(path, {})
        device[part] = max(device.get(part, 0.0), abs(float(value)))
    for path, device in parts.items():
        found[path] = math.sqrt(sum(device.values()))
        found[path + ".1overf"] = math.sqrt(device.get("flicker", 0.0))
    return found


def node_capacitance(values, devices, fields=None):
    """What the devices add to a node: the gate's capacitance of a device whose gate is on it, the drain's
    of one whose drain is, each the sum of the kit's fields for it."""
    fields = fields or {"gate": ("cgg",), "drain": ("cdd", "capbd")}
    return sum(abs(values[(path, field)]) for path, _, kind in devices for field in fields[kind])


def band_weights(frequency, fc):
    """Weights of the two stages' input noise in the filter's: Gm1 and Gm4 refer to the input with gain 1,
    and of Gm2 and Gm3 the first with gain 1 and the second with abs(1 + j f / (sqrt(2) fc))."""
    return 2.0, 2.0 + frequency ** 2 / (2.0 * fc ** 2)


def split_noise(spectrum):
    """White and 1/f parts of an input-referred density (V2/Hz), from its two ends."""
    (f0, v0), (f1, v1) = spectrum[0], spectrum[-1]
    s0, s1 = v0 ** 2, v1 ** 2
    flicker = (s0 - s1) / (1.0 / f0 - 1.0 / f1)
    white = s1 - flicker / f1
    return max(white, 0.0), max(flicker, 0.0)


def filter_noise(white, flicker, fc, small=None):
    """Input-referred rms noise of the filter over the band, from the white and 1/f parts of Gm1 and Gm4's
    input noise and small, those of Gm2 and Gm3 (the same as Gm1 and Gm4's when not given)."""
    small_white, small_flicker = small if small is not None else (white, flicker)
    low, high = NOISE_BAND
    steps = 400
    points = [low * (high / low) ** (i / steps) for i in range(steps + 1)]

    def density(f):
        large, weight = band_weights(f, fc)
        return (white + flicker / f) * large + (small_white + small_flicker / f) * weight

    total = 0.0
    for f0, f1 in zip(points, points[1:]):
        total += 0.5 * (density(f0) + density(f1)) * (f1 - f0)
    return math.sqrt(total)


def cutoff(gm, c1, c2, pole=math.inf):
    """-3 dB frequency of 1 / (s2 C1 C2 / Gm2 + s C2 / Gm + 1), each Gm with its mirror pole (Hz),
    by bisection over a fixed count."""
    def gain(f):
        s = 2j * math.pi * f
        g = gm / (1 + f * 1j / pole)
        return abs(g * g / (s * s * c1 * c2 + s * c2 * g + g * g))
    low, high = 1e-3, 1e6
    for _ in range(100):
        mid = math.sqrt(low * high)
        if gain(mid) > 1 / math.sqrt(2):
            low = mid
        else:
            high = mid
    return math.sqrt(low * high)


def unit_capacitance(kit, side, corner="nominal"):
    return kit.mim_unit(side, corner)


def mim_side(kit, capacitance):
    """The side in um of a square MIM unit of this capacitance at nominal, by bisection over a fixed count."""
    low, high = 0.0, 1000.0
    for _ in range(60):
        middle = (low + high) / 2
        if unit_capacitance(kit, middle) < capacitance:
            low = middle
        else:
            high = middle
    return (low + high) / 2


@dataclasses.dataclass
class Capacitors:
    """The capacitor units of both nodes, and the differential value of each node at a passive corner."""
    option: str
    side: float
    mim_unit: float
    units: tuple
    gates: tuple
    widths: tuple
    gate_unit: tuple
    parasitic: tuple

    def node(self, index, mim_ratio=1.0, dropped_mim=0, dropped_gates=0):
        """Differential capacitance of node index (0 or 1), a few units taken out if asked.

        A gate unit taken from one side lowers the node by a quarter of the unit, the first-order step. Its
        series value would read higher, but the CMFB holds the common mode of unequal sides in part, and the
        schematic lies between the two, nearer this one."""
        mim = (self.units[index] - dropped_mim) * self.mim_unit * mim_ratio
        gates = (2 * self.gates[index] - dropped_gates) * self.gate_unit[index] / 4
        return self.parasitic[index] + mim + gates

    def share(self, index):
        return self.units[index] * self.mim_unit / self.node(index)

    def mim_um2(self):
        return sum(self.units) * self.side ** 2

    def gate_um2(self):
        return 2 * sum(g * w * GATE_LENGTH for g, w in zip(self.gates, self.widths))

    def footprint_um2(self):
        """Gate capacitors lie under the MIM, so the larger of the two sets the area."""
        return max(self.mim_um2(), self.gate_um2())


def mim_share(option, kit, side, gate_per_um, total, parasitic):
    """MIM share of both nodes: all but the devices for mim, none for mos, and for mix the share at which
    the MIM and the gate capacitors under it take the same area, at most MIM_SHARE_MOST."""
    if option == "mim":
        return 1.0 - parasitic / total
    if option == "mos":
        return 0.0
    mim_area = side ** 2 / unit_capacitance(kit, side)
    gate_area = GATE_LENGTH / gate_per_um
    rest = 1.0 - parasitic / total
    return min(MIM_SHARE_MOST, 4 * rest * gate_area / (mim_area + 4 * gate_area))


def capacitors(kit, gm, fc, parasitic1, parasitic2, option="mim", gate_per_um=0.0, pole=math.inf):
    """Units of C1 and C2 for a capacitor option, fc centred between the passive extremes.

    gate_per_um is the gate capacitance of a gate unit per um of width at vcm, pole each Gm's mirror pole (Hz).
    MIM units are counted in plate-swapped pairs, so every count is even. C1 has C1_MIM_UNITS MIM units and
    C1_UNITS gate units a side, C2 twice as many, and a count doubles where a unit would outgrow its largest
    size or halves where it would fall under its least."""
    if option not in OPTIONS:
        raise kits.UsageError(f"bad capacitor option '{option}'; accepted: {', '.join(OPTIONS)}")
    least, most = kit.CAPS[kit.LPF2["cap"]]["side"]
    parasitic = (parasitic1, parasitic2)
    target, side = fc, most
    for _ in range(12):
        c1 = gm / (2 * math.pi * math.sqrt(2) * target)
        totals = (c1, 2 * c1)
        share = mim_share(option, kit, side, gate_per_um, sum(totals), sum(parasitic))
        units, unit = (0, 0), 0.0
        if share > 0:
            count = C1_MIM_UNITS
            for _ in range(8):
                side = grid(mim_side(kit, share * totals[1] / (2 * count)))
                if side > most:
                    count *= 2
                elif side < least and count > C1_MIM_UNITS:
                    count //= 2
                else:
                    break
            if not least <= side <= most:
                raise Rejected(f"no even count of MIM units fits {least:g} to {most:g} um, {side:g} um at "
                               f"{count} units in C1")
            units, unit = (count, 2 * count), unit_capacitance(kit, side)
        gates, widths, gate_unit = (0, 0), (0.0, 0.0), (0.0, 0.0)
        if option != "mim":
            count = C1_UNITS
            sides = [2 * (totals[k] - parasitic[k] - units[k] * unit) for k in (0, 1)]
            for _ in range(8):
                widths = tuple(grid(sides[k] / ((k + 1) * count * gate_per_um)) for k in (0, 1))
                if max(widths) > GATE_WIDTH[1]:
                    count *= 2
                elif min(widths) < GATE_WIDTH[0] and count > 1:
                    count //= 2
                else:
                    break
            if not (GATE_WIDTH[0] <= min(widths) and max(widths) <= GATE_WIDTH[1]):
                raise Rejected(f"no count of gate units fits {GATE_WIDTH[0]:g} to {GATE_WIDTH[1]:g} um, widths "
                               f"{widths[0]:g} and {widths[1]:g} um at {count} a side in C1")
            gates = (count, 2 * count)
            gate_unit = tuple(w * gate_per_um for w in widths)
        caps = Capacitors(option, side, unit, units, gates, widths, gate_unit, parasitic)
        extremes = {}
        for corner in ("low", "high"):
            ratio = unit_capacitance(kit, side, corner) / unit if unit else 1.0
            extremes[corner] = cutoff(gm, caps.node(0, ratio), caps.node(1, ratio), pole)
        target *= fc / ((extremes["low"] + extremes["high"]) / 2)
    return caps, extremes


def pair_conductances(values, name):
    """A stage's pair gate and source transconductances and its degeneration's conductance."""
    path = chain(name)
    gm_pair = values[(f"{path}.xpa", "gm")]
    gms_pair = gm_pair + values[(f"{path}.xpa", "gmbs")] + values[(f"{path}.xpa", "gds")]
    return gm_pair, gms_pair, values[(f"{path}.xda", "gds")] / 2


def noise_parts(values, spectrum, name):
    """Gm of a stage, its degeneration ratio and the white and 1/f parts of its input noise."""
    gm_pair, gms_pair, conductance = pair_conductances(values, name)
    rho = 2 * conductance / gms_pair
    return gm_pair / 2 * rho / (1 + rho), rho, *split_noise(spectrum)


def matching_ratio(gm, gm_pair):
    """The degeneration ratio that gives a stage whose pair has gm_pair the Gm gm."""
    share = 2 * gm / gm_pair
    if not 0 < share < 1:
        raise Rejected(f"no degeneration gives Gm {gm * 1e9:.4g} nS with a pair of gm {gm_pair * 1e9:.4g} nS")
    return share / (1 - share)


def within_share(divisions, parasitic, gm_first, fc):
    """The second divisions whose C1 keeps the devices' capacitance (F) at DEVICE_SHARE of it or under.

    gm_first is Gm at ibias over FIRST_UNITS alone; Gm and C1 fall as the division rises, the devices'
    capacitance does not."""
    return [units for units in divisions
            if parasitic <= DEVICE_SHARE * gm_first / units / (2 * math.pi * math.sqrt(2) * fc)]


def largest_passing(divisions, attempt, notes):
    """The largest division that attempt passes, and what attempt returned for it. attempt raises Rejected
    for a division that fails, and each failure is noted.

    Every diode's voltage and every branch's current fall as the division rises, so the passing divisions
    are the lowest ones, and a bisection finds the last."""
    divisions = sorted(divisions)
    passed, low, high = None, 0, len(divisions) - 1
    while low <= high:
        middle = (low + high + 1) // 2
        try:
            passed = (divisions[middle], attempt(divisions[middle]))
            low = middle + 1
        except Rejected as exc:
            notes.append(f"ibias over {FIRST_UNITS * divisions[middle]} rejected: {exc}")
            high = middle - 1
    if passed is None:
        raise Rejected(notes[-1] if notes else "no bias division to try")
    return passed


def size(kit, fc, ibias, folder, capacitor=None):
    """Sizes lpf2 for fc (Hz) and ibias (A) on the kit; folder holds the ngspice runs.

    capacitor forces one of OPTIONS, where the kit's own choice is taken by default."""
    check_value("fc", fc, *FC_RANGE, "Hz")
    check_value("ibias", ibias, *IBIAS_RANGE, "nA", scale=1e-9)
    if not hasattr(kit, "LPF2"):
        raise kits.UsageError(f"lpf2 is not sized for kit {kit.NAME} yet; accepted: sky130")
    if capacitor is not None and capacitor not in OPTIONS:
        raise kits.UsageError(f"bad capacitor option '{capacitor}'; accepted: {', '.join(OPTIONS)}")
    design = start(kit, fc, ibias)
    design.capacitor = capacitor or CHOICE[kit.NAME]
    reference = design.unit_current
    values, spectra, _ = probe(design, os.path.join(folder, "start"))
    parts = {name: noise_parts(values, spectra[name], name) for name in design.stages}
    parasitic1 = node_capacitance(values, node_devices(kit)[0], kit.NODE_CAPS) / 2

    # The degeneration's conductance follows its W/L, so its length sets the ratio. Gm1 and Gm4's stage
    # aims at RHO, and Gm2 and Gm3's at the ratio that gives it the same Gm with its own pair.
    gm, rho = parts[LARGE][:2]
    gm *= RHO * (1 + rho) / ((1 + RHO) * rho)
    aims = {LARGE: RHO, SMALL: matching_ratio(gm, pair_conductances(values, SMALL)[0])}
    noise = {}
    for name, stage in design.stages.items():
        rho, white, flicker = parts[name][1:]
        old = stage.degeneration
        stage.degeneration = Shape(old.width, grid(old.length * rho / aims[name]))
        scale = (1 + aims[name]) ** 2 * rho ** 2 / ((1 + rho) ** 2 * aims[name] ** 2)
        noise[name] = (white * scale, flicker * scale)

    # The least current whose noise at 70 C keeps its margin to the noise row. The white part
    # scales as 1/current at a fixed Gm per current, the 1/f part stays.
    def hot_noise(units):
        scale = units * FIRST_UNITS * reference / ibias * HOT / ROOM
        (white, flicker), (small_white, small_flicker) = noise[LARGE], noise[SMALL]
        return filter_noise(white * scale, flicker, fc, (small_white * scale, small_flicker))

    allowed = [units for units in SECOND_UNITS if hot_noise(units) <= NOISE_LIMIT * NOISE_MARGIN]
    if not allowed:
        raise Rejected(f"no bias division of {ibias * 1e9:g} nA keeps the noise under "
                       f"{NOISE_LIMIT * NOISE_MARGIN * 1e6:g} uVrms")

    loaded = within_share(allowed, parasitic1, gm * ibias / (FIRST_UNITS * reference), fc)
    if not loaded:
        raise Rejected(f"no bias division of {ibias * 1e9:g} nA keeps the devices under "
                       f"{DEVICE_SHARE:g} of C1 ({parasitic1 * 1e12:.3g} pF)")
    allowed = loaded

    def attempt(units):
        design.second_units = units
        return reject(design, os.path.join(folder, f"ff70_{units}"))

    design.second_units, hot = largest_passing(allowed, attempt, design.notes)

    # Headroom only grows as the division rises, so the largest division that the diodes pass is the only
    # one left to try.
    sources = headroom(design, os.path.join(folder, "headroom"))
    design.headroom = sources
    design.least_headroom = check_headroom(sources)
    finish(design, folder)
    name = min(hot, key=lambda key: hot[key][0])
    design.predicted["least_diode_ut"] = hot[name][0] / thermal_voltage(HOT)
    design.least_diode = f"{name}, {hot[name][1]}"
    return design


def finish(design, folder):
    """Gm, node capacitances and noise at the chosen current, and the capacitor units from them."""
    kit, fc, ibias = design.kit, design.fc, design.ibias

    # Gm2 and Gm3's degeneration length brought to Gm1 and Gm4's Gm at this current
    for count in range(MATCH_PROBES):
        values, spectra, contributions = probe(design, os.path.join(folder, f"final{count + 1}"))
        gm, rho, white, flicker = noise_parts(values, spectra[LARGE], LARGE)
        gm_small, rho_small, *small = noise_parts(values, spectra[SMALL], SMALL)
        if abs(gm_small / gm - 1) <= GM_MATCH or count == MATCH_PROBES - 1:
            break
        stage = design.stages[SMALL]
        aim = matching_ratio(gm, pair_conductances(values, SMALL)[0])
        stage.degeneration = Shape(stage.degeneration.width, grid(stage.degeneration.length * rho_small / aim))

    # node capacitances in differential terms, the output load included
    node1, node2 = node_devices(kit)
    parasitic1 = node_capacitance(values, node1, kit.NODE_CAPS) / 2
    parasitic2 = (node_capacitance(values, node2, kit.NODE_CAPS) + LOAD) / 2
    pole = values[("pole", LARGE)]
    gate_per_um = sum(abs(values[("xgate", field)]) for field in kit.NODE_CAPS["gate"]) / GATE_WIDTH_PROBE
    caps, extremes = capacitors(kit, gm, fc, parasitic1, parasitic2, design.capacitor, gate_per_um, pole)
    design.cap_side, (design.c1_units, design.c2_units) = caps.side, caps.units
    (design.c1_gates, design.c2_gates), (design.c1_gate_width, design.c2_gate_width) = caps.gates, caps.widths
    design.caps = caps
    total1, total2 = caps.node(0), caps.node(1)
    nominal = cutoff(gm, total1, total2, pole)

    mirrors = tuple(f"{chain(LARGE)}_mir.{device}" for device in ("xm", "xo"))
    flicker_mirrors = sum(v ** 2 for k, v in contributions.items() if k.endswith(".1overf") and k.startswith(mirrors))
    total_noise = sum(v ** 2 for k, v in contributions.items() if k.count(".") == 2)
    current = design.unit_current
    noise = filter_noise(white, flicker, nominal, small)
    gm_pair, gms_pair, conductance = pair_conductances(values, LARGE)
    gm_pair_small, _, conductance_small = pair_conductances(values, SMALL)
    stages = len(design.stages)
    # two tails a CMFB, and with followers a sink under each and their reference diode nu
    cmfb_units = 6 if kit.LPF2.get("cmfb") == "follower" else 2
    design.predicted = {
        "unit_current_na": current * 1e9,
        "pair_gm_ns": gm_pair * 1e9,
        "pair_gms_ns": gms_pair * 1e9,
        "degeneration_ns": conductance * 1e9,
        "gm_ns": gm * 1e9,
        "rho": rho,
        "small_pair_gm_ns": gm_pair_small * 1e9,
        "small_degeneration_ns": conductance_small * 1e9,
        "small_gm_ns": gm_small * 1e9,
        "small_rho": rho_small,
        "c1_pf": total1 * 1e12,
        "c2_pf": total2 * 1e12,
        "parasitic1_pf": parasitic1 * 1e12,
        "parasitic2_pf": parasitic2 * 1e12,
        "fc_hz": nominal,
        "fc_passives_low_hz": extremes["low"],
        "fc_passives_high_hz": extremes["high"],
        "q": math.sqrt(total1 / total2),
        "mirror_pole_hz": pole,
        "small_mirror_pole_hz": values[("pole", SMALL)],
        "irn_uvrms": noise * 1e6,
        "irn_hot_uvrms": filter_noise(white * HOT / ROOM, flicker, nominal, (small[0] * HOT / ROOM, small[1])) * 1e6,
        "flicker_share_pct": 100 * (1 - filter_noise(white, 0, nominal, (small[0], 0)) ** 2 / noise ** 2),
        "mirror_flicker_share_pct": 100 * flicker_mirrors / total_noise if total_noise else 0.0,
        "idd_na": (ibias * (1 + (1 + stages) / FIRST_UNITS) + current * (stages + 4 * 6 + 2 * cmfb_units)) * 1e9,
        "gate_pf_per_um": gate_per_um * 1e12,
        "mim_share1": caps.share(0),
        "mim_share2": caps.share(1),
        "mim_um2": caps.mim_um2(),
        "gate_um2": caps.gate_um2(),
        "cap_um2": caps.footprint_um2(),
        "mim_unit_shift_pct": 100 * (cutoff(gm, total1, caps.node(1, dropped_mim=1), pole) / nominal - 1)
        if caps.units[1] else 0.0,
        "gate_unit_shift_pct": 100 * (cutoff(gm, total1, caps.node(1, dropped_gates=1), pole) / nominal - 1)
        if caps.gates[1] else 0.0,
    }
    return design


# the headroom deck: two copies of the filter, the differential input at either peak
HEADROOM_DECK = """lpf2 headroom
{header}
.temp {temp}
.param vdd={vdd}
{netlist}
Vdd vdd 0 {{vdd}}
Vcm vcm 0 {{vdd/2}}
Vcmi cmi vcm {offset}
{copies}
.control
op
{prints}
.endc
.end
"""

HEADROOM_COPY = """B{copy} vdd ibias_{copy} I = {ibias} * (temper + 273.15) / {room}
Ep{copy} inp_{copy} cmi {copy}_vd 0 0.5
En{copy} inn_{copy} cmi {copy}_vd 0 -0.5
V{copy} {copy}_vd 0 {peak}
X{copy} vdd 0 inp_{copy} inn_{copy} outp_{copy} outn_{copy} vcm ibias_{copy} lpf2
Cp{copy} outp_{copy} 0 {load}
Cn{copy} outn_{copy} 0 {load}"""

HEADROOM_COPIES = (("high", 1), ("low", -1))


def headroom_nodes(kit):
    """Every current source of the filter as the nodes across it, the upper one first."""
    nodes = {}
    for stage in ("gm1", "gm2", "gm3", "gm4"):
        nodes[f"{stage} tail a"] = (f"x{stage}.sa", "0")
        nodes[f"{stage} tail b"] = (f"x{stage}.sb", "0")
        nodes[f"{stage} follower sinks"] = (f"x{stage}.cs", "0")
        nodes[f"{stage} replica source"] = ("vdd", f"x{stage}.vg")
    for node, (positive, negative) in (("1", ("n1p", "n1n")), ("2", ("outp", "outn"))):
        nodes[f"node {node} sinks p"] = (positive, "0")
        nodes[f"node {node} sinks n"] = (negative, "0")
        nodes[f"node {node} output p"] = ("vdd", positive)
        nodes[f"node {node} output n"] = ("vdd", negative)
    for cmfb in ("cmfb1", "cmfb2"):
        nodes[f"{cmfb} tail a"] = ("vdd", f"x{cmfb}.sa")
        nodes[f"{cmfb} tail b"] = ("vdd", f"x{cmfb}.sb")
        if kit.LPF2.get("cmfb") == "follower":
            for follower in ("fp", "fn", "fv"):
                nodes[f"{cmfb} follower sink {follower}"] = (f"x{cmfb}.{follower}", "0")
    return nodes


def copy_node(copy, node):
    """A node of the filter inside one copy of the headroom deck."""
    if node in ("0", "vdd"):
        return node
    if node in ("outp", "outn"):
        return f"{node}_{copy}"
    return f"x{copy}.{node}"


def headroom(design, folder):
    """Each current source's least drain-source voltage over both peaks, from one operating point."""
    process, vdd, kelvin = HEADROOM_CORNER
    nodes = headroom_nodes(design.kit)
    copies, prints = [], []
    for copy, sign in HEADROOM_COPIES:
        copies.append(HEADROOM_COPY.format(copy=copy, ibias=f"{design.ibias:g}", room=ROOM, peak=sign * HEADROOM_PEAK,
                                           load=LOAD))
        for i, (high, low) in enumerate(nodes.values()):
            below = f" - v({copy_node(copy, low)})" if low != "0" else ""
            prints += [f"let head_{copy}_{i} = v({copy_node(copy, high)}){below}",
                       f"print head_{copy}_{i}"]
    deck = HEADROOM_DECK.format(header=design.kit.sim_header(process).rstrip(), temp=f"{kelvin - 273.15:g}",
                                vdd=vdd, netlist=design.netlist(), offset=HEADROOM_OFFSET, copies="\n".join(copies),
                                prints="\n".join(prints))
    _, text = spice.run_text(deck, folder, "headroom", kit=design.kit)
    found = {}
    for i, name in enumerate(nodes):
        values = []
        for copy, _ in HEADROOM_COPIES:
            match = re.search(rf"^head_{copy}_{i}\s*=\s*([-+0-9.eE]+)\s*$", text, re.M)
            values.append(float(match.group(1)) if match else math.nan)
        found[name] = min(values) if all(math.isfinite(v) for v in values) else math.nan
    return found


# Corners of the rejections, all at 70 C. On sky130 pfet_01v8_lvt is fastest at fs, not ff, and its
# diodes sat at 2.5 UT there while they passed at ff, so the fast corner of each polarity is run.
REJECTION_CORNERS = (("ff", 1.32), ("fs", 1.2), ("sf", 1.2))


def reject(design, folder):
    """Both rejections on the sized netlist, from its operating points at the fast corners and 70 C;
    returns the least value of each diode."""
    least = {}
    for corner, vdd in REJECTION_CORNERS:
        values = probe(design, os.path.join(folder, corner), corner=corner, kelvin=HOT, vdd=vdd,
                       operating_point=True)[0]
        found = {name: values.get(("diode", i), math.nan) for i, name in enumerate(diodes(design.kit))}
        check_diodes(found, corner=corner)
        check_gate_leakage({name: (abs(values[(path, "igs")]) + abs(values[(path, "igd")])
                                   + abs(values[(path, "igb")]), values[(path, "id")])
                            for name, (path, _) in GATES.items()}, corner=corner)
        for name, vgs in found.items():
            if name not in least or vgs < least[name][0]:
                least[name] = (vgs, corner)
    return least
