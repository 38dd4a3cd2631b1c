"""Fitting the model's blocks: the filter's resistors, the trim arrays and each OTA in its place."""
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from benches import probe
from benches.measure import read_wrdata
from benches.model import CODES, FULL_SCALE, THD_HZ, replica
from benches.model.fitting import fit_noise, fit_rational, harmonic_phasors, read_trims, third_order
from benches.model.netlist import INTEGRATORS, NETWORK, BenchError, Netlist, printed_values, spice_run, value
from khafil_model import Ota, Passives, Replica

TEST = 0.1           # V on a virtual ground while the network's other ports sit at 0
TWINS = 0.01         # largest relative difference between a resistor and its twin


@dataclass
class Fitted:
    """Every block's parameters at one corner: trims and OTAs by integrator, the OTAs also by code,
    and the calibration's replica with the figures of its run."""
    passives: Passives
    trims: dict
    otas: dict
    replica: Replica
    replica_record: dict


class Blocks:
    """Runs of the filter's blocks through the corner's header and the cells that signoff hands over."""

    def __init__(self, folder, header, cells, vdd):
        self.folder, self.header, self.cells, self.vdd = Path(folder), header, cells, vdd
        self.netlist = Netlist()

    def fit(self):
        passives = self.passives()
        levels = self.levels(passives)
        head = self.head("khafil model: the replica charging at each of its codes")
        decision, record = replica.run(self.folder, head, self.cells, self.vdd)
        return Fitted(passives, self.trims(levels), self.otas(levels), decision, record)

    def head(self, title):
        return [f"* {title}", f".include {self.header}", f".include {self.cells}"]

    def roles(self):
        """{role: (far node, virtual ground)} of each resistor of the model on the p side of the
        filter, and the same for their n-side twins."""
        one, two = self.netlist.cores[1], self.netlist.cores[2]
        roles = {"rin": ("inp", one["inn"]), "r2": (one["outp"], two["inn"]), "r3": (two["outn"], one["inn"]),
                 "rq": (one["outp"], one["inn"]), "rlift1": ("vdd", one["inn"]), "rlift2": ("vdd", two["inn"])}
        twin = {"inp": "inn", one["inn"]: one["inp"], one["outp"]: one["outn"], two["inn"]: two["inp"],
                two["outn"]: two["outp"]}
        return roles, {role: (twin.get(far, far), twin[ground]) for role, (far, ground) in roles.items()}

    # passives: the network as handed over, each virtual ground raised in turn for R at DC and
    # driven alone at 2 MHz for its capacitance
    def passives(self):
        if not probe.has_subcircuit(Path(self.cells).read_text(), NETWORK):
            raise BenchError(f"{self.cells} holds no {NETWORK}; signoff hands the network over as a cell")
        name, ports = self.netlist.network()
        roles, twins = self.roles()
        grounds = sorted({ground for _, ground in list(roles.values()) + list(twins.values())})
        missing = {node for pair in list(roles.values()) + list(twins.values()) for node in pair} - set(ports.values())
        if missing:
            raise BenchError(f"{name} does not reach {', '.join(sorted(missing))}")
        lines = self.head("khafil model: the filter's resistor network at this corner")
        lines += [f"v_{node} {node} 0 dc 0 ac 0" for node in sorted(set(ports.values()) - {"vss"})]
        lines.append(" ".join([name] + ["0" if node == "vss" else node for node in ports.values()] + [NETWORK]))
        lines.append(".control")
        names = []
        for index, ground in enumerate(grounds):
            lines += [f"alter v_{ground} dc = {TEST}", "op"]
            for prefix, table in (("r", roles), ("t", twins)):
                for role, (far, end) in table.items():
                    if end == ground:
                        lines += [f"let {prefix}_{role} = {TEST}/i(v_{far})", f"print {prefix}_{role}"]
                        names.append(f"{prefix}_{role}")
            lines += [f"alter v_{ground} dc = 0", f"alter v_{ground} acmag = 1", "ac lin 1 2meg 2meg",
                      f"let c_{index} = imag(-i(v_{ground}))/(2*pi*2e6)", f"print c_{index}", f"alter v_{ground} acmag = 0"]
            names.append(f"c_{index}")
        lines += [".endc", ".end"]
        found = printed_values(spice_run(self.folder, "passives", "\n".join(lines) + "\n"), names)
        for role in roles:
            if abs(found[f"t_{role}"] / found[f"r_{role}"] - 1) > TWINS:
                raise BenchError(f"{role} is {found[f'r_{role}']:.6g} Ohm on the p side and {found[f't_{role}']:.6g} on the n side")
        values = {role: found[f"r_{role}"] for role in roles}
        values["rin"] += value(self.netlist.fixture_source("rsourcep"))
        capacitance = {}
        for number in INTEGRATORS:
            node = self.netlist.cores[number]["inn"]
            total = found[f"c_{grounds.index(node)}"]
            total += sum(value(rest[-1]) for item, nodes, rest in self.netlist.lpf
                         if item[0].lower() == "c" and node in nodes)
            capacitance[number] = total
        return Passives(c_ground1=capacitance[1], c_ground2=capacitance[2], **values)

    def levels(self, passives):
        """Operating levels of the virtual grounds: the lift against the resistors to the common mode."""
        cm, p = self.netlist.common_mode, passives
        to_cm = 1 / p.rin + 1 / p.r3 + 1 / p.rq
        first = (cm * to_cm + self.vdd / p.rlift1) / (to_cm + 1 / p.rlift1)
        second = (cm / p.r2 + self.vdd / p.rlift2) / (1 / p.r2 + 1 / p.rlift2)
        return {1: first, 2: second}

    # trim: khafil_trim alone, each code, virtual ground at its level and output at the common mode
    def trims(self, levels):
        lines = self.head("khafil model: the trim array at every code")
        lines += [".param code=0", "vsup vdd 0 {vdd}"]
        lines += [f"vt{bit} t{bit} 0 {{vdd*(floor(code/{2 ** bit})-2*floor(code/{2 ** (bit + 1)}))}}" for bit in range(4)]
        for number, level in levels.items():
            lines += [f"vg{number} g{number} 0 dc {level:.6f} ac 0", f"vo{number} o{number} 0 dc {self.netlist.common_mode} ac 0",
                      f"xtrim{number} g{number} o{number} t0 t1 t2 t3 vdd 0 khafil_trim"]
        lines += [".control", "let step = 0", "while step < 16", "alterparam code=$&step", "reset"]
        for number in INTEGRATORS:
            for port, sign in ((f"vg{number}", "-"), (f"vo{number}", "")):
                lines += [f"alter {port} acmag = 1", "ac lin 1 2meg 2meg", f"let y = {sign}i(vg{number})",
                          "let parts = vector(2)", "let parts[0] = real(y)", "let parts[1] = imag(y)",
                          f"echo trim $&step {number} {port[1]} $&parts >> trims.txt", f"alter {port} acmag = 0"]
        lines += ["let step = step+1", "end", ".endc", ".end"]
        target = self.folder / "trims.txt"
        target.unlink(missing_ok=True)
        spice_run(self.folder, "trims", "\n".join(lines) + "\n")
        return read_trims(target)

    def block(self, number, levels, mode, amplitude=0.0):
        """One integrator cut from the filter. mode 'ac' drives its input, 'noise' holds its virtual
        grounds at their level (open loop), 'tran' drives a cosine that starts at t = 0.

        The block is cut from spice/khafil_lpf.sp and benches/fixture.sp, so that it follows every
        change of the filter: the core with its trim arrays, resistors, wire loads and the filter's
        own bias, and the ADC load where the block holds the output. Every node outside the block
        is held by a source at its operating level.
        """
        net = self.netlist
        core = net.cores[number]
        block_nodes = {core["inp"], core["inn"], core["outp"], core["outn"]}
        shared = {"vdd", "vss", "vcm", "trim0", "trim1", "trim2", "trim3"}
        kept, foreign = [], set()
        for name, nodes, rest in net.lpf:
            if name.startswith("xcore") and name != INTEGRATORS[number]["core"]:
                continue
            if not block_nodes & set(nodes) and name != "xbias":
                continue
            if name == INTEGRATORS[number]["core"]:
                nodes = [f"{node}_core" if node in (core["inp"], core["inn"]) else node for node in nodes]
            kept.append(" ".join([name] + ["0" if node == "vss" else node for node in nodes] + rest))
            foreign |= {node for node in nodes if node not in block_nodes | shared and not node.endswith("_core")
                        and node not in (core["ib_tail"], core["ib_sink"], "ibias")}
        drive = INTEGRATORS[number]["drive"]
        lines = self.head(f"khafil model: integrator {number}, {mode}")
        lines += [line for line in net.fixture_text if line.startswith(".param")]
        lines += [line for line in net.fixture_text if line.split()[:1] and
                  (line.split()[0] in ("vsup", "ibias", "vvcm", "rvcm") or line.split()[0][:5] in ("vtrim", "rtrim"))]
        lines += kept
        lines += [f"vsense_{side} {core[side]} {core[side]}_core 0" for side in ("inp", "inn")]
        if mode == "noise":
            lines += [f"vground_p {core['inp']}_hold 0 dc {levels[number]:.6f} ac 1",
                      f"vground_n {core['inn']}_hold 0 dc {levels[number]:.6f}",
                      f"vhold_p {core['inp']} {core['inp']}_hold 0", f"vhold_n {core['inn']} {core['inn']}_hold 0"]
        # the bias outputs of the other core, held so that their mirrors stay on
        spare = {node for number_other, other_core in net.cores.items() if number_other != number
                 for node in (other_core["ib_tail"], other_core["ib_sink"])}
        foreign -= spare
        lines += [f"vspare_{node} {node} 0 0" for node in sorted(spare)]
        other = {node: levels[1] if node in (net.cores[1]["inp"], net.cores[1]["inn"]) else
                 levels[2] if node in (net.cores[2]["inp"], net.cores[2]["inn"]) else net.common_mode for node in foreign}
        for node in sorted(foreign):
            source = node
            if node in ("inp", "inn"):
                resistor = next(item for item in net.fixture if item[1][1] == node and item[0].startswith("rsource"))
                lines.append(" ".join([resistor[0], f"{node}_source", node] + resistor[2]))
                source = f"{node}_source"
            sign = 1 if node == drive[0] else -1
            if node in drive and mode == "ac":
                lines.append(f"vdrive_{node} {source} 0 dc {other[node]:.6f} ac 0.5 {0 if sign > 0 else 180}")
            elif node in drive and mode == "tran":
                # A sine from zero would leave the lossless integrator, which has no DC feedback in
                # the block, offset by a whole amplitude. A cosine has no mean in its integral.
                lines.append(f"bdrive_{node} {source} 0 v = {other[node]:.6f} + {sign * amplitude / 2:.6g}"
                             f"*cos(2*pi*{THD_HZ:g}*time)*u(time-1p)")
            else:
                lines.append(f"vhold_{node} {source} 0 {other[node]:.6f}")
        outputs = {core["outp"], core["outn"]}
        loads = [item for item in net.fixture if item[0][0].lower() in "rc" and outputs & set(item[1])]
        inner = {node for item in loads for node in item[1]} - outputs
        loads += [item for item in net.fixture if item[0][0].lower() == "c" and inner & set(item[1]) and item not in loads]
        lines += [" ".join([name] + nodes + rest) for name, nodes, rest in loads]
        out = f"v({core['outp']}) v({core['outn']})"
        grounds = f"v({core['inp']}) v({core['inn']})"
        lines.append(".control")
        if mode == "ac":
            lines += [f"foreach code {' '.join(map(str, CODES))}", "alterparam code=$code", "reset",
                      "ac dec 40 1k 1g", f"wrdata ota{number}_c{{$code}}.txt {out} {grounds} i(vsense_inp) i(vsense_inn)", "end"]
        elif mode == "noise":
            lines += ["alterparam code=7", "reset", f"noise v({core['outp']},{core['outn']}) vground_p dec 20 1k 100meg 1",
                      "setplot noise1", f"wrdata noise_ota{number}.txt inoise_spectrum"]
        else:
            lines += ["alterparam code=7", "reset", f"save {core['outp']} {core['outn']} {core['inp']} {core['inn']}",
                      "tran 2.5n 12.5u 0 2.5n", "linearize", f"wrdata tran_ota{number}.txt {out} {grounds}"]
        lines += [".endc", ".end"]
        spice_run(self.folder, f"ota{number}_{mode}", "\n".join(lines) + "\n")

    def otas(self, levels):
        """Each OTA's gain, input capacitance, input noise and third-order term, by code for the gain."""
        otas, drive = {}, {}
        for number in INTEGRATORS:
            self.block(number, levels, "ac")
            gains, inputs = {}, []
            for code in CODES:
                frequency, (out_p, out_n, in_p, in_n, sense_p, sense_n) = read_wrdata(self.folder / f"ota{number}_c{code}.txt", 6)
                gain = (out_p - out_n) / (in_p - in_n)
                gains[code] = fit_rational(frequency, gain)
                admittance = (sense_p - sense_n) / (in_p - in_n)
                inputs.append(np.interp(2e6, frequency, admittance.imag / (2 * np.pi * frequency)))
                if code == 7:
                    drive[number] = np.interp(THD_HZ, frequency, np.abs(out_p - out_n))
            self.block(number, levels, "noise")
            frequency, (density,) = read_wrdata(self.folder / f"noise_ota{number}.txt", 1)
            band = (frequency >= 1e3) & (frequency <= 10e6)
            white, corner = fit_noise(frequency[band], density[band] ** 2)
            otas[number] = {code: Ota(gains[code], float(np.mean(inputs)), white, corner) for code in CODES}
            self.block(number, levels, "tran", amplitude=FULL_SCALE / drive[number])
            time, (out_p, out_n, in_p, in_n) = read_wrdata(self.folder / f"tran_ota{number}.txt", 4)
            outputs = harmonic_phasors(time, out_p - out_n, THD_HZ, periods=2, orders=(1, 3))
            grounds = harmonic_phasors(time, in_p - in_n, THD_HZ, periods=2, orders=(3,))
            k3 = third_order(outputs[1], outputs[3], grounds[3], gains[7](3 * THD_HZ))
            for ota in otas[number].values():
                ota.k3 = k3
        return otas
