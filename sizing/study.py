"""The sizing study: ideal sweeps, kit-device choice, and the figures of the choice."""
import argparse
import json
import math
import os
import time

from sizing import device, drawable, ideal, junctions, kit, largesignal, partial, report, sizes, smallsignal, switch

SIZES = os.path.join(kit.ROOT, "designs", "spst.sizes")
DEVICES = os.path.join(kit.ROOT, "sizing", "devices.csv")
DOC = os.path.join(kit.ROOT, "doc")
RUNS = os.path.join(kit.ROOT, "build", "sizing", "study")

# FIXED CHOICES
FIXED = {
    "device_finger_um": 10.0,   # widest finger the kit's models are characterised on
    "device_length_um": 0.45,
    "gate_feed_kohm": 2.0,
    "pwell_feed_kohm": 10.0,
    "nwell_feed_kohm": 10.0,
    "strap_ohm": 1.0,
    "ctlb_bypass_pf": 2.0,
}
STRAP_LENGTH_UM = 50.0          # source bus to the coplanar ground, TopMetal1
LEAD_LENGTH_UM = 45.0           # centre tap to M2, TopMetal2, while no spiral is chosen
LEAD_WIDTH_UM = 10.0
# rbias + rdown. The bcs sheet and 125 C put rhigh some 40 % below nominal at
# ff_hot, so 5 uA from ctl_b there needs about 1000 kohm, not the 730 kohm of
# the nominal resistance at 3.63 V.
DIVIDER_KOHM = 1040.0

# CHOICE GRIDS
FINGERS = list(range(36, 58, 2))
BLOCKS_PF = [3.0, 4.0, 6.0]
BYPASSES_PF = [1.0, 2.0, 4.0]
RATIOS = [0.30, 0.35, 0.40, 0.45, 0.50, 0.55, 0.60]
LEADS_NH = [0.05, 0.075, 0.10, 0.125, 0.15]
WORKERS = 6                     # ngspice runs at once, one thread each
ISOLATION_TARGET_DB = 35.0
ISOLATION_MARGIN_DB = 0.5       # kept for mismatch and the drawn layout
RETURN_TARGET_DB = -12.0
COMPARED_K = 0.3                # the coupling of the first sizing, drawn as gintar::spst -k picks it

# DRAWN LEAD
# A straight Metal4 and Metal5 run from the centre tap on the inner turn. The
# shortest crosses the winding and reaches M2 16 um past its outer edge.
DRAWN_LEAD_WIDTH_UM = 10.9      # lead and the stack's margin on Metal5
DRAWN_LEAD_THICKNESS_UM = partial.THICKNESS_UM["Metal4"] + partial.THICKNESS_UM["Metal5"]
LEAD_DROP_UM = 16.0


class StudyError(Exception):
    pass


def log(message):
    print(message, flush=True)


def strap_estimates(fingers):
    bus = partial.source_bus_um(FIXED["device_finger_um"], fingers)
    row = partial.row_um(fingers, FIXED["device_length_um"])
    bus_ph = partial.strap_ph(row, bus, partial.THICKNESS_UM["Metal2"])
    strap_ph = partial.strap_ph(STRAP_LENGTH_UM, bus, partial.THICKNESS_UM["TopMetal1"])
    lead_ph = partial.strap_ph(LEAD_LENGTH_UM, LEAD_WIDTH_UM, partial.THICKNESS_UM["TopMetal2"])
    return bus_ph + strap_ph, lead_ph


def wells_for(fingers, vdd, folder):
    """Junctions at the lowest reverse bias of the corners, where they are largest."""
    device = {"device_finger_um": FIXED["device_finger_um"], "device_fingers": fingers,
              "device_length_um": FIXED["device_length_um"]}
    return junctions.switch_wells(device, vdd, os.path.join(folder, "wells"))


