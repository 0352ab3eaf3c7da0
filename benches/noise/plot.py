# ════════════════════════════════════════════════════════════════════════════
#  plot.py                output phase noise by source, worst mode
# ════════════════════════════════════════════════════════════════════════════
"""plot.py NOISE_JSON PNG

Reads the noise.json that benches/noise/noise.py writes in its run folder
and draws L(f) of each source and the total in the worst mode.
"""

import json
import sys
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt                   # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model import phasenoise as pn                # noqa: E402

SOURCES = ("ring", "bias", "dac", "receiver", "injpath", "reference")
BAND    = (10e3, 100e6)


def plot(source, target):
    with open(source) as handle:
        data = json.load(handle)
    mode = data["worst_mode"]
    spectra = data["modes"][mode]
    f = np.array(spectra["f_hz"])
    f_out = spectra["f_out_hz"]
    figures = data["figures"]
    tag = mode.replace(".", "p")

    fig, ax = plt.subplots(figsize=(6.4, 4.0), dpi=90)
    total = np.zeros_like(f)
    for name in SOURCES:
        s_x = np.array(spectra[name])
        total += s_x
        ax.semilogx(f, pn.time_psd_to_dbc(s_x, f_out), lw=1.2,
                    label=f"{name} {figures[f'noise_{name}_ps_{tag}']:.3g} ps")
    ax.semilogx(f, pn.time_psd_to_dbc(total, f_out), "k", lw=2,
                label=f"total {figures[f'noise_jitter_ps_{tag}']:.3g} ps")
    for edge in BAND:
        ax.axvline(edge, color="0.6", lw=0.8, ls=":")
    ax.set_xlim(f[0], f[-1])
    ax.set_ylim(-200, -80)
    ax.set_xlabel("offset (Hz)")
    ax.set_ylabel("L(f) (dBc/Hz)")
    ax.set_title(f"Output phase noise estimate, {mode} GHz mode, {data['corner']} (model)",
                 fontsize=10)
    ax.grid(True, which="major", color="0.85")
    ax.legend(fontsize=8, loc="lower left")
    fig.tight_layout()
    fig.savefig(target)
    plt.close(fig)


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit(__doc__)
    plot(sys.argv[1], sys.argv[2])
