"""Plots the stepped 7 MHz tone of one tgc run (its tgc_wave.txt) into a PNG for the datasheet."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from semquell import tgc  # noqa: E402
from semquell.bench import BenchError  # noqa: E402


def main(wave, output, note):
    try:
        columns = tgc.read_wave(Path(wave).read_text(), ["out", *(f"line{line}" for line in tgc.LINES)], str(wave))
    except (BenchError, OSError) as error:
        print(f"tgc_plot: {error}", file=sys.stderr)
        return 1
    steps = [sum(columns[f"line{line}"][index] > 0.9 for line in tgc.LINES) for index in range(len(columns["time"]))]
    figure, (upper, lower) = plt.subplots(2, 1, figsize=(7, 4.5), dpi=100, sharex=True, gridspec_kw={"height_ratios": [3, 1]})
    micro = [t * 1e6 for t in columns["time"]]
    upper.plot(micro, [v * 1e3 for v in columns["out"]], linewidth=0.3)
    upper.set_ylabel("outp - outn (mV)")
    upper.set_title("Channel with its sequencer: 3 mV EMF at 7 MHz, first = 7, dwell = 40", fontsize=9)
    lower.step(micro, steps, where="post")
    lower.set_ylabel("step")
    lower.set_xlabel("time (us)")
    lower.set_yticks(range(0, 8, 2))
    figure.text(0.01, 0.005, note, fontsize=7)
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(output)
    print(f"{output}: {len(micro)} points")
    return 0


if __name__ == "__main__":
    sys.exit(main(*sys.argv[1:]))
