"""Lock transient of a settling run: plot_lock.py SETTLE_DAT PNG [TITLE]."""
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import waves  # noqa: E402


def main():
    if len(sys.argv) not in (3, 4):
        raise SystemExit("usage: plot_lock.py SETTLE_DAT PNG [TITLE]")
    time, columns = waves.read_unique(sys.argv[1], ["ref", "fb", "vctrl", "supply"])
    half = max(columns["ref"]) / 2
    pairs, _ = measure.pair_edges(measure.crossings(time, columns["ref"], half, "rise"),
                                  measure.crossings(time, columns["fb"], half, "rise"), stop=time[-1])

    figure, (phase, control) = plt.subplots(2, 1, figsize=(5.5, 4.2), dpi=100, sharex=True)
    phase.plot([ref * 1e9 for ref, _ in pairs], [(fb - ref) * 1e12 for ref, fb in pairs], ".", markersize=2)
    phase.set_ylabel("fb − ref (ps)")
    phase.grid(alpha=0.3)
    control.plot(time * 1e9, columns["vctrl"], linewidth=0.6)
    control.set_ylabel("vctrl (V)")
    control.set_xlabel("time (ns)")
    control.grid(alpha=0.3)
    if len(sys.argv) == 4:
        phase.set_title(sys.argv[3], fontsize=9)
    figure.tight_layout()
    figure.savefig(sys.argv[2])


if __name__ == "__main__":
    main()
