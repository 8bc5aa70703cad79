"""Markdown tables of a sizing study run, from its results.json."""
import json
import sys

CORNERS = ["tt", "ss_hot", "ss_cold", "ff_hot", "ff_cold", "sf_cold", "fs_hot"]


class ReportError(Exception):
    pass


def table(heading, rows):
    lines = ["| " + " | ".join(heading) + " |", "|" + "---|" * len(heading)]
    lines += ["| " + " | ".join(str(cell) for cell in row) + " |" for row in rows]
    return "\n".join(lines) + "\n"


def at(figure):
    return f"{figure['db']:.2f} ({figure['ghz']:.2f})"


def sizes_table(results):
    return table(["name", "value"], [[name, f"{value:g}" if isinstance(value, float) else value]
                                     for name, value in results["sizes"].items()])


def corner_table(results):
    rows = []
    for name in CORNERS:
        figures = results["corners"][name]
        rows.append([name, at(figures["il_db"]), at(figures["iso_db"]), at(figures["s11_db"]),
                     at(figures["s22_db"])])
    return table(["corner", "IL dB (GHz)", "isolation dB (GHz)", "S11 dB (GHz)", "S22 dB (GHz)"], rows)


def stress_table(results):
    rows = []
    for name in CORNERS:
        for state in ("pass", "block"):
            result = results["stress"][f"{name} {state}"]
            peaks = [max(result["peaks"][str(index)][kind] for index in (1, 2, 3)) for kind in ("vgd", "vds", "vgs")]
            row = [name, state] + [f"{value:.3f}" for value in peaks]
            row.append(f"{result['largest_v']:.3f} ({result['largest_at']})")
            row.append(f"{result['line_v']:.3f}")
            if state == "pass":
                row += [f"{result['lowest_drain_v']:.3f}", f"{result['conduction_margin_v']:.3f}",
                        f"{result['forward_v']:.3f}"]
            else:
                row += ["", "", ""]
            row.append("over" if result["largest_v"] > 3.3 else "")
            rows.append(row)
    return table(["corner", "state", "Vgd V", "Vds V", "Vgs V", "largest V", "line V", "lowest drain V",
                  "conduction margin V", "forward bias V", "3.3 V"], rows)


def divider_table(results):
    divider = results["divider"]
    rows = []
    for ratio in sorted(divider["rows"], key=float):
        corners = divider["rows"][ratio]
        worst = max(corners.values(), key=lambda result: result["largest_v"])
        row = [f"{float(ratio):.2f}", f"{worst['largest_v']:.3f} ({worst['corner']})"]
        for name in ("ss_cold", "ff_hot"):
            result = corners[name]
            row.append(f"{result['lowest_drain_v']:.3f} / {result['conduction_margin_v']:.3f} / "
                       f"{result['forward_v']:.3f}")
        row.append(f"{divider['margins'][ratio]:.3f}")
        row.append("meets every limit" if not divider["failures"][ratio] else "; ".join(divider["failures"][ratio]))
        rows.append(row)
    return table(["a", "largest peak V (corner)", "ss_cold lowest drain / margin / forward V",
                  "ff_hot lowest drain / margin / forward V", "least margin V", "result"], rows)


def divider_current_table(results):
    divider = results["divider"]
    rows = []
    for name in CORNERS:
        result = divider["currents"][name]
        rows.append([name, f"{result['vdd']:g}", f"{result['supply_ua']:.3f}", f"{result['line_v']:.4f}"])
    over = "; ".join(divider["current_failures"]) or "none"
    return (f"limit {divider['current_limit_ua']:g} uA without RF; over the limit: {over}\n\n"
            + table(["corner", "vdd V", "ctl_b uA", "line V"], rows))


def fault_table(results):
    rows = []
    for name in CORNERS:
        entry = results["faults"]["table"][name]
        rows.append([name] + [f"{entry[label]['db']:.2f}" for label in ("intact", "halved_width", "middle_open")])
    return table(["corner", "intact dB", "shared width halved dB", "middle device disconnected dB"], rows)


def p1db_table(results):
    rows = []
    for name, result in results["p1db"].items():
        for point in result["points"]:
            rows.append([name, f"{point['power_dbm']:g}", f"{point['compression_db']:.3f}", f"{point['line_v']:.3f}",
                         f"{point['supply_ua']:.2f}"])
    return table(["corner", "Pin dBm", "compression dB", "line V", "ctl_b uA"], rows)


def window_table(results):
    windows = results["p1db_windows"]
    names = sorted(windows, key=float)
    rows = []
    for index, point in enumerate(windows[names[0]]["points"]):
        row = [f"{point['power_dbm']:g}"]
        for name in names:
            other = windows[name]["points"][index]
            row += [f"{other['compression_db']:.3f}", f"{other['line_v']:.3f}"]
        rows.append(row)
    heading = ["Pin dBm"]
    for name in names:
        heading += [f"compression, {name} ns dB", f"line, {name} ns V"]
    return table(heading, rows)


def block_table(results):
    rows = []
    for entry in results["blocks"]:
        figures = entry["table"]
        rows.append([f"{entry['block_pf']:g}", f"{entry['bypass_pf']:g}",
                     f"{figures['tt']['il_db']['db']:.3f}", f"{figures['ff_cold']['il_db']['db']:.3f}",
                     f"{max(figures[c][p]['db'] for c in ('tt', 'ff_cold') for p in ('s11_db', 's22_db')):.2f}",
                     f"{figures['ss_hot']['iso_db']['db']:.2f}"])
    return table(["DC block pF", "gate bypass pF", "IL tt dB", "IL ff_cold dB", "worst S11, S22 dB",
                  "isolation ss_hot dB"], rows)


