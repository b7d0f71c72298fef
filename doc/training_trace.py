import argparse
import json
import sys
import tempfile
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from sildual.train import COMPARATORS, train  # noqa: E402


def plot(result, pair, title, path):
    trace = result["trace"]
    words = [sample["word_clock"] for sample in trace]
    figure, (codes_axis, reference_axis) = plt.subplots(2, 1, figsize=(7.2, 4.0), sharex=True,
                                                        gridspec_kw={"height_ratios": [3, 1]})
    for c, name in enumerate(COMPARATORS):
        codes_axis.step(words, [sample["pairs"][pair]["codes"][c] for sample in trace], where="post",
                        label=name, linewidth=1.0)
    codes_axis.set_ylabel("trim code")
    codes_axis.set_ylim(-66, 66)
    codes_axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    codes_axis.grid(alpha=0.3)
    codes_axis.set_title(title, fontsize=9)

    reference_axis.step(words, [sample["pairs"][pair]["reference"] for sample in trace], where="post",
                        color="black", linewidth=1.0, label="reference code")
    reference_axis.step(words, [16 * sample["pairs"][pair]["cal"] for sample in trace], where="post",
                        color="grey", linestyle="--", linewidth=1.0, label="cal (high = 16)")
    reference_axis.set_ylabel("code")
    reference_axis.set_xlabel("word clocks from RX reset release (one sample every 4)")
    reference_axis.legend(fontsize=7, loc="upper left", bbox_to_anchor=(1.01, 1.0))
    reference_axis.grid(alpha=0.3)

    if result["word_clocks"] is not None:
        for axis in (codes_axis, reference_axis):
            axis.axvline(result["word_clocks"], color="red", linewidth=0.8)
    figure.tight_layout()
    figure.savefig(path, dpi=80)
    plt.close(figure)


def main():
    parser = argparse.ArgumentParser(description="Runs the RTL training on a case and plots one pair's trim codes.")
    parser.add_argument("--case", type=Path, default=ROOT / "tests" / "cases" / "training_synthetic.json")
    parser.add_argument("--pair", type=int, default=0)
    parser.add_argument("--out", type=Path, default=ROOT / "doc" / "training_trace.png")
    arguments = parser.parse_args()

    case = json.loads(arguments.case.read_text())
    with tempfile.TemporaryDirectory(prefix="training_trace_") as folder:
        result = train(case, Path(folder))
    title = (f"RTL training on the lane model, pair {arguments.pair}, case {case.get('corner', '?')} "
             f"({result['word_clocks']} word clocks to mission, all pairs)")
    plot(result, arguments.pair, title, arguments.out)
    print(f"{arguments.out}: word_clocks = {result['word_clocks']}")


if __name__ == "__main__":
    main()