def base_sizes(fingers, spiral):
    strap_ph, lead_ph = strap_estimates(fingers)
    values = dict(FIXED)
    values.update({
        "device_fingers": float(fingers),
        "lead_nh": round(lead_ph * 1e-3, 4),
        "block_pf": 4.0,
        "gate_bypass_pf": 2.0,
        "rbias_kohm": DIVIDER_KOHM / 2,
        "rdown_kohm": DIVIDER_KOHM / 2,
        "strap_ph": round(strap_ph, 1),
    })
    values.update(drawable.sizes_of(spiral))
    return values


def choose_line(corners, folder, lowest_vdd, spirals):
    """Device fingers and spiral: least loss that meets isolation and match,
    or the most isolation that meets match when no point reaches the target."""
    rows, wells_by_fingers = [], {}
    for fingers in FINGERS:
        geometry, wells = wells_for(fingers, lowest_vdd, folder)
        wells_by_fingers[fingers] = (geometry, wells)
        found = smallsignal.choose_devices(base_sizes(fingers, spirals[0]), [fingers], spirals,
                                           os.path.join(folder, "line"), wells=wells, corners=corners)
        rows.extend(found)
    try:
        chosen, met = smallsignal.pick_or_isolate(rows, ISOLATION_TARGET_DB + ISOLATION_MARGIN_DB,
                                                  RETURN_TARGET_DB)
    except smallsignal.SmallSignalError as problem:
        raise StudyError(f"no finger count and spiral: {problem}") from problem
    return chosen, met, rows, wells_by_fingers


def block_row(block, bypass, table):
    row = {"block_pf": block, "bypass_pf": bypass}
    for corner in ("tt", "ff_cold"):
        for figure in ("il_db", "s11_db", "s22_db"):
            row[f"{figure}_{corner}"] = table[corner][figure]
    row["iso_db_ss_hot"] = table["ss_hot"]["iso_db"]
    return row


def choose_blocks(values, wells, corners, folder):
    """DC block and gate bypass by the same rule as the line."""
    rows = []
    for block in BLOCKS_PF:
        for bypass in BYPASSES_PF:
            trial = dict(values, block_pf=block, gate_bypass_pf=bypass)
            table = smallsignal.corner_table(trial, [corners["tt"], corners["ff_cold"], corners["ss_hot"]],
                                             os.path.join(folder, f"block{block:g}_bypass{bypass:g}"), wells=wells)
            rows.append((block, bypass, table))
    try:
        best, met = smallsignal.pick_or_isolate([block_row(*row) for row in rows],
                                                ISOLATION_TARGET_DB + ISOLATION_MARGIN_DB, RETURN_TARGET_DB)
    except smallsignal.SmallSignalError as problem:
        raise StudyError(f"no DC block and gate bypass pair: {problem}") from problem
    return (best["block_pf"], best["bypass_pf"]), met, rows


def least_lead(turns, od_um, width_um, space_um):
    """Length in um and partial self inductance in pH of the shortest lead that
    reaches M2 from the centre tap of a spiral."""
    try:
        hole = od_um - 2 * turns * width_um - 2 * (turns - 1) * space_um
        if not hole > 0:
            raise partial.PartialError(f"the inner diameter is {hole:g} um")
        length = (od_um - hole) / 2 + LEAD_DROP_UM
        return length, partial.strap_ph(length, DRAWN_LEAD_WIDTH_UM, DRAWN_LEAD_THICKNESS_UM)
    except (TypeError, partial.PartialError) as problem:
        raise StudyError(f"no lead for the spiral {turns}, {od_um}, {width_um}, {space_um}: {problem}") from problem


def lead_grid(least_ph, leads_nh=LEADS_NH):
    """The least lead, rounded up to 0.1 pH so that it is never drawn shorter,
    and every lead of the grid above it, in nH."""
    if not (isinstance(least_ph, (int, float)) and math.isfinite(least_ph) and least_ph > 0):
        raise StudyError(f"least lead {least_ph!r} pH is not a positive inductance")
    least_nh = math.ceil(round(least_ph * 10, 6)) / 1e4
    return [least_nh] + [lead for lead in sorted(leads_nh) if lead > least_nh]


