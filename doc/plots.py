#!/usr/bin/env python3
# ==================================================================================================
# plots.py : datasheet plots and results tables from a run
# ==================================================================================================
"""Usage: plots.py [--label TEXT] [--out DIR] [--datasheet FILE] RUN [RUN ...]

RUN is the folder of a `signoff run` (its build/signoff/rubringamp/ or the clone above it) or the
--out folder of a `signoff sim`. Later folders add corners that earlier ones lack.
"""
import argparse
import csv
import json
import os
import re
import sys
import textwrap
import tomllib

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CONFIG = os.path.join(ROOT, "signoff", "rubringamp.toml")
PENDING = os.path.join(ROOT, "signoff", "pending")
CORNERS = ["tt", "ss_hot", "ff_cold", "ss_cold"]
COLOURS = {"tt": "#1f4e9c", "ss_hot": "#c0392b", "ff_cold": "#2e8b57", "ss_cold": "#8e44ad"}
SETTLE_LIMIT_MV = 1.2
WINDOW_MV = 60.0
VIEWS = {"schematic": "schematic", "configured": "RTL", "extracted": "extracted", "model": "model"}


class RunError(Exception):
    pass


# ---- run folders -----------------------------------------------------------------------------------

def spec_dir(run):
    for candidate in (os.path.join(run, "build", "signoff", "rubringamp", "spec"),
                      os.path.join(run, "spec"), run):
        if os.path.isfile(os.path.join(candidate, "values.csv")):
            return candidate
    raise RunError(f"{run}: no spec/values.csv (not a signoff run or sim folder)")


def corner_of(folder):
    """Corner name and sample rate of a bench's run folder (tt, tt_fs_80000000.0, tt_sample_3)."""
    match = re.fullmatch(r"([a-z_]+?)(?:_fs_([0-9.e+]+))?(?:_sample_(\d+))?", folder)
    if not match or match.group(1) not in CORNERS:
        return None, None, None
    sample = int(match.group(3)) if match.group(3) else 0
    fs = float(match.group(2)) if match.group(2) else 50e6
    return match.group(1), fs, sample


def header_and_table(path):
    """A raw-data file: '# key value' lines, one line of column names, then numbers."""
    header = {}
    names = None
    rows = []
    with open(path) as handle:
        for line in handle:
            text = line.strip()
            if not text:
                continue
            if text.startswith("#"):
                parts = text[1:].split()
                if len(parts) == 2:
                    header[parts[0]] = float(parts[1])
                continue
            if names is None:
                names = text.split()
                continue
            try:
                values = [float(word) for word in text.split()]
            except ValueError as error:
                raise RunError(f"{path}: garbled line '{text}'") from error
            if len(values) != len(names):
                raise RunError(f"{path}: {len(values)} values under {len(names)} columns")
            rows.append(values)
    if names is None or not rows:
        raise RunError(f"{path}: no data")
    table = np.array(rows)
    return header, {name: table[:, k] for k, name in enumerate(names)}


def printed_figures(path):
    figures = {}
    with open(path) as handle:
        for line in handle:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                figures[match.group(1)] = float(match.group(2))
    return figures


def cal_from_log(path):
    """The per-code table as the cal bench prints it, for runs made before it wrote cal_codes.txt."""
    figures = printed_figures(path)
    codes = np.arange(16)
    try:
        data = {
            "code": codes,
            "main_err_mv": np.array([figures[f"main_err_mv{k}"] for k in codes]),
            "rep_e1_mv": np.array([figures[f"rep_e1_mv{k}"] for k in codes]),
            "rep_e2_mv": np.array([figures[f"rep_e2_mv{k}"] for k in codes]),
            "flag": np.array([figures[f"flag{k}"] for k in codes]),
        }
        header = {key: figures[key] for key in ("cal_code", "best_code", "cycles")}
    except KeyError as error:
        raise RunError(f"{path}: no figure {error} (the cal bench did not finish)") from error
    header["limit_mv"] = SETTLE_LIMIT_MV
    return header, data


