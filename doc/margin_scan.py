"""Draws doc/margin_scan.png from the pulses that a run of the model bench leaves in its folder:
python3 doc/margin_scan.py RUN/pulses.json doc/margin_scan.png"""
import json
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from sildual import model  # noqa: E402


def main(source, target):
    found = json.loads(Path(source).read_text())
    instants = model.scan_instants(found, 161)
    centre = model.magnitude_centre(found)
    offset = (instants - centre) / model.UI

    figure, axes = plt.subplots(figsize=(5, 3.4), dpi=80)
    for decision, label in (("sign", "sign"), ("d1", "D1 (+Vref)"), ("d2", "D2 (-Vref)")):
        axes.plot(offset, 1e3 * model.scan(found, decision, instants), label=label, linewidth=1)
    axes.axhline(0, color="black", linewidth=0.6)
    axes.axvline(0, color="tab:red", linewidth=0.6)
    axes.set_xlim(-0.6, 0.6)
    axes.set_ylim(-40, None)
    axes.set_xlabel("sampling instant from the magnitude eye centre (UI)")
    axes.set_ylabel("worst-case eye height (mV)")
    axes.set_title(f"model (peak distortion), {found.get('corner', '?')}, before comparator offset", fontsize=9)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(target)


if __name__ == "__main__":
    main(*sys.argv[1:3])
