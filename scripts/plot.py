#!/usr/bin/env python3
"""Plot measured V_M against VDD with the model curves of β-ratio modulation for UDVS.

Reads only the tool's CSV (DIR/trip-voltage.csv, written by `joulescale trip`)
and writes DIR/vm_vs_vdd.png: one panel per temperature, measured V_M where
the gate is a working inverter, Eq. 4 (subthreshold) and Eq. 9
(superthreshold) curves, Eq. 10 dashed, VDD/2 dotted.

usage: python3 scripts/plot.py results/trip
       python3 scripts/plot.py kit-errors CSV PNG
       python3 scripts/plot.py kit-errors-pair PLAIN_CSV EXTRACTED_CSV PNG
       python3 scripts/plot.py --datasheet DIR   (joulescale datasheet's CSVs -> PNGs)
       python3 scripts/plot.py --check           (can this python3 draw? before a run whose report links plots)

Exit status: 0 the plots are written (--check: matplotlib can be imported);
1 an input cannot be read, or the trip or kit-error plot's CSV has no rows;
2 usage; 4 matplotlib cannot be imported by this python3, no plot written
(`make setup` installs it).
"""
import csv
import os
import sys

# Exit status when matplotlib cannot be imported (joulescale datasheet names it, JS-2447).
NO_MATPLOTLIB = 4


def load_pyplot():
    """matplotlib.pyplot on the Agg backend.  Without it no plot can be drawn:
    one line naming matplotlib and this interpreter, exit NO_MATPLOTLIB."""
    try:
        import matplotlib
        matplotlib.use("Agg")
        import matplotlib.pyplot as plt
    except ImportError as e:
        sys.stderr.write("plot.py: matplotlib cannot be imported by %s (%s); no plot written "
                         "(`make setup` installs it)\n" % (sys.executable, e))
        sys.exit(NO_MATPLOTLIB)
    return plt


def read_rows(path):
    """Rows of one of the tool's CSVs; says so on stderr when there are none."""
    with open(path, newline="") as f:
        rows = list(csv.DictReader(f))
    if not rows:
        sys.stderr.write("plot.py: %s has no rows\n" % path)
    return rows


def save(fig, target, dpi):
    tmp = target + ".tmp.png"
    fig.savefig(tmp, dpi=dpi)
    os.replace(tmp, target)   # written under a temporary name, then renamed
    print("plot.py: wrote %s" % target)


def main():
    if len(sys.argv) != 2:
        sys.stderr.write(__doc__)
        return 2
    out_dir = sys.argv[1]
    path = os.path.join(out_dir, "trip-voltage.csv")
    plt = load_pyplot()
    rows = read_rows(path)
    if not rows:
        return 1

    def num(row, key):
        return float(row[key]) if row[key] != "" else None

    stages = sorted({r["stage"] for r in rows})
    temps = sorted({float(r["temp_c"]) for r in rows})
    fig, axes = plt.subplots(len(stages), len(temps), figsize=(4 * len(temps), 4 * len(stages)),
                             squeeze=False, sharey=True)
    for i, stage in enumerate(stages):
        for j, temp in enumerate(temps):
            ax = axes[i][j]
            pts = sorted((r for r in rows if r["stage"] == stage and float(r["temp_c"]) == temp),
                         key=lambda r: float(r["vdd_v"]))
            vdd = [float(r["vdd_v"]) for r in pts]
            for key, style, label in (("vm_eq4_v", "-", "Eq. 4 (sub-V_T)"),
                                      ("vm_eq9_v", "-", "Eq. 9 (super-V_T)"),
                                      ("vm_eq10_v", "--", "Eq. 10")):
                xs = [v for v, r in zip(vdd, pts) if r[key] != ""]
                ys = [num(r, key) for r in pts if r[key] != ""]
                ax.plot(xs, ys, style, label=label)
            ax.plot(vdd, [v / 2 for v in vdd], ":", color="grey", label="VDD/2")
            ok = [(v, num(r, "vm_meas_v")) for v, r in zip(vdd, pts) if r["status"] == "ok"]
            bad = [v for v, r in zip(vdd, pts) if r["status"] != "ok"]
            ax.plot([p[0] for p in ok], [p[1] for p in ok], "ko", ms=4, label="measured")
            if bad:
                ax.plot(bad, [0] * len(bad), "rx", label="not an inverter")
            ax.set_title("%s, %g C" % (stage, temp), fontsize=9)
            ax.set_xlabel("VDD (V)")
            if j == 0:
                ax.set_ylabel("V_M (V)")
            ax.grid(True, alpha=0.3)
            if i == 0 and j == 0:
                ax.legend(fontsize=7)
    fig.tight_layout()
    save(fig, os.path.join(out_dir, "vm_vs_vdd.png"), 110)
    return 0