def load_runs(runs):
    """Every corner's cal table and step response, and every row's values, over the run folders."""
    cal, steps, values, report = {}, {}, {}, {}
    for run in runs:
        spec = spec_dir(run)
        for corner_folder in sorted(os.listdir(os.path.join(spec, "cal"))) if os.path.isdir(
                os.path.join(spec, "cal")) else []:
            corner, fs, sample = corner_of(corner_folder)
            if corner is None or sample or corner in cal:
                continue
            folder = os.path.join(spec, "cal", corner_folder)
            raw = os.path.join(folder, "cal_codes.txt")
            log = os.path.join(folder, "command.log")
            if os.path.isfile(raw):
                cal[corner] = header_and_table(raw) + (raw,)
            elif os.path.isfile(log):
                cal[corner] = cal_from_log(log) + (log,)
            else:
                continue

            # FAIL at DONE, as the search printed it (0 or VDD)
            if os.path.isfile(log):
                failed = printed_figures(log).get("fail_at")
                if failed is not None:
                    cal[corner][0]["search_failed"] = float(failed > 0.5)
        stage = os.path.join(spec, "stage")
        for corner_folder in sorted(os.listdir(stage)) if os.path.isdir(stage) else []:
            corner, fs, sample = corner_of(corner_folder)
            raw = os.path.join(stage, corner_folder, "step_response.txt")
            if corner is None or sample or (corner, fs) in steps or not os.path.isfile(raw):
                continue
            steps[(corner, fs)] = header_and_table(raw) + (raw,)
        with open(os.path.join(spec, "values.csv")) as handle:
            for line in csv.DictReader(handle):
                values.setdefault(line["row"], []).append(line)
        core_path = os.path.join(os.path.dirname(os.path.dirname(spec)), "core", "report.json")
        if os.path.isfile(core_path) and "core" not in report:
            with open(core_path) as handle:
                report["core"] = json.load(handle)
        report_path = os.path.join(os.path.dirname(spec), "report.json")
        if os.path.isfile(report_path) and "rows" not in report:
            with open(report_path) as handle:
                items = json.load(handle)["checks"]["spec"]["items"]
            report["rows"] = {item["name"]: item for item in items}
    return cal, steps, values, report


# ---- plots -----------------------------------------------------------------------------------------

def footer(figure, label):
    """The run's name under the plot; returns the height it takes, as a fraction of the figure."""
    lines = textwrap.wrap(f"Generated by doc/plots.py from {label}.", 125)
    figure.text(0.01, 0.005, "\n".join(lines), fontsize=7, color="#555555", ha="left", va="bottom")
    return 0.02 * len(lines)


def save(figure, path, label):
    figure.savefig(path, dpi=85, metadata={"Software": "doc/plots.py",
                                            "Description": f"Generated by doc/plots.py from {label}"})
    plt.close(figure)
    size = os.path.getsize(path) // 1024
    print(f"wrote {path} ({size} kB)")
    if size > 100:
        print(f"note: {path} is over 100 kB")


