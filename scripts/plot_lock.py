import argparse
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402


def read_wave(path):
    """Time, T, code and MUTE from the whole-loop bench's wrdata file; a garbled file raises."""
    data = np.loadtxt(path, ndmin=2)
    if data.shape[1] != 6 or len(data) < 100 or not np.all(np.isfinite(data)):
        raise ValueError("%s: expected three time and value column pairs" % path)
    return data[:, 0], data[:, 1], data[:, 3], data[:, 5]


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("wave")
    parser.add_argument("output")
    parser.add_argument("--note", required=True)
    options = parser.parse_args(argv)
    time, tank, code, mute = read_wave(options.wave)
    figure, axes = plt.subplots(3, 1, figsize=(6, 5), dpi=100, sharex=True,
                                gridspec_kw={"height_ratios": [2, 1.5, 0.7]})
    swing = 1e3 * (tank - tank[-1])
    # The power-up transient after EN is hundreds of millivolts, so the scale follows the drive.
    after = time > time[-1] / 4
    limit = 1.5 * np.max(np.abs(swing[after]))
    axes[0].plot(1e3 * time, swing, linewidth=0.4)
    axes[0].set_ylim(-limit, limit)
    axes[0].set_ylabel("T (mV, from final)")
    axes[1].step(1e3 * time, code, where="post")
    axes[1].set_ylabel("trim code")
    axes[2].plot(1e3 * time, mute)
    axes[2].set_ylabel("MUTE (V)")
    axes[2].set_xlabel("time (ms)")
    axes[0].set_title(options.note, fontsize=8)
    figure.tight_layout()
    figure.savefig(options.output)
    return 0


if __name__ == "__main__":
    sys.exit(main())