# --- kit-errors: histogram of our error against the kit's tables (issue 5) ---
def kit_errors(csv_path, png_path):
    """Histogram of the per-point error (ours - kit) / kit from kit-errors.csv
    (written by `joulescale kit-compare`): delay and transition tables in two
    panels; errors beyond +-100 % are counted in the edge bins."""
    plt = load_pyplot()
    rows = read_rows(csv_path)
    if not rows:
        return 1
    groups = (("delay (cell_rise, cell_fall)", ("cell_rise", "cell_fall")),
              ("transition (rise_, fall_transition)", ("rise_transition", "fall_transition")))
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.4), sharey=True)
    for ax, (title, tables) in zip(axes, groups):
        errs = [100.0 * float(r["error"]) for r in rows if r["table"] in tables]
        if not errs:
            continue
        clipped = [max(-100.0, min(100.0, e)) for e in errs]
        over = sum(1 for e in errs if abs(e) > 100.0)
        ax.hist(clipped, bins=80, range=(-100, 100), color="tab:blue")
        med = sorted(abs(e) for e in errs)[len(errs) // 2]
        ax.axvline(0, color="k", lw=0.8)
        ax.set_title("%s\n%d points, median |err| %.1f %%, %d beyond +-100 %%"
                     % (title, len(errs), med, over), fontsize=8)
        ax.set_xlabel("(ours - kit) / kit  (%)")
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("points")
    fig.tight_layout()
    save(fig, png_path, 80)
    return 0


# --- kit-errors-pair: the extracted netlists' errors beside the plain ones (issue 17) ---
def kit_errors_pair(plain_csv, extracted_csv, png_path):
    """Delay and transition panels as in kit_errors, each with the plain and
    the extracted netlists' per-point errors as two outlined histograms."""
    plt = load_pyplot()
    runs = []
    for label, path, color in (("plain", plain_csv, "tab:gray"), ("extracted", extracted_csv, "tab:blue")):
        if not os.path.exists(path):
            sys.stderr.write("plot.py: %s missing (run make kit-agreement for the %s netlists)\n" % (path, label))
            return 1
        rows = read_rows(path)
        if not rows:
            return 1
        runs.append((label, rows, color))
    groups = (("delay (cell_rise, cell_fall)", ("cell_rise", "cell_fall")),
              ("transition (rise_, fall_transition)", ("rise_transition", "fall_transition")))
    fig, axes = plt.subplots(1, 2, figsize=(9, 3.6), sharey=True)
    for ax, (title, tables) in zip(axes, groups):
        for label, rows, color in runs:
            errs = [100.0 * float(r["error"]) for r in rows if r["table"] in tables]
            if not errs:
                continue
            clipped = [max(-100.0, min(100.0, e)) for e in errs]
            med = sorted(abs(e) for e in errs)[len(errs) // 2]
            ax.hist(clipped, bins=80, range=(-100, 100), histtype="step", lw=1.2, color=color,
                    label="%s: %d points, median |err| %.1f %%" % (label, len(errs), med))
        ax.axvline(0, color="k", lw=0.8)
        ax.set_title(title, fontsize=8)
        ax.set_xlabel("(ours - kit) / kit  (%)")
        ax.legend(fontsize=7)
        ax.grid(True, alpha=0.3)
    axes[0].set_ylabel("points")
    fig.tight_layout()
    save(fig, png_path, 80)
    return 0


# --- datasheet: the plots of `joulescale datasheet` (issue 12) ---
def datasheet(out_dir):
    """PNGs of one cell's datasheet from the CSVs `joulescale datasheet`
    wrote in out_dir.  Delay against VDD (log axis) per arc and table, one
    line per temperature, the Liberty method's inversion voltages as vertical
    lines and "none in range" written where a pair has none; the markers
    drawn are listed in inversion_markers.csv (read back from the axes) so a
    test can hold them against reports/inversion.md."""
    plt = load_pyplot()

    def path(name):
        return os.path.join(out_dir, name)

    def val(r):
        return float(r["value"]) if r["status"] == "ok" and r["value"] != "" else None

    delay = read_rows(path("delay_vs_vdd.csv"))
    inversion = read_rows(path("inversion.csv"))
    series = []
    for r in delay:
        key = (r["arc"], r["table"])
        if r["table"].startswith("cell_") and key not in series:
            series.append(key)
    temps = sorted({float(r["temp"]) for r in delay})
    colours = dict(zip(temps, plt.cm.coolwarm([i / max(1, len(temps) - 1) for i in range(len(temps))])))
    fig, axes = plt.subplots(1, len(series), figsize=(4.6 * len(series), 4.4), squeeze=False)
    markers = ["arc,table,temp_cold,temp_hot,vdd"]
    styles = ["--", "-.", ":", (0, (5, 1, 1, 1, 1, 1))]
    for ax, (arc, table) in zip(axes[0], series):
        for t in temps:
            pts = sorted(((float(r["vdd"]), val(r), r["input_net_transition"]) for r in delay
                          if r["arc"] == arc and r["table"] == table and float(r["temp"]) == t
                          and val(r) is not None), key=lambda p: p[0])
            ext = " (extrapolated)" if t < -40 or t > 125 else ""
            # One segment per reference point (a band): values at different
            # input slews are not joined by a line.
            segments = []
            for p in pts:
                if not segments or segments[-1][-1][2] != p[2]:
                    segments.append([])
                segments[-1].append(p)
            for k, seg in enumerate(segments):
                ax.plot([p[0] for p in seg], [p[1] * 1e12 for p in seg], "o-", ms=2.5, lw=1,
                        color=colours[t], label="%g C%s" % (t, ext) if k == 0 else None)
        ax.set_yscale("log")
        arc_label = arc.replace(" -> ", " ^ -> ") if table == "cell_fall" else arc.replace(" -> ", " v -> ")
        mine = [r for r in inversion if r["table"] == table and r["method"] == "liberty"
                and r["arc"].split(" ")[0] == arc.split(" ")[0]]
        none = []
        for k, r in enumerate(mine):
            pair = "%s/%s C" % (r["temp_cold"], r["temp_hot"])
            if r["status"] == "crossing":
                # Crossings lie close together: each pair its own line style,
                # its voltage in the legend, never a label on the line.
                line = ax.axvline(float(r["vdd"]), color="k", lw=0.9, ls=styles[k % len(styles)],
                                  label="inversion %s: %.3f V" % (pair, float(r["vdd"])))
                markers.append("%s,%s,%s,%s,%.6f" % (r["arc"], table, r["temp_cold"], r["temp_hot"],
                                                     line.get_xdata()[0]))
            else:
                none.append(pair)
                markers.append("%s,%s,%s,%s," % (r["arc"], table, r["temp_cold"], r["temp_hot"]))
        if none:
            ax.text(0.02, 0.02, "no inversion in range (up to %s V):\n%s"
                    % (mine[0]["vdd_max"] if mine else "?", ", ".join(none)),
                    transform=ax.transAxes, fontsize=6.5, va="bottom")
        ax.set_title("%s  %s" % (table, arc_label), fontsize=8)
        ax.set_xlabel("VDD (V)")
        ax.set_ylabel("delay (ps)")
        ax.grid(True, which="both", alpha=0.25)
        ax.legend(fontsize=7, loc="upper center", bbox_to_anchor=(0.5, -0.16), ncol=2)
    fig.tight_layout()
    save(fig, path("delay_vs_vdd.png"), 90)
    tmp = path("inversion_markers.csv.tmp")
    with open(tmp, "w") as f:
        f.write("\n".join(markers) + "\n")
    os.replace(tmp, path("inversion_markers.csv"))

    rows = read_rows(path("delay_vs_temp.csv"))
    keys = []
    for r in rows:
        if r["table"].startswith("cell_") and (r["arc"], r["table"]) not in keys:
            keys.append((r["arc"], r["table"]))
    vdds = sorted({float(r["vdd"]) for r in rows})
    fig, axes = plt.subplots(1, len(keys), figsize=(4.0 * len(keys), 3.2), squeeze=False)
    for ax, (arc, table) in zip(axes[0], keys):
        for v in vdds:
            pts = sorted(((float(r["temp"]), val(r)) for r in rows if r["arc"] == arc and r["table"] == table
                          and float(r["vdd"]) == v and val(r) is not None))
            ax.plot([p[0] for p in pts], [p[1] * 1e12 for p in pts], "o-", ms=3, label="%.2f V" % v)
        ax.set_yscale("log")
        ax.set_title("%s  %s" % (table, arc), fontsize=8)
        ax.set_xlabel("temperature (C)")
        ax.set_ylabel("delay (ps)")
        ax.grid(True, which="both", alpha=0.25)
        ax.legend(fontsize=6)
    fig.tight_layout()
    save(fig, path("delay_vs_temp.png"), 70)

    rows = read_rows(path("leakage_vs_temp.csv"))
    fig, ax = plt.subplots(figsize=(4.6, 3.2))
    for state in sorted({r["when"] for r in rows}):
        for v in sorted({float(r["vdd"]) for r in rows}):
            pts = sorted(((float(r["temp"]), val(r)) for r in rows if r["when"] == state and float(r["vdd"]) == v
                          and val(r) is not None))
            ax.plot([p[0] for p in pts], [p[1] for p in pts], "o-", ms=3, label="%s, %.2f V" % (state, v))
    ax.set_yscale("log")
    ax.set_xlabel("temperature (C)")
    ax.set_ylabel("leakage (W)")
    ax.grid(True, which="both", alpha=0.25)
    ax.legend(fontsize=5.5)
    fig.tight_layout()
    save(fig, path("leakage_vs_temp.png"), 70)

    rows = read_rows(path("capacitance_vs_vdd.csv"))
    fig, ax = plt.subplots(figsize=(4.6, 3.2))
    for key in sorted({(r["pin"], r["table"]) for r in rows}):
        for t in temps:
            pts = sorted(((float(r["vdd"]), val(r)) for r in rows if (r["pin"], r["table"]) == key
                          and float(r["temp"]) == t and val(r) is not None))
            ax.plot([p[0] for p in pts], [p[1] * 1e15 for p in pts], "-", lw=1,
                    label="%s %s, %g C" % (key[0], key[1], t))
    ax.set_xlabel("VDD (V)")
    ax.set_ylabel("input capacitance (fF)")
    ax.grid(True, alpha=0.25)
    ax.legend(fontsize=5)
    fig.tight_layout()
    save(fig, path("capacitance_vs_vdd.png"), 70)
    return 0


if __name__ == "__main__":
    # `plot.py kit-errors CSV PNG`, `plot.py kit-errors-pair PLAIN_CSV EXTRACTED_CSV PNG`;
    # any other arguments: the V_M plot above.
    if len(sys.argv) == 4 and sys.argv[1] == "kit-errors":
        sys.exit(kit_errors(sys.argv[2], sys.argv[3]))
    if len(sys.argv) == 5 and sys.argv[1] == "kit-errors-pair":
        sys.exit(kit_errors_pair(sys.argv[2], sys.argv[3], sys.argv[4]))
    # `plot.py --datasheet DIR`: the datasheet's PNGs from its CSVs.
    if len(sys.argv) == 3 and sys.argv[1] == "--datasheet":
        sys.exit(datasheet(sys.argv[2]))
    # `plot.py --check`: exits as a plot would when matplotlib is missing, draws nothing.
    if len(sys.argv) == 2 and sys.argv[1] == "--check":
        load_pyplot()
        sys.exit(0)
    sys.exit(main())