def plot_calibration(cal, path, label):
    figure, (ax_main, ax_rep, ax_flag) = plt.subplots(3, 1, figsize=(7.0, 7.6), sharex=True,
                                                      gridspec_kw={"height_ratios": [3, 2.2, 1.4]})
    offset = {corner: 0.06 * (k - 1.5) for k, corner in enumerate(CORNERS)}
    shift = {corner: 0.12 * (k - 1.5) for k, corner in enumerate(CORNERS)}
    for corner in CORNERS:
        if corner not in cal:
            continue
        header, data, _ = cal[corner]
        colour = COLOURS[corner]
        codes = data["code"].astype(int)
        error = np.maximum(data["main_err_mv"], 1e-3)
        ax_main.semilogy(codes, error, "-o", color=colour, markersize=3.5, linewidth=1.2, label=corner)

        # codes marked
        best = int(header["best_code"])
        if 0 <= best <= 15:
            ax_main.plot(best, error[best], "o", markersize=11, markerfacecolor="none",
                         markeredgecolor=colour, markeredgewidth=1.6)
        calibrated = int(header["cal_code"])
        if 0 <= calibrated <= 15:
            ax_main.plot(calibrated + shift[corner], error[calibrated] * 2.2, "v", markersize=7,
                         color=colour)

        ax_rep.plot(codes, data["rep_e1_mv"], "-o", color=colour, markersize=3, linewidth=1.2)
        ax_rep.plot(codes, data["rep_e2_mv"], "--s", color=colour, markersize=3, linewidth=1.0)
        ax_flag.step(codes, data["flag"] + offset[corner], where="mid", color=colour, linewidth=1.4)

    ax_main.axhline(SETTLE_LIMIT_MV, color="black", linestyle=":", linewidth=1)
    ax_main.text(-0.4, SETTLE_LIMIT_MV * 1.1, "1.2 mV", fontsize=7, ha="left", va="bottom")
    ax_main.set_ylabel("main residue error (mV)")
    ax_main.plot([], [], "o", markersize=9, markerfacecolor="none", markeredgecolor="black",
                 label="best code")
    ax_main.plot([], [], "v", markersize=7, color="black", label="calibrated code")
    ax_main.legend(fontsize=7, ncol=6, loc="lower center", bbox_to_anchor=(0.5, 1.0), frameon=False)
    ax_main.grid(True, which="major", linewidth=0.3)

    ax_rep.axhspan(-WINDOW_MV, WINDOW_MV, color="#dddddd", zorder=0)
    ax_rep.text(15.4, WINDOW_MV - 4, "window ±60 mV", fontsize=7, ha="right", va="top")
    ax_rep.plot([], [], "-o", color="black", markersize=3, label="first decision (DSTB2)")
    ax_rep.plot([], [], "--s", color="black", markersize=3, label="second decision (DSTB)")
    ax_rep.legend(fontsize=7, loc="lower left")
    ax_rep.set_ylabel("replica error (mV)")
    ax_rep.grid(True, linewidth=0.3)

    ax_flag.set_yticks([0, 1])
    ax_flag.set_yticklabels(["0", "1"])
    ax_flag.set_ylim(-0.4, 1.4)
    ax_flag.set_ylabel("SETTLED")
    ax_flag.set_xlabel("bias code")
    ax_flag.set_xticks(range(16))
    ax_flag.grid(True, linewidth=0.3)

    figure.suptitle("Calibration: main settling, replica error and flag at every forced code",
                    fontsize=10, y=0.99)
    figure.tight_layout(rect=(0, footer(figure, label), 1, 1))
    save(figure, path, label)


def step_order(item):
    (corner, fs), _ = item
    return fs, CORNERS.index(corner)


def plot_step(steps, path, label):
    figure, (ax_wave, ax_error) = plt.subplots(2, 1, figsize=(7.0, 6.2),
                                               gridspec_kw={"height_ratios": [1.2, 1]})
    for (corner, fs), (header, data, raw) in sorted(steps.items(), key=step_order):
        if "ph2_rise_ns" not in header:
            raise RunError(f"{raw}: no '# ph2_rise_ns' line (a stage bench from before PS)")
        rise = header["ph2_rise_ns"]
        time = data["t_ns"] - rise
        residue = data["vo_mv"]
        style = "-" if fs == 50e6 else "--"
        name = f"{corner}, {fs / 1e6:g} MS/s"
        ax_wave.plot(time, residue, style, color=COLOURS[corner], linewidth=1.1, label=name)
        after = time >= 0
        error = np.maximum(np.abs(residue[after] - header["final_mv"]), 1e-3)
        ax_error.semilogy(time[after], error, style, color=COLOURS[corner], linewidth=1.1, label=name)
        end = header["end_read_ns"] - rise
        ax_error.axvline(end, color=COLOURS[corner], linestyle=":", linewidth=0.8)

    ax_wave.axvspan(0, ax_wave.get_xlim()[1], color="#eeeeee", zorder=0)
    ax_wave.set_ylabel("residue, OUTP - OUTN (mV)")
    ax_wave.set_xlabel("time from the rise of PH2 of the +0.595 V step (ns)")
    ax_wave.legend(fontsize=7, loc="lower right")
    ax_wave.grid(True, linewidth=0.3)

    ax_error.axhline(SETTLE_LIMIT_MV, color="black", linestyle=":", linewidth=1)
    ax_error.set_ylabel("|residue - held final value| (mV)")
    ax_error.set_xlabel("time from the rise of PH2 (ns); dotted: end of the amplify phase")
    ax_error.grid(True, which="major", linewidth=0.3)
    figure.suptitle("Step response: -0.595 V, then +0.595 V with its amplify phase held (shaded)",
                    fontsize=10)
    figure.tight_layout(rect=(0, footer(figure, label), 1, 1))
    save(figure, path, label)