LEAD_FIGURES = ("iso_db_ss_hot", "il_db_tt", "il_db_ff_cold", "s11_db_tt", "s22_db_tt", "s11_db_ff_cold",
                "s22_db_ff_cold")


def worst_return_db(row):
    return max(row[f"{port}_db_{corner}"].db for port in ("s11", "s22") for corner in ("tt", "ff_cold"))


def lead_row(lead_nh, table):
    row = {"lead_nh": lead_nh}
    for name in LEAD_FIGURES:
        figure_name, corner = name.split("_db_")
        row[name] = table[corner][f"{figure_name}_db"]
    return row


def choose_lead(rows, return_db=RETURN_TARGET_DB):
    """The lead of greatest isolation at ss_hot among those that hold the return
    loss at tt and ff_cold, and True, or the lead of best return loss and False
    when none holds it. Ties go to the shorter lead, and an empty scan raises."""
    if not rows:
        raise StudyError("no centre tap lead was scanned")
    for row in rows:
        missing = [name for name in ("lead_nh", *LEAD_FIGURES) if name not in row]
        if missing:
            raise StudyError(f"lead row {row.get('lead_nh')!r} lacks {', '.join(missing)}")
        values = [row["lead_nh"]] + [getattr(row[name], "db", None) for name in LEAD_FIGURES]
        if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values) \
                or row["lead_nh"] <= 0:
            raise StudyError(f"lead row {row['lead_nh']!r} holds a figure that is not a number")
    holding = [row for row in rows if worst_return_db(row) <= return_db]
    if holding:
        return max(holding, key=lambda row: (row["iso_db_ss_hot"].db, -row["lead_nh"])), True
    return min(rows, key=lambda row: (worst_return_db(row), row["lead_nh"])), False


def scan_leads(values, leads, wells, corners, folder):
    rows = []
    for lead in leads:
        table = smallsignal.corner_table(dict(values, lead_nh=lead),
                                         [corners["tt"], corners["ff_cold"], corners["ss_hot"]],
                                         os.path.join(folder, f"lead{lead * 1e3:g}ph"), wells=wells)
        rows.append(lead_row(lead, table))
    return rows


def compared_spiral(table, half_nh, coupling=COMPARED_K):
    """The geometry gintar::spst -k would draw at this inductance, or the
    nearest one with the reason it would be refused."""
    try:
        return drawable.at_coupling(table, half_nh, coupling), ""
    except drawable.DrawableError as problem:
        return drawable.nearest(table, half_nh, coupling), str(problem)


def margins(results, lower_corners=largesignal.LOWER_CORNERS):
    """Least margin of a ratio: to the rating at every corner, and to conduction
    and to forward bias at the corners of the lower bound."""
    least = min(largesignal.RATING_V - result.largest_v for result in results.values())
    for name in lower_corners:
        result = results[name]
        least = min(least, result.conduction_margin_v, largesignal.FORWARD_LIMIT_V - result.forward_v)
    return least


def choose_ratio(scan):
    """The passing ratio with the largest least margin, or, when none passes,
    the ratio with the largest least margin, which is then negative."""
    candidates = scan.passing or list(scan.rows)
    chosen = max(candidates, key=lambda ratio: (margins(scan.rows[ratio]), -ratio))
    return chosen, bool(scan.passing)


def figure(value):
    return {"db": round(value.db, 4), "ghz": round(value.frequency / 1e9, 4)}


def plain(result):
    """Dataclasses and figures as JSON-ready values."""
    if hasattr(result, "__dataclass_fields__"):
        return {name: plain(getattr(result, name)) for name in result.__dataclass_fields__
                if name not in ("waves",)}
    if isinstance(result, dict):
        return {str(key): plain(value) for key, value in result.items()}
    if isinstance(result, (list, tuple)):
        return [plain(value) for value in result]
    if isinstance(result, float):
        return float(f"{result:.7g}")
    return result


