"""Plot frequency against input, and the deviation from the least-squares line, from the nl runs.

usage: python3 scripts/plot_transfer.py RUNFOLDER OUT.png
RUNFOLDER is build/signoff/pievfc/spec/nl after a sign-off run; each corner's fout.dat is read,
with the periods the nl bench measures (scripts/vfcmeas.py nl)."""

import os
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import vfcmeas  # noqa: E402


def main(folder, out):
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5.5), sharex=True)
    for corner in ("tt", "ss", "ff"):
        time, (fout, vdd, vin) = vfcmeas.read_columns(os.path.join(folder, corner, "fout.dat"), 3)
        points = sorted(vfcmeas.frequency_per_plateau(time, vin, fout, max(vdd) / 2, skip=1, least=1,
                                                        start=vfcmeas.SETTLE))
        inputs, freqs = [1e3 * p[0] for p in points], [p[1] / 1e3 for p in points]
        offset, slope = vfcmeas.fit_line(inputs, freqs)
        full = offset + slope * max(inputs)
        top.plot(inputs, freqs, "o-", label=corner)
        bottom.plot(inputs, [100 * (f - offset - slope * x) / full for x, f in zip(inputs, freqs)], "o-", label=corner)
    top.plot([0, 400], [0, 333.3], "k--", linewidth=0.8, label="833.3 kHz/V")
    top.set_ylabel("f (kHz), code 32")
    top.legend()
    top.grid(True, alpha=0.3)
    bottom.set_xlabel("VIN (mV)")
    bottom.set_ylabel("deviation (% FS)")
    bottom.grid(True, alpha=0.3)
    figure.suptitle("pievfc transfer, schematic, nl bench")
    figure.tight_layout()
    figure.savefig(out, dpi=80)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        raise SystemExit(__doc__)
    main(sys.argv[1], sys.argv[2])