# ---- tables ----------------------------------------------------------------------------------------

def spec_rows():
    rows = []
    with open(CONFIG, "rb") as handle:
        config = tomllib.load(handle)
    with open(os.path.join(ROOT, config["include"]), "rb") as handle:
        rows += tomllib.load(handle)["spec"]
    rows += config.get("spec", [])
    return rows


def pending_keys():
    keys = set()
    with open(PENDING) as handle:
        for line in handle:
            if line.strip():
                keys.add(line.split()[0])
    return keys


def number(value):
    if value == 0:
        return "0"
    magnitude = abs(value)
    if magnitude >= 1e4 or magnitude < 1e-2:
        return f"{value:.3g}"
    return f"{value:.4g}"


def limit_text(row):
    parts = []
    if "min" in row:
        parts.append(f"≥ {number(row['min'])}")
    if "max" in row:
        parts.append(f"≤ {number(row['max'])}")
    return ", ".join(parts)


def margin(row, value):
    """Distance inside the nearest limit (negative outside): the worst value has the least."""
    inside = []
    if "min" in row:
        inside.append(value - row["min"])
    if "max" in row:
        inside.append(row["max"] - value)
    return min(inside) if inside else 0.0


def worst(row, entries):
    return min(entries, key=lambda entry: margin(row, float(entry["value"])))


# rows met on the schematic that fail on the drawn core's extraction (dev runs on the extraction, not CI's)
EXTRACTED_MISS = {"phase_margin": "ff_cold", "cm_phase_margin": "ff_cold"}


def results_table(values, rows_report):
    pending = pending_keys()
    lines = ["| row | limit | unit | tt | ss_hot | ff_cold | ss_cold | mismatch (tt) | view | status |",
             "|---|---|---|---|---|---|---|---|---|---|"]
    for row in spec_rows():
        name = row["name"]
        entries = values.get(name, [])
        cells = []
        for corner in CORNERS:
            at_corner = [entry for entry in entries if entry["where"].split()[0] == corner
                         and "sample" not in entry["where"]]
            cells.append(number(float(worst(row, at_corner)["value"])) if at_corner else "")
        samples = [float(entry["value"]) for entry in entries if "sample" in entry["where"]]
        cells.append(f"{number(min(samples))} to {number(max(samples))} ({len(samples)})" if samples else "")
        views = sorted({VIEWS.get(entry["netlist"], entry["netlist"]) for entry in entries})

        if not entries:
            status = "not measured"
        else:
            outside = sum(margin(row, float(entry["value"])) < 0 for entry in entries)
            met = outside == 0
            if name in rows_report:
                met = rows_report[name]["status"] == "pass"
            status = "met" if met else f"**missed** ({outside} of {len(entries)})"
        if status == "met" and name in EXTRACTED_MISS:
            status = f"met on the schematic, failing on the extracted core at {EXTRACTED_MISS[name]}"
        if row.get("stretch"):
            status += ", stretch"
        elif f"rubringamp:spec:{name}" in pending and status != "met":
            status += ", pending"
        lines.append(f"| {name} | {limit_text(row)} | {row.get('unit', '')} | " + " | ".join(cells)
                     + f" | {', '.join(views)} | {status} |")
    return "\n".join(lines)


