"""Flow figures from the stock flow's metrics."""

import json
import sys
from pathlib import Path

# metric of each figure, and the stage report that holds it
FIGURES = {
    "setup_slack_ns": ("6_report.json", "finish__timing__setup__ws"),
    "hold_slack_ns": ("6_report.json", "finish__timing__hold__ws"),
    "route_violations": ("5_2_route.json", "detailedroute__route__drc_errors"),
}


def read_figures(log_dir):
    """Return the figures, or raise ValueError on a missing or garbled report."""
    log_dir = Path(log_dir)
    figures = {}
    for name, (report, key) in FIGURES.items():
        path = log_dir / report
        try:
            metrics = json.loads(path.read_text())
        except (OSError, json.JSONDecodeError) as error:
            raise ValueError(f"{path}: {error}") from error
        value = metrics.get(key) if isinstance(metrics, dict) else None
        if isinstance(value, bool) or not isinstance(value, (int, float)):
            raise ValueError(f"{path}: no number under {key}")
        figures[name] = value
    return figures


def main(argv):
    if len(argv) != 2:
        print("usage: figures.py LOG_DIR")
        return 2
    try:
        figures = read_figures(argv[1])
    except ValueError as error:
        print(f"flow: {error}")
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:g}" if name != "route_violations" else f"{name} = {int(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
