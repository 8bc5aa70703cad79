"""The ideal-network half of the sizing study: both sweeps, their ngspice decks and the agreement."""
import os
import sys
from dataclasses import dataclass

from sizing import agreement, ideal_spice, kit, network, plots, sweeps

RUNS = os.path.join(kit.ROOT, "build", "sizing", "ideal")


@dataclass
class Study:
    stages: sweeps.StageSweep
    coupling: sweeps.CouplingSweep
    agreement: agreement.Agreement
    networks: dict              # sweep -> label -> network, as simulated

    def elements(self):
        """Element values of every simulated network, one row each."""
        rows = []
        for sweep, networks in self.networks.items():
            for label, net in networks.items():
                device = net.device
                rows.append({
                    "sweep": sweep, "network": label, "stages": net.stages, "width_um": device.width_um,
                    "ron_ohm": device.ron, "roff_ohm": device.roff, "coff_ff": device.coff * 1e15,
                    "inductance_nh": net.inductance * 1e9, "coupling": getattr(net, "coupling", 0.0),
                    "resistance_ohm": net.resistance, "line_nh": net.line_inductance * 1e9})
        return rows

    def stage_table(self):
        lines = ["| n | width (um) | section (nH) | line (nH) | worst S11 (dB) | IL worst (dB) | "
                 "isolation tt (dB) | isolation ss_hot (dB) |",
                 "|---|---|---|---|---|---|---|---|"]
        for choice in self.stages.choices:
            net = choice.network
            width = f"{net.device.width_um:g}" + (" (widest, short of 35 dB)" if choice.limited_by_table else "")
            lines.append(f"| {choice.stages} | {width} | {net.inductance * 1e9:.4f} | "
                         f"{net.line_inductance * 1e9:.4f} | {choice.worst_s11_db:.2f} | "
                         f"{choice.insertion_db:.3f} | {choice.isolation_db:.2f} | "
                         f"{choice.isolation_corner_db:.2f} |")
        return "\n".join(lines) + "\n"

    def coupling_table(self):
        lines = ["| k | L each half (nH) | M (nH) | centre (GHz) | least S11 (GHz) | worst S11 (dB) | "
                 "IL worst (dB) | isolation 5.5 GHz (dB) |",
                 "|---|---|---|---|---|---|---|---|"]
        for point in self.coupling.points:
            net = point.network
            lines.append(f"| {point.coupling:.1f} | {net.inductance * 1e9:.4f} | {net.mutual * 1e9:.4f} | "
                         f"{point.centre / 1e9:.3f} | {point.least_s11 / 1e9:.3f} | "
                         f"{point.worst_s11_db:.2f} | {point.insertion_db:.3f} | {point.isolation_db:.2f} |")
        return "\n".join(lines) + "\n"


def python_points(sweep, networks, frequencies):
    points = {}
    for label, net in networks.items():
        for state in network.STATES:
            response = network.response(net, frequencies, state)
            for quantity, values in (("s21_db", response.s21_db), ("s11_db", response.s11_db)):
                points[(sweep, label, state, quantity)] = list(zip(frequencies, values))
    return points


def run(devices_csv, folder):
    devices = network.read_devices(devices_csv)
    stages = sweeps.stage_sweep(devices)
    coupling = sweeps.coupling_sweep(sweeps.chosen_device(stages))
    os.makedirs(folder, exist_ok=True)

    python, spice = {}, {}
    for sweep, result in (("stage", stages), ("coupling", coupling)):
        python.update(python_points(sweep, result.networks, result.frequencies))
        simulated = ideal_spice.simulate(f"{sweep} sweep, ideal networks", result.networks,
                                         result.frequencies, folder, f"ideal_{sweep}")
        for (label, state, quantity), values in simulated.items():
            spice[(sweep, label, state, quantity)] = values
    outcome = agreement.compare(python, spice)
    return Study(stages, coupling, outcome, {"stage": stages.networks, "coupling": coupling.networks})


def report(study):
    lines = ["stage sweep (curves at tt, width for 35 dB at ss_hot, line for return loss):", study.stage_table(),
             f"coupling sweep ({study.coupling.width_um:g} um devices):", study.coupling_table(),
             study.agreement.grouped_table(), study.agreement.summary()]
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print("usage: python -m sizing.ideal DEVICES_CSV OUTDIR", file=sys.stderr)
        return 2
    devices_csv, folder = argv[1], argv[2]
    try:
        study = run(devices_csv, RUNS)
    except (network.DevicesError, sweeps.SweepError, ideal_spice.SpiceOutputError,
            agreement.AgreementError, kit.SimError) as problem:
        print(f"sizing.ideal: {problem}", file=sys.stderr)
        return 2
    os.makedirs(folder, exist_ok=True)
    plots.stage_plot(study.stages, os.path.join(folder, "sizing_stages.png"))
    plots.coupling_plot(study.coupling, os.path.join(folder, "sizing_coupling.png"))
    print(report(study))
    return 0 if study.agreement.passed else 1


if __name__ == "__main__":
    sys.exit(main(sys.argv))
