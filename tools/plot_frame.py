"""Plot of the frame bench's output and sampler waveforms."""

import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np


def main(wave, picture):
    data = np.loadtxt(wave)
    time = data[:, 0] * 1e6
    figure, axis = plt.subplots(figsize=(7, 3), dpi=100)
    axis.plot(time, data[:, 1], linewidth=0.7, label="OUT")
    axis.plot(time, data[:, 3], linewidth=0.9, label="sampler")
    axis.set_xlabel("time (us)")
    axis.set_ylabel("voltage (V)")
    axis.set_title("Sixteen-pixel frame at typical (extracted core)")
    axis.legend(loc="upper right", fontsize=8)
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(picture)


if __name__ == "__main__":
    main(*sys.argv[1:3])