def corner_table(values, cal):
    def at(name, corner):
        entries = [entry for entry in values.get(name, []) if entry["where"] == corner]
        return float(entries[0]["value"]) if entries else None

    lines = ["| corner | calibrated code | best code | cycles | settling (mV) | gain error (%) "
             "| PM / CM PM (deg) | flag passes at codes |",
             "|---|---|---|---|---|---|---|---|"]
    for corner in CORNERS:
        if corner in cal:
            header, data, _ = cal[corner]
            calibrated = int(header["cal_code"])
            best = int(header["best_code"])
            best_text = str(best) if best <= 15 else "none"
            flags = [int(code) for code, flag in zip(data["code"], data["flag"]) if flag > 0.5]
            flag_text = (f"{flags[0]} to {flags[-1]}" if flags and len(flags) == flags[-1] - flags[0] + 1
                         else ", ".join(map(str, flags)) if flags else "none")
        else:
            calibrated, best_text, flag_text = None, "", ""
        cycles = at("cal_cycles", corner)
        calibrated_text = "" if calibrated is None else str(calibrated)
        if corner in cal and cal[corner][0].get("search_failed"):
            calibrated_text += " (search failed)"
        pm, cm = at("phase_margin", corner), at("cm_phase_margin", corner)
        cells = [calibrated_text, best_text, "" if cycles is None else f"{cycles:.0f}",
                 number(at("residue_settling", corner)) if at("residue_settling", corner) is not None else "",
                 number(at("gain_error", corner)) if at("gain_error", corner) is not None else "",
                 f"{pm:.1f} / {cm:.1f}" if pm is not None and cm is not None else "", flag_text]
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def layout_table(core_report):
    checks = core_report["checks"]
    figures = core_report["figures"]
    cells = {}
    for check in ("drc", "lvs", "pex"):
        for item in checks.get(check, {}).get("items", []):
            cells.setdefault(item["name"], {})[check] = item
    lines = ["| cell | DRC | LVS | area (um²) | extracted wiring (fF) |", "|---|---|---|---|---|"]
    for cell, items in cells.items():
        drc = items.get("drc", {})
        lvs = items.get("lvs", {})
        area = figures.get(f"{cell}.area_um2")
        wiring = figures.get(f"{cell}.wiring_fF")
        area_text = "" if area is None else f"{area:.0f}"
        wiring_text = "" if wiring is None else f"{wiring:.0f}"
        lines.append(f"| {cell} | {drc.get('text', 'not run')} | {lvs.get('text', 'not run')} | "
                     f"{area_text} | {wiring_text} |")
    lines.append("")
    lines.append("The rows on the extracted core:")
    lines.append("")
    lines.append("| row | status | figure |")
    lines.append("|---|---|---|")
    for item in checks.get("spec", {}).get("items", []):
        if item["name"] == "corners":
            continue
        status = "met" if item["status"] == "pass" else "**missed**"
        if item.get("pending"):
            status += ", pending"
        lines.append(f"| {item['name']} | {status} | {item['text']} |")
    faults = checks.get("faults", {}).get("items", [])
    for item in faults:
        caught = "caught" if item["status"] == "pass" else "**not caught**"
        lines.append(f"| fault {item['name']} | {caught} | {item['text'].split(';')[0]} |")
    return "\n".join(lines)


def step_table(steps):
    lines = ["| corner | rate (MS/s) | code | residue at the end of PH2 (mV) | held final value (mV) "
             "| error (mV) |",
             "|---|---|---|---|---|---|"]
    for (corner, fs), (header, data, _) in sorted(steps.items(), key=step_order):
        end = float(np.interp(header["end_read_ns"], data["t_ns"], data["vo_mv"]))
        final = header["final_mv"]
        lines.append(f"| {corner} | {fs / 1e6:g} | {int(header['cal_code'])} | {end:.2f} | {final:.2f} | "
                     f"{abs(end - final):.3f} |")
    return "\n".join(lines)


MODEL_COLUMNS = [("vth_hi_mv", "threshold (mV)", "{:+.1f}"), ("cs_cf", "Cs/Cf", "{:.4f}"),
                 ("cp_cf", "Cp/Cf", "{:.2f}"), ("a0_db", "A0 at code 8 (dB)", "{:.1f}"),
                 ("offset_mv", "offset (mV)", "{:+.2f}"), ("gain_err_pct", "gain error (%)", "{:+.3f}"),
                 ("best_code", "best code", "{:.0f}"), ("cal_code", "flag's code", "{:.0f}"),
                 ("residue_err_mv", "residue against transistors (mV)", "{:.3f}")]