def heading(met, lead_met=True):
    lines = ["Sizes of gintar_spst, read by the Tcl package (gintar::read_sizes) and by sizing/.",
             "Generated by make sizing (sizing/study.py); edit the study, not this file."]
    if met:
        lines.append(f"Chosen among the drawable spirals at the point of least loss with {ISOLATION_TARGET_DB:g} + "
                     f"{ISOLATION_MARGIN_DB:g} dB isolation at ss_hot and {RETURN_TARGET_DB:g} dB return loss "
                     "at tt and ff_cold.")
    else:
        lines.append(f"No drawable spiral reaches {ISOLATION_TARGET_DB:g} + {ISOLATION_MARGIN_DB:g} dB isolation "
                     f"at ss_hot; chosen at the most isolation with {RETURN_TARGET_DB:g} dB return loss at tt "
                     "and ff_cold.")
    if lead_met:
        lines.append(f"Centre tap lead of most isolation at ss_hot with {RETURN_TARGET_DB:g} dB return loss.")
    else:
        lines.append(f"No centre tap lead holds {RETURN_TARGET_DB:g} dB return loss; the lead of best return "
                     "loss is taken.")
    return "\n".join(lines)


def run(folder=RUNS, sizes_path=SIZES, doc=DOC, quick=False):
    begun = time.monotonic()
    smallsignal.PARALLEL = WORKERS
    corners = kit.load_corners()
    lowest_vdd = min(corner.vdd for corner in corners.values())
    results = {}

    log("device table")
    device.main(["--output", DEVICES, "--folder", os.path.join(folder, "devices")])

    log("ideal sweeps and their ngspice agreement")
    ideal_study = ideal.run(DEVICES, os.path.join(folder, "ideal"))
    print(ideal.report(ideal_study))
    if not ideal_study.agreement.passed:
        raise StudyError("Python and ngspice disagree on the ideal networks")
    from sizing import plots
    plots.stage_plot(ideal_study.stages, os.path.join(doc, "sizing_stages.png"))
    plots.coupling_plot(ideal_study.coupling, os.path.join(doc, "sizing_coupling.png"))
    results["ideal"] = {"stages": ideal_study.stage_table(), "coupling": ideal_study.coupling_table(),
                        "agreement": ideal_study.agreement.summary()}

    log("drawable spirals")
    try:
        drawn = drawable.read()
        spirals = drawable.candidates(drawn)
    except drawable.DrawableError as problem:
        raise StudyError(str(problem)) from problem
    log(f"{len(spirals)} candidate spirals of {len(drawn)} drawable geometries")

    log("device and spiral on the kit-device schematic")
    chosen, line_met, rows, wells_by_fingers = choose_line(corners, os.path.join(folder, "line"), lowest_vdd,
                                                           spirals)
    fingers = int(chosen["fingers"])
    spiral = drawable.find(drawn, chosen["turns"], chosen["od_um"], chosen["width_um"], chosen["space_um"])
    values = base_sizes(fingers, spiral)
    least_length_um, least_ph = least_lead(spiral.turns, spiral.od_um, spiral.width_um, spiral.space_um)
    leads = lead_grid(least_ph)
    values["lead_nh"] = leads[0]
    geometry, wells = wells_by_fingers[fingers]
    if not line_met:
        log(f"no finger count and spiral reaches {ISOLATION_TARGET_DB + ISOLATION_MARGIN_DB:g} dB at ss_hot; "
            f"taking the most isolation that meets return loss, "
            f"{chosen['iso_db_ss_hot'].db:.2f} dB with {fingers} fingers and {spiral.label()}")
    results["line"] = {"chosen": plain({key: (figure(value) if hasattr(value, "db") else value)
                                        for key, value in chosen.items()}),
                       "met": line_met,
                       "targets": {"isolation_db": ISOLATION_TARGET_DB + ISOLATION_MARGIN_DB,
                                   "return_db": RETURN_TARGET_DB},
                       "candidates": [drawable.plain(each) for each in spirals],
                       "rows": [plain({key: (figure(value) if hasattr(value, "db") else value)
                                       for key, value in row.items()}) for row in rows],
                       "geometry": geometry, "wells": plain(wells)}

    log("DC blocks and gate bypass")
    (block, bypass), blocks_met, block_rows = choose_blocks(values, wells, corners, os.path.join(folder, "blocks"))
    values.update(block_pf=block, gate_bypass_pf=bypass)
    results["blocks"] = [{"block_pf": b, "bypass_pf": g,
                          "table": {name: {key: figure(value) for key, value in figs.items()}
                                    for name, figs in table.items()}} for b, g, table in block_rows]
    results["blocks_met"] = blocks_met

    log(f"centre tap lead from {least_length_um:g} um ({leads[0] * 1e3:g} pH) up")
    lead_rows = scan_leads(values, leads, wells, corners, os.path.join(folder, "lead"))
    chosen_lead, lead_met = choose_lead(lead_rows)
    values["lead_nh"] = chosen_lead["lead_nh"]
    for row in lead_rows:
        log(f"lead {row['lead_nh'] * 1e3:6.1f} pH: isolation {row['iso_db_ss_hot'].db:.2f} dB at ss_hot, "
            f"IL {row['il_db_tt'].db:.3f} dB at tt, worst return {worst_return_db(row):.2f} dB")
    if not lead_met:
        log(f"no lead holds {RETURN_TARGET_DB:g} dB return loss at tt and ff_cold; taking the best return loss, "
            f"{worst_return_db(chosen_lead):.2f} dB with {values['lead_nh'] * 1e3:g} pH")
    results["lead"] = {"least_length_um": round(least_length_um, 4), "least_ph": round(least_ph, 4),
                       "return_db": RETURN_TARGET_DB, "chosen_nh": values["lead_nh"], "met": lead_met,
                       "rows": [{key: (figure(value) if hasattr(value, "db") else value)
                                 for key, value in row.items()} for row in lead_rows]}

    log("line bias divider")
    scan = largesignal.divider_scan(values, list(corners.values()), RATIOS, os.path.join(folder, "divider"),
                                    total_kohm=DIVIDER_KOHM, wells=wells, workers=WORKERS)
    largesignal.print_scan(scan)
    ratio, met = choose_ratio(scan)
    values = largesignal.with_divider(values, ratio, DIVIDER_KOHM)
    values["rbias_kohm"], values["rdown_kohm"] = round(values["rbias_kohm"], 3), round(values["rdown_kohm"], 3)
    results["divider"] = {"ratio": ratio, "met": met, "passing": scan.passing,
                          "margins": {str(key): round(margins(rows), 4) for key, rows in scan.rows.items()},
                          "failures": {str(key): value for key, value in scan.failures.items()},
                          "rows": plain(scan.rows)}

    log("divider current without RF")
    jobs = [(values, corner, os.path.join(folder, "divider_current"), wells) for corner in corners.values()]
    currents = largesignal.in_parallel(largesignal.divider_current, jobs, WORKERS)
    over = largesignal.divider_failures(currents)
    largesignal.print_divider_currents(currents, over)
    results["divider"]["currents"] = {result.corner: plain(result) for result in currents}
    results["divider"]["current_limit_ua"] = largesignal.DIVIDER_LIMIT_UA
    results["divider"]["current_failures"] = over

    ordered = {name: values[name] for name in ORDER}
    sizes.write(sizes_path, ordered, heading(line_met and blocks_met, lead_met))
    log(f"sizes written to {sizes_path}")

    log("figures of the choice")
    results["corners"] = {name: {key: figure(value) for key, value in figs.items()} for name, figs in
                          smallsignal.corner_table(values, list(corners.values()),
                                                   os.path.join(folder, "corners"), wells=wells).items()}

    log(f"drawable k near {spiral.half_nh:.4g} nH and the spiral at k = {COMPARED_K:g}")
    low, high = drawable.k_range(drawn, spiral.half_nh)
    compared, refusal = compared_spiral(drawn, spiral.half_nh)
    if refusal:
        log(f"gintar::spst -k {COMPARED_K:g} would be refused: {refusal}")
    compared_values = dict(values, **drawable.sizes_of(compared))
    compared_corners = smallsignal.corner_table(compared_values, list(corners.values()),
                                                os.path.join(folder, f"k{COMPARED_K:g}"), wells=wells)
    results["spiral"] = {
        "chosen": drawable.plain(spiral), "low": drawable.plain(low), "high": drawable.plain(high),
        "tolerance": drawable.HALF_TOLERANCE,
        "compared": {"k": COMPARED_K, "spiral": drawable.plain(compared), "refusal": refusal,
                     "corners": {name: {key: figure(value) for key, value in figs.items()}
                                 for name, figs in compared_corners.items()}}}

    gain = smallsignal.line_bias_gain(values, corners["tt"], os.path.join(folder, "linebias"), wells=wells)
    results["line_bias_gain"] = plain(gain)
    table, caught = smallsignal.fault_isolation(values, list(corners.values()), os.path.join(folder, "faults"),
                                                wells=wells)
    results["faults"] = {"table": plain(table), "caught": plain(caught)}

    results["p1db"] = {}
    for name in ("tt", "ff_hot"):
        result = largesignal.p1db(values, corners[name], os.path.join(folder, "p1db"), wells=wells,
                                  workers=WORKERS)
        largesignal.print_compression(result)
        results["p1db"][name] = plain(result)
    windows = {}
    for window_ns in (largesignal.WINDOW_NS, 1000.0):
        result = largesignal.p1db(values, corners["ff_hot"], os.path.join(folder, f"window_{window_ns:g}"),
                                  window_ns=window_ns, wells=wells, powers_dbm=WINDOW_POWERS_DBM,
                                  max_windows=WINDOW_COUNTS[window_ns], workers=WORKERS)
        largesignal.print_compression(result)
        windows[f"{window_ns:g}"] = plain(result)
    results["p1db_windows"] = windows

    jobs = [(values, corner, state, os.path.join(folder, "stress")) for corner in corners.values()
            for state in ("pass", "block")]
    found = largesignal.in_parallel(lambda *job: largesignal.stress(*job, wells=wells), jobs, WORKERS)
    print(largesignal.STRESS_HEADING)
    for result in found:
        print(largesignal.stress_row(result))
    results["stress"] = {f"{result.corner} {result.state}": plain(result) for result in found}

    edges = largesignal.switching(values, corners["ss_cold"], os.path.join(folder, "switching"), wells=wells,
                                  workers=WORKERS)
    largesignal.print_edges("ss_cold", edges)
    results["switching"] = plain(edges)

    results["sizes"] = ordered
    results["seconds"] = round(time.monotonic() - begun, 1)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(folder, "results.json"), "w", encoding="utf-8") as handle:
        json.dump(results, handle, indent=1)
    with open(os.path.join(folder, "report.md"), "w", encoding="utf-8") as handle:
        handle.write(report.render(results))
    log(f"study done in {results['seconds']:.0f} s, results in {os.path.join(folder, 'results.json')} "
        f"and report.md")
    return results


ORDER = ["device_finger_um", "device_fingers", "device_length_um", "spiral_half_nh", "spiral_k", "spiral_rdc_ohm",
         "spiral_turns", "spiral_outer_um", "spiral_width_um", "spiral_space_um", "lead_nh", "block_pf",
         "gate_bypass_pf", "ctlb_bypass_pf", "gate_feed_kohm", "pwell_feed_kohm", "nwell_feed_kohm",
         "rbias_kohm", "rdown_kohm", "strap_ohm", "strap_ph"]
WINDOW_POWERS_DBM = (0.0, 12.0, 21.0, 25.0, 27.0)
WINDOW_COUNTS = {largesignal.WINDOW_NS: largesignal.MAX_WINDOWS, 1000.0: largesignal.RESTART_WINDOWS}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="sizing")
    parser.add_argument("--folder", default=RUNS)
    options = parser.parse_args(argv)
    try:
        run(options.folder)
    except (StudyError, kit.SimError, largesignal.LargeSignalError, smallsignal.SmallSignalError,
            drawable.DrawableError, switch.SwitchError) as problem:
        print(f"sizing: {problem}", flush=True)
        return 1
    return 0
