"""Symbolic small-signal analysis"""

import dataclasses
import math
import re

import numpy
import sympy

# Terminals of a MOS in the order of its netlist line
TERMINALS = ("d", "g", "s", "b")

# Parameters of every device in an operating-point file
CONDUCTANCES = ("gm", "gmbs", "gds")
MATRIX = tuple(f"c{row}{column}" for row in "gdsb" for column in "gdsb")
JUNCTIONS = ("drain_junction", "source_junction")
OVERLAPS = {"gate_source_overlap": ("g", "s"), "gate_drain_overlap": ("g", "d")}
SIZE = re.compile(r"(?i)^([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?$")
SCALE = {"": 1, "t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}

s = sympy.Symbol("s")


class SymbolicError(ValueError):
    pass


@dataclasses.dataclass(frozen=True)
class Device:
    """A MOS of the flattened netlist: its path as ngspice names the instance, its nets and its model."""

    path: str
    nets: tuple
    model: str
    name: str


def number(text, where):
    match = SIZE.match(text)
    if not match:
        raise SymbolicError(f"{where}: {text!r} is not a number")
    return float(match[1]) * SCALE[(match[2] or "").lower()]


def subcircuits(text):
    """{name in lower case: (ports, body lines)} of a SPICE netlist, with continuation lines joined."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            current = words[1].lower()
            found[current] = ([port.lower() for port in words[2:] if "=" not in port], [])
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current][1].append(words)
    return found


def flatten(text, top, instance, nets, models):
    """Every MOS under the subcircuit top, placed as instance with its ports on nets.

    A MOS is an X line whose subcircuit is one of models (the kit's device models). Its path is the ngspice
    path of the instance (lower case, dots). Its name is that of the instance that placed its unit subcircuit,
    less a trailing _N, so that the units of one device share it (XM2_3 gives M2). A MOS placed in the top
    itself, as in an extracted netlist, has no name.
    """
    devices, _ = walk(text, top, instance, nets, models)
    if not devices:
        raise SymbolicError(f"{top} holds no MOS of the models {', '.join(sorted(models))}")
    return devices


def capacitors(text, top, instance, nets, models):
    """Every capacitor element under the subcircuit top as (net, net, value in F), such as an extraction's wiring."""
    return walk(text, top, instance, nets, models)[1]


def walk(text, top, instance, nets, models):
    """The MOS devices and the capacitor elements under the subcircuit top."""
    cells = subcircuits(text)
    if top.lower() not in cells:
        raise SymbolicError(f"the netlist has no subcircuit {top}")
    devices, found = [], []

    def visit(cell, path, joined, placer):
        _, body = cells[cell]
        for words in body:
            kind = words[0][0].lower()
            if kind == "c":
                if len(words) < 4:
                    raise SymbolicError(f"{path}.{words[0].lower()}: a capacitor needs two nets and a value")
                here = [joined.get(node.lower(), f"{path}.{node.lower()}") for node in words[1:3]]
                found.append((*here, number(words[3], f"{path}.{words[0].lower()}")))
                continue
            if kind != "x":
                continue
            nodes = [word for word in words[1:] if "=" not in word]
            subcircuit, nodes = nodes[-1].lower(), nodes[:-1]
            here = [joined.get(node.lower(), f"{path}.{node.lower()}") for node in nodes]
            where = f"{path}.{words[0].lower()}"
            if subcircuit in models:
                if len(here) != 4:
                    raise SymbolicError(f"{where}: a MOS needs four nets, not {len(here)}")
                name = re.sub(r"_\d+$", "", placer[1:]) if placer else ""
                devices.append(Device(where, tuple(here), subcircuit, name))
            elif subcircuit in cells:
                inner = cells[subcircuit][0]
                if len(inner) != len(here):
                    raise SymbolicError(f"{where}: {subcircuit} has {len(inner)} ports, not {len(here)}")
                visit(subcircuit, where, dict(zip(inner, here)), words[0])
            else:
                raise SymbolicError(f"{where}: no subcircuit or device model {subcircuit}")

    ports = cells[top.lower()][0]
    if len(ports) != len(nets):
        raise SymbolicError(f"{top} has {len(ports)} ports, not {len(nets)}")
    visit(top.lower(), instance.lower(), dict(zip(ports, [net.lower() for net in nets])), None)
    return devices, found


def named(devices, reference):
    """The devices with the names of the reference devices on the same gate, bulk and pair of channel nets.

    An extracted netlist names no device, and may write a device's drain and source in either order.
    """
    def key(device):
        drain, gate, source, bulk = device.nets
        return frozenset((drain, source)), gate, bulk

    names = {}
    for device in reference:
        names.setdefault(key(device), device.name)
    found = []
    for device in devices:
        if key(device) not in names:
            raise SymbolicError(f"{device.path} on nets {' '.join(device.nets)} matches no device of the reference")
        found.append(dataclasses.replace(device, name=names[key(device)]))
    return found


def control_lines(devices, device_path, names, output):
    """ngspice control lines that write every parameter of every device to the file output."""
    lines = []
    for device in devices:
        inner = device_path.format(path=device.path, model=device.model)
        for key, name in names.items():
            lines.append(f'echo "{device.path} {key} $&@{inner}[{name}]" >> {output}')
    return lines


def overlap_lines(devices, device_path, per_width):
    """ngspice control lines that print the overlap parameters of each device's model into the log."""
    names = sorted({name for parts in per_width.values() for name in parts})
    lines = []
    for device in devices:
        inner = device_path.format(path=device.path, model=device.model)
        lines += [f'echo "overlaps of {device.path}"', f"showmod {inner} : {' '.join(names)}"]
    return lines


def read_overlaps(log, devices, per_width, point, width):
    """Add each device's gate overlaps in F to its operating point, from the model parameters in the log."""
    found, current = {}, None
    for line in log.splitlines():
        words = line.split()
        if len(words) == 3 and words[:2] == ["overlaps", "of"]:
            current = found.setdefault(words[2].lower(), {})
        elif current is not None and len(words) == 2 and re.fullmatch(r"[a-z]\w*", words[0]):
            try:
                current[words[0]] = float(words[1])
            except ValueError:
                pass
    for device in devices:
        parameters = found.get(device.path)
        if parameters is None:
            raise SymbolicError(f"the log holds no overlap parameters of {device.path}")
        for key, parts in per_width.items():
            missing = [part for part in parts if part not in parameters]
            if missing:
                raise SymbolicError(f"the log gives {device.path} no {', '.join(missing)}")
            point[device.path][key] = sum(parameters[part] for part in parts) * point[device.path][width]
    return point


def read_operating_point(path, devices, keys):
    """{device path: {key: value}} from an operating-point file, every key of every device present."""
    try:
        text = path.read_text()
    except OSError as error:
        raise SymbolicError(f"{path}: {error.strerror or error}") from None
    found = {}
    for number_, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 3:
            raise SymbolicError(f"{path}:{number_}: a line must be 'device key value', not {line!r}")
        found.setdefault(words[0].lower(), {})[words[1]] = number(words[2], f"{path}:{number_}")
    for device in devices:
        values = found.get(device.path)
        if values is None:
            raise SymbolicError(f"{path}: no operating point of {device.path}")
        missing = [key for key in keys if key not in values]
        if missing:
            raise SymbolicError(f"{path}: {device.path} lacks {', '.join(missing)}")
    return found


@dataclasses.dataclass
class Group:
    """Devices of one name in parallel: the nets of their stamp, and the sums of their parameters."""

    name: str
    nets: dict
    values: dict


def groups(devices, point, sign, reversed_frame, frames=None):
    """The devices summed by name, each oriented so that its source is the source of its operating point.

    sign is +1 where the kit writes the capacitance matrix as dQi/dVj and -1 where it writes its off-diagonal
    terms as -dQi/dVj. Where reversed_frame is set, a device that runs with drain and source exchanged reports
    a negative vds (the polarity taken out) and its conductances and matrix in the exchanged frame, as BSIM4 in
    ngspice does, while its junctions and overlaps stay with their own terminals. Otherwise the kit reports every
    value, junctions too, in the frame where the device runs forward (PSP), so a unit whose drain and source an
    extraction named the other way round only takes the nets of its group, or of its reference in frames
    ({name: nets}) where given.
    """
    found = {}
    for device in devices:
        values = point[device.path]
        nets = dict(zip(TERMINALS, device.nets))
        matrix = {(row, column): values[f"c{row}{column}"] * (1 if row == column else sign)
                  for row in "gdsb" for column in "gdsb"}
        junctions = {key: values[key] for key in JUNCTIONS}
        overlaps = {key: values.get(key, 0.0) for key in OVERLAPS}
        group = found.get(device.name)
        if reversed_frame and values["vds"] < 0:
            nets, junctions, overlaps = swapped(nets, junctions, overlaps)
        elif not reversed_frame:
            want = (frames or {}).get(device.name) or (group.nets if group else None)
            if want is not None and nets != want and swapped(nets, {}, {})[0] == want:
                nets = dict(want)
        for key, (a, b) in OVERLAPS.items():
            matrix[(a, a)] += overlaps[key]
            matrix[(b, b)] += overlaps[key]
            matrix[(a, b)] -= overlaps[key]
            matrix[(b, a)] -= overlaps[key]
        if group is None:
            group = found[device.name] = Group(device.name, nets, {key: 0.0 for key in (*CONDUCTANCES, *JUNCTIONS)})
            group.values["matrix"] = {key: 0.0 for key in matrix}
        elif group.nets != nets:
            raise SymbolicError(f"{device.path} is on nets {nets}, not those of the other units of "
                                f"{device.name}, {group.nets}")
        for key in CONDUCTANCES:
            group.values[key] += values[key]
        for key in JUNCTIONS:
            group.values[key] += junctions[key]
        for key, value in matrix.items():
            group.values["matrix"][key] += value
    return list(found.values())


def swapped(nets, junctions, overlaps):
    """Nets, junctions and overlaps with drain and source exchanged."""
    nets = {**nets, "d": nets.get("s"), "s": nets.get("d")}
    if junctions:
        junctions = {"drain_junction": junctions["source_junction"], "source_junction": junctions["drain_junction"]}
    if overlaps:
        overlaps = {"gate_source_overlap": overlaps["gate_drain_overlap"],
                    "gate_drain_overlap": overlaps["gate_source_overlap"]}
    return nets, junctions, overlaps


@dataclasses.dataclass
class Transfer:
    """Iout / Iin of a nodal circuit (G + s C) v = e Iin, Iout = (g + s c) v.

    G and g hold the symbols of every group's conductances, C and c the capacitances as numbers in F, and values
    the value of every symbol at the operating point.
    """

    conductance: object
    capacitance: object
    output_conductance: object
    output_capacitance: object
    input_index: int
    symbols: dict
    values: dict
    nets: list

    def _replaced(self, matrix, column, k):
        replaced = matrix.copy()
        replaced[:, k] = column
        return replaced

    def _unit(self):
        unit = sympy.zeros(self.conductance.shape[0], 1)
        unit[self.input_index] = 1
        return unit

    def polynomials(self):
        """Numerator and denominator in s, every symbol at its value, as coefficient lists, highest power first."""
        matrix = self.conductance.subs(self.values) + s * self.capacitance
        output = self.output_conductance.subs(self.values) + s * self.output_capacitance
        denominator = sympy.Poly(sympy.expand(matrix.det(method="berkowitz")), s)
        numerator = sympy.Integer(0)
        for k in range(matrix.shape[0]):
            if output[k] != 0:
                numerator += output[k] * self._replaced(matrix, self._unit(), k).det(method="berkowitz")
        numerator = sympy.Poly(sympy.expand(numerator), s)
        if denominator.is_zero:
            raise SymbolicError("the nodal matrix is singular: a net has no path to a held net")
        return ([float(value) for value in numerator.all_coeffs()],
                [float(value) for value in denominator.all_coeffs()])

    def response(self, frequencies, values=None):
        """Iout / Iin at each frequency, solved at each point with every symbol at its value or at values."""
        values = self.values if values is None else values
        symbols = list(self.values)
        point = [values[symbol] for symbol in symbols]
        conductance = numpy.array(sympy.lambdify(symbols, self.conductance, "numpy")(*point), dtype=float)
        output = numpy.array(sympy.lambdify(symbols, self.output_conductance, "numpy")(*point), dtype=float)[0]
        capacitance = numpy.array(self.capacitance.tolist(), dtype=float)
        output_capacitance = numpy.array(self.output_capacitance.tolist(), dtype=float)[0]
        unit = numpy.zeros(len(conductance))
        unit[self.input_index] = 1
        found = []
        for frequency in numpy.asarray(frequencies, dtype=float):
            omega = 2j * math.pi * frequency
            voltages = numpy.linalg.solve(conductance + omega * capacitance, unit)
            found.append((output + omega * output_capacitance) @ voltages)
        return numpy.array(found)

    def cutoff_sensitivities(self, frequencies):
        """d ln fc / d ln x of the -3 dB frequency of the whole expression, for every symbol x."""
        base = cutoff(frequencies, 20 * numpy.log10(abs(self.response(frequencies))))
        found = {}
        for symbol, value in self.values.items():
            shifted = []
            for factor in (1 + 1e-4, 1 - 1e-4):
                values = dict(self.values)
                values[symbol] = value * factor
                shifted.append(cutoff(frequencies, 20 * numpy.log10(abs(self.response(frequencies, values)))))
            found[str(symbol)] = (shifted[0] - shifted[1]) / (2e-4 * base) if value else 0.0
        return found

    def dominant_pole(self):
        """The root of the denominator nearest the origin, in rad/s."""
        _, denominator = self.polynomials()
        roots = numpy.roots(denominator)
        if not len(roots):
            raise SymbolicError("the denominator has no root in s")
        return roots[numpy.argmin(abs(roots))]

    def dc_gain_expression(self):
        """H(0) as a ratio of determinants of G, every conductance a symbol."""
        denominator = self.conductance.det(method="berkowitz")
        numerator = sympy.Integer(0)
        for k in range(self.conductance.shape[0]):
            if self.output_conductance[k] != 0:
                numerator += self.output_conductance[k] * self._replaced(self.conductance, self._unit(), k).det(
                    method="berkowitz")
        return numerator / denominator

    def pole_expression(self, capacitance=None):
        """The first-order pole a0 / a1 in rad/s, a0 = det G and a1 its first derivative in s."""
        capacitance = self.capacitance if capacitance is None else capacitance
        first = sympy.Integer(0)
        for k in range(self.conductance.shape[0]):
            if any(value != 0 for value in capacitance[:, k]):
                first += self._replaced(self.conductance, capacitance[:, k], k).det(method="berkowitz")
        return self.conductance.det(method="berkowitz") / first

    def value(self, expression):
        return float(expression.subs(self.values))

    def sensitivities(self, expression):
        """d ln f / d ln x of an expression for every symbol x, at the operating point."""
        symbols = list(self.values)
        function = sympy.lambdify(symbols, expression, "math")
        point = [self.values[symbol] for symbol in symbols]
        base = function(*point)
        found = {}
        for i, symbol in enumerate(symbols):
            step = point[i] * 1e-6 if point[i] else 1e-12
            up, down = list(point), list(point)
            up[i] += step
            down[i] -= step
            derivative = (function(*up) - function(*down)) / (2 * step)
            found[str(symbol)] = derivative * point[i] / base
        return found


def transfer(groups_, capacitors, grounds, input_net, output_net):
    """Iout / Iin of a circuit of MOS groups and capacitors.

    Every net in grounds is held at AC (supplies, held nodes and the output's source), the input current flows
    into input_net, and the output is the current that the devices draw from output_net, which must be held.
    Each group gets symbols gm_NAME, gmbs_NAME and gds_NAME, and every capacitance is a number in F.
    """
    grounds = {net.lower() for net in grounds}
    output_net = output_net.lower()
    if output_net not in grounds:
        raise SymbolicError(f"the output net {output_net} must be held at AC")
    nets = sorted({net for group in groups_ for net in group.nets.values()} |
                  {net for a, b, _ in capacitors for net in (a, b)})
    free = [net for net in nets if net not in grounds]
    if input_net.lower() not in free:
        raise SymbolicError(f"the input net {input_net} is not a free net of the circuit")
    index = {net: i for i, net in enumerate(free)}
    size = len(free)
    conductance, capacitance = sympy.zeros(size, size), sympy.zeros(size, size)
    output_conductance, output_capacitance = sympy.zeros(1, size), sympy.zeros(1, size)
    symbols, values = {}, {}

    def add(row, column, value, charge=False):
        if column not in index:
            return
        matrix, output = (capacitance, output_capacitance) if charge else (conductance, output_conductance)
        if row in index:
            matrix[index[row], index[column]] += value
        elif row == output_net:
            output[index[column]] += value

    # devices: drain current gm vgs + gds vds + gmbs vbs, and the charge matrix with the junctions
    for group in groups_:
        name = re.sub(r"\W", "_", group.name)
        gm, gmbs, gds = (sympy.Symbol(f"{key}_{name}") for key in CONDUCTANCES)
        for symbol, key in ((gm, "gm"), (gmbs, "gmbs"), (gds, "gds")):
            symbols[str(symbol)] = symbol
            values[symbol] = group.values[key]
        nets = group.nets
        drain = {"g": gm, "d": gds, "b": gmbs, "s": -(gm + gds + gmbs)}
        for terminal, value in drain.items():
            add(nets["d"], nets[terminal], value)
            add(nets["s"], nets[terminal], -value)
        charge = dict(group.values["matrix"])
        for key, (a, b) in (("drain_junction", ("d", "b")), ("source_junction", ("s", "b"))):
            value = group.values[key]
            charge[(a, a)] += value
            charge[(b, b)] += value
            charge[(a, b)] -= value
            charge[(b, a)] -= value
        for (row, column), value in charge.items():
            add(nets[row], nets[column], sympy.Float(value), charge=True)

    # capacitors
    for a, b, value in capacitors:
        for row, column, sign in ((a, a, 1), (b, b, 1), (a, b, -1), (b, a, -1)):
            add(row, column, sign * sympy.Float(value), charge=True)
    return Transfer(conductance, capacitance, output_conductance, output_capacitance, index[input_net.lower()],
                    symbols, values, free)


def cutoff(frequencies, gains_db):
    """The frequency where the gain falls 3 dB under its value at the first frequency, interpolated in log f."""
    reference = gains_db[0]
    for i in range(1, len(frequencies)):
        if gains_db[i] <= reference - 3.0:
            f1, f2, g1, g2 = frequencies[i - 1], frequencies[i], gains_db[i - 1], gains_db[i]
            fraction = (reference - 3.0 - g1) / (g2 - g1)
            return 10 ** (math.log10(f1) + fraction * (math.log10(f2) - math.log10(f1)))
    raise SymbolicError("the gain never falls 3 dB under its value at the first frequency")


def compare(symbolic_pole, ac_pole, symbolic_gain_db, ac_gain_db, pole_bound=0.05, gain_bound=0.5):
    """The errors of the expression against .ac and whether both are within their bounds."""
    if symbolic_pole <= 0 or ac_pole <= 0:
        raise SymbolicError(f"a pole must be positive, not {symbolic_pole} and {ac_pole}")
    pole_error = symbolic_pole / ac_pole - 1
    gain_error = symbolic_gain_db - ac_gain_db
    return pole_error, gain_error, abs(pole_error) <= pole_bound and abs(gain_error) <= gain_bound