def lead_table(results):
    lead = results["lead"]
    rows = []
    for row in lead["rows"]:
        rows.append([f"{row['lead_nh']:.4f}", f"{row['iso_db_ss_hot']['db']:.2f}", f"{row['il_db_tt']['db']:.3f}"]
                    + [f"{row[f'{port}_db_{corner}']['db']:.2f}" for corner in ("tt", "ff_cold")
                       for port in ("s11", "s22")])
    held = "held" if lead["met"] else "not held by any lead, best return loss taken"
    return (f"least drawable {lead['least_length_um']:g} um, {lead['least_ph']:.2f} pH; return loss "
            f"{lead['return_db']:g} dB {held}; chosen {lead['chosen_nh']:.4f} nH\n\n"
            + table(["lead nH", "isolation ss_hot dB", "IL tt dB", "S11 tt dB", "S22 tt dB", "S11 ff_cold dB",
                     "S22 ff_cold dB"], rows))


def geometry(spiral):
    return f"{spiral['turns']}, {spiral['od_um']:g}, {spiral['width_um']:g}, {spiral['space_um']:g}"


def loss(row):
    return max(row["il_db_tt"]["db"], row["il_db_ff_cold"]["db"])


def worst_return(row):
    return max(row[f"{port}_db_{corner}"]["db"] for port in ("s11", "s22") for corner in ("tt", "ff_cold"))


def line_rows(rows):
    return [[f"{row['fingers']}", geometry(row), f"{row['half_nh']:.4f}", f"{row['k']:.3f}",
             f"{row['rdc_ohm']:.3f}", f"{row['il_db_tt']['db']:.3f}", f"{row['il_db_ff_cold']['db']:.3f}",
             f"{worst_return(row):.2f}", f"{row['iso_db_ss_hot']['db']:.2f}"] for row in rows]


LINE_HEADING = ["fingers", "turns, od, width, space (um)", "half nH", "k", "rdc ohm", "IL tt dB", "IL ff_cold dB",
                "worst S11, S22 dB", "isolation ss_hot dB"]


def line_table(results):
    """Every candidate at the chosen finger count, and the best of every finger count."""
    line = results["line"]
    chosen = line["chosen"]
    same = [row for row in line["rows"] if row["fingers"] == chosen["fingers"]]
    same.sort(key=lambda row: (row["half_nh"], row["k"]))
    isolation_db, return_db = line["targets"]["isolation_db"], line["targets"]["return_db"]
    best = []
    for fingers in sorted({row["fingers"] for row in line["rows"]}):
        rows = [row for row in line["rows"] if row["fingers"] == fingers and worst_return(row) <= return_db]
        meeting = [row for row in rows if row["iso_db_ss_hot"]["db"] >= isolation_db]
        if meeting:
            best.append(min(meeting, key=loss))
        elif rows:
            best.append(max(rows, key=lambda row: row["iso_db_ss_hot"]["db"]))
    text = (f"target met: {line['met']}; chosen {chosen['fingers']} fingers, {geometry(chosen)}\n\n"
            + table(LINE_HEADING, line_rows(best)) + "\n" + table(LINE_HEADING, line_rows(same)))
    return text


def spiral_table(results):
    spiral = results["spiral"]
    rows = []
    for name, entry in (("least k", spiral["low"]), ("greatest k", spiral["high"]), ("chosen", spiral["chosen"]),
                        (f"k = {spiral['compared']['k']:g}", spiral["compared"]["spiral"])):
        rows.append([name, geometry(entry), f"{entry['inner_um']:g}", f"{entry['half_nh']:.4f}",
                     f"{entry['k']:.3f}", f"{entry['whole_nh']:.4f}", f"{entry['rdc_half_ohm']:.3f}",
                     f"{entry['metal_area_um2']:.0f}"])
    refusal = spiral["compared"]["refusal"] or "none"
    return (f"half inductance tolerance {spiral['tolerance']:.0%}; refusal at k = {spiral['compared']['k']:g}: "
            f"{refusal}\n\n"
            + table(["spiral", "turns, od, width, space (um)", "inner um", "half nH", "k", "whole nH",
                     "rdc ohm", "metal um2"], rows))


def compared_table(results):
    compared = results["spiral"]["compared"]["corners"]
    rows = []
    for name in CORNERS:
        chosen, other = results["corners"][name], compared[name]
        rows.append([name] + [f"{chosen[key]['db']:.2f} / {other[key]['db']:.2f}"
                              for key in ("il_db", "iso_db", "s11_db", "s22_db")])
    return table(["corner", "IL dB", "isolation dB", "S11 dB", "S22 dB"], rows)


def render(results):
    parts = {
        "sizes": sizes_table(results),
        "line": line_table(results),
        "spiral": spiral_table(results),
        "blocks": block_table(results),
        "centre tap lead": lead_table(results),
        "divider": divider_table(results),
        "divider current": divider_current_table(results),
        "corners": corner_table(results),
        "chosen / k compared": compared_table(results),
        "stress": stress_table(results),
        "p1db": p1db_table(results),
        "windows": window_table(results),
        "faults": fault_table(results),
    }
    return "\n".join(f"## {name}\n\n{text}" for name, text in parts.items())


def main(argv):
    if len(argv) != 2:
        print("usage: python -m sizing.report RESULTS_JSON", file=sys.stderr)
        return 2
    try:
        with open(argv[1], encoding="utf-8") as handle:
            results = json.load(handle)
        print(render(results))
    except (OSError, ValueError, KeyError, TypeError) as problem:
        print(f"sizing.report: {argv[1]}: {problem!r}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