def model_table(runs):
    """The model bench's printed parameters and figures at each corner, from its command.log."""
    found = {}
    for run in runs:
        spec = spec_dir(run)
        for corner in CORNERS:
            log = os.path.join(spec, "model", corner, "command.log")
            if corner not in found and os.path.isfile(log):
                found[corner] = printed_figures(log)
    if not found:
        raise RunError("no model bench (spec/model/CORNER/command.log) in " + " ".join(runs))
    lines = ["| corner | " + " | ".join(title for _, title, _ in MODEL_COLUMNS) + " |",
             "|---" * (len(MODEL_COLUMNS) + 1) + "|"]
    for corner in CORNERS:
        if corner not in found:
            continue
        cells = []
        for name, _, form in MODEL_COLUMNS:
            if name not in found[corner]:
                raise RunError(f"the model bench at {corner} printed no {name}")
            cells.append(form.format(found[corner][name]))
        lines.append(f"| {corner} | " + " | ".join(cells) + " |")
    return "\n".join(lines)


def replace_block(text, name, body):
    begin, end = f"<!-- plots.py: {name} -->", f"<!-- plots.py: end {name} -->"
    pattern = re.compile(re.escape(begin) + r".*?" + re.escape(end), re.S)
    if not pattern.search(text):
        raise RunError(f"the datasheet has no block '{begin}'")
    return pattern.sub(lambda _: f"{begin}\n{body}\n{end}", text)


# ---- main ------------------------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser(description=__doc__, formatter_class=argparse.RawTextHelpFormatter)
    parser.add_argument("runs", nargs="+", metavar="RUN")
    parser.add_argument("--label", help="the run's name on every plot and table (default: its folder)")
    parser.add_argument("--out", default=os.path.join(ROOT, "doc", "plots"))
    parser.add_argument("--datasheet", help="write the results tables into this file's plots.py blocks")
    parser.add_argument("--tables-only", action="store_true", help="write no plots")
    parser.add_argument("--plots-only", action="store_true", help="write the plots and their tables alone")
    args = parser.parse_args()
    if args.tables_only and args.plots_only:
        parser.error("--tables-only and --plots-only exclude each other")
    label = args.label or ", ".join(os.path.abspath(run) for run in args.runs)

    try:
        cal, steps, values, report = load_runs(args.runs)
        if not cal:
            raise RunError("no cal bench at any corner in " + " ".join(args.runs))
        for corner, (_, _, source) in sorted(cal.items()):
            print(f"calibration at {corner}: {source}")
        if not args.tables_only:
            if not steps:
                raise RunError("no step_response.txt of the stage bench in " + " ".join(args.runs))
            for (corner, fs), (_, _, source) in sorted(steps.items()):
                print(f"step response at {corner}, {fs / 1e6:g} MS/s: {source}")
            os.makedirs(args.out, exist_ok=True)
            plot_calibration(cal, os.path.join(args.out, "calibration.png"), label)
            plot_step(steps, os.path.join(args.out, "step-response.png"), label)

        if args.datasheet:
            with open(args.datasheet) as handle:
                text = handle.read()
            source = f"Generated by doc/plots.py from {label}."
            if not args.plots_only:
                text = replace_block(text, "results", results_table(values, report.get("rows", {}))
                                     + "\n\n" + source)
                text = replace_block(text, "corners", corner_table(values, cal) + "\n\n" + source)
                text = replace_block(text, "model", model_table(args.runs) + "\n\n" + source)
                if "core" in report:
                    text = replace_block(text, "layout", layout_table(report["core"]) + "\n\n" + source)
                else:
                    print("no core/report.json beside the run: the layout tables are left as they were")
            if not args.tables_only:
                text = replace_block(text, "figures",
                                     f"Figures 1 and 2 are generated by doc/plots.py from {label}.")
                text = replace_block(text, "steps", step_table(steps) + "\n\n" + source)
            with open(args.datasheet, "w") as handle:
                handle.write(text)
            print(f"wrote the tables into {args.datasheet}")
    except (RunError, OSError, KeyError, ValueError) as error:
        print(f"plots.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
