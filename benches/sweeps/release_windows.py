#!/usr/bin/env python3
# Release sweep table

"""Reads a release sweep log and prints, for each release, where it falls in the CK period and how the dividers start."""

import re
import sys

TCK_PS = 1e12 / 2.2e9
PHASES = ("0", "90", "180", "270")


def parse(path):
    runs = {}
    text = open(path).read()
    for match in re.finditer(r"^sweep k=(\S+) trs=(\S+) ckrise=(\S+) ckfall=(\S+)", text, re.M):
        k = int(float(match.group(1)))
        runs[k] = {"trs": float(match.group(2)), "ckrise": float(match.group(3)),
                   "ckfall": float(match.group(4)), "nodes": {}}
    for match in re.finditer(r"^phase k=(\S+) node=(\S+) (.*)$", text, re.M):
        k = int(float(match.group(1)))
        values = dict(item.split("=") for item in match.group(3).split())
        runs[k]["nodes"][match.group(2)] = {key: float(value) for key, value in values.items()}
    return runs


def summary(run, side):
    nodes = [run["nodes"][side + phase] for phase in PHASES]
    trs = run["trs"]
    start = nodes[0]["f0"]
    widths = [1e12 * (n["f1"] - n["r1"]) for n in nodes if n["r1"] > 0 and n["f1"] > 0]
    widths += [1e12 * (n["f2"] - n["r2"]) for n in nodes if n["r2"] > 0 and n["f2"] > 0]
    late = tuple(round(1e12 * n["late"]) for n in nodes)
    runt = max(n["vpre"] for n in nodes[1:])
    return {"start_ps": 1e12 * (start - trs), "start_abs": start, "late": late,
            "width_min": min(widths) if widths else -1, "width_max": max(widths) if widths else -1,
            "runt": runt}


def main():
    runs = parse(sys.argv[1])
    if not runs:
        print("release_windows: no sweep rows in", sys.argv[1])
        sys.exit(1)
    print(f"{'k':>4} {'after_rise':>10} {'after_fall':>10} {'start_a':>8} {'start_edge':>10} "
          f"{'late_a0':>8} {'wmin':>6} {'wmax':>6} {'runt':>5} {'a_vs_b':>7}")
    rows = []
    for k in sorted(runs):
        run = runs[k]
        after_rise = (1e12 * (run["trs"] - run["ckrise"])) % TCK_PS
        after_fall = (1e12 * (run["trs"] - run["ckfall"])) % TCK_PS
        a = summary(run, "a")
        b = summary(run, "b")
        differ = max(abs(x - y) for x, y in zip(a["late"], b["late"]))
        differ = max(differ, abs(a["start_ps"] - b["start_ps"]))
        # start edge: time of the first change after the CK rise before it
        edge = (1e12 * (a["start_abs"] - run["ckrise"])) % TCK_PS
        print(f"{k:>4} {after_rise:>10.1f} {after_fall:>10.1f} {a['start_ps']:>8.1f} {edge:>10.1f} "
              f"{a['late'][0]:>8d} {a['width_min']:>6.1f} {a['width_max']:>6.1f} {a['runt']:>5.2f} {differ:>7.1f}")
        rows.append((after_rise, a, differ, k))

    # mark a release as sensitive where a pulse shrinks, a receiver differs or the start period flips
    widths = sorted(row[1]["width_min"] for row in rows)
    clean = widths[len(widths) // 2]
    rows.sort(key=lambda row: row[0])
    marks = []
    for index, (after_rise, a, differ, k) in enumerate(rows):
        # neighbours a whole period apart in release time start a period apart by design
        neighbours = [rows[j][1]["late"][0] for j in (index - 1, index + 1)
                      if 0 <= j < len(rows) and abs(rows[j][3] - k) < 0.5 * TCK_PS]
        flips = any(abs(late - a["late"][0]) > 0.25 * TCK_PS for late in neighbours)
        marks.append(a["width_min"] < 0.9 * clean or differ > 1.0 or flips)
    print(f"clean pulse width {clean:.1f} ps; sensitive releases, ps after the CK rise:")
    start = None
    for (after_rise, _, _, _), mark in zip(rows, marks):
        if mark and start is None:
            start = after_rise
        if not mark and start is not None:
            print(f"  {start:.0f} to {last:.0f}")
            start = None
        last = after_rise
    if start is not None:
        print(f"  {start:.0f} to {last:.0f}")


if __name__ == "__main__":
    main()
