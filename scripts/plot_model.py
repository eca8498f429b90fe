#!/usr/bin/env python3
# ------------------------------------------------------------------------------
# plot_model.py  model curves: INL, DNL and ENOB against input frequency
# ------------------------------------------------------------------------------
# Usage: python3 scripts/plot_model.py MODEL_RUN_FOLDER OUT_FOLDER [RUN_NAME]
# The run folder is one run of the model bench; its model_params.txt holds the
# thresholds and T/H figures measured on transistors at that corner.
import os
import sys
import tempfile
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import linearity  # noqa: E402
import model_bench  # noqa: E402
import salfa_meas as m  # noqa: E402

FCLK_GHZ = 2.0
NSAMP = 64


def coherent_bins():
    """Signal bins of the 64-sample record that are coprime with it (odd bins)."""
    return list(range(1, NSAMP // 2, 2))


def enob_sweep(params):
    """ENOB of the model at each coherent input frequency (GHz, bit)."""
    params = Path(params).resolve()
    freqs, enobs = [], []
    here = os.getcwd()
    with tempfile.TemporaryDirectory() as work:
        os.chdir(work)
        try:
            for k in coherent_bins():
                codes = model_bench.run_model(str(params), f"codes_{k}.txt", signal_bin=k)
                freqs.append(FCLK_GHZ * k / NSAMP)
                enobs.append(m.enob(codes, k))
        finally:
            os.chdir(here)
    return np.array(freqs), np.array(enobs)


def main(argv):
    if len(argv) not in (3, 4):
        print("usage: python3 scripts/plot_model.py MODEL_RUN_FOLDER OUT_FOLDER [RUN_NAME]", file=sys.stderr)
        return 2
    run_name = argv[3] if len(argv) == 4 else argv[1]
    params = Path(argv[1]) / "model_params.txt"
    out = Path(argv[2])
    try:
        lin = linearity.measure(linearity.read_thresholds(params))
        freqs, enobs = enob_sweep(params)
    except m.MeasureError as exc:
        print(f"plot_model: {exc}", file=sys.stderr)
        return 1
    out.mkdir(parents=True, exist_ok=True)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # INL and DNL
    fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4.2), sharex=True)
    a1.step(np.arange(1, 32), lin["inl"], where="mid")
    a1.axhline(0.6, color="grey", lw=0.8, ls="--")
    a1.axhline(-0.6, color="grey", lw=0.8, ls="--")
    a1.set_ylabel("INL (LSB)")
    a1.set_title(f"INL {lin['inl_lsb']:.2f} LSB, DNL {lin['dnl_lsb']:.2f} LSB, "
                 f"missing codes {lin['missing_codes']}", fontsize=9)
    a2.bar(np.arange(1, 31), lin["dnl"], width=0.7)
    a2.axhline(0.8, color="grey", lw=0.8, ls="--")
    a2.axhline(-0.8, color="grey", lw=0.8, ls="--")
    a2.set_ylabel("DNL (LSB)")
    a2.set_xlabel("code")
    fig.suptitle(f"SALFA model, thresholds from the front end on transistors ({run_name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_linearity.png", dpi=110)
    plt.close(fig)

    # ENOB against input frequency
    fig, ax = plt.subplots(figsize=(6, 3.2))
    ax.plot(freqs, enobs, "o-")
    ax.axhline(4.4, color="grey", lw=0.8, ls="--")
    ax.set_xlabel("input frequency (GHz), 2 GS/s, -1 dBFS")
    ax.set_ylabel("ENOB (bit)")
    ax.set_ylim(3.5, 5.5)
    ax.set_title(f"SALFA model, 64-sample coherent records ({run_name})", fontsize=8)
    fig.tight_layout()
    fig.savefig(out / "model_enob.png", dpi=110)
    plt.close(fig)

    for f, e in zip(freqs, enobs):
        print(f"enob at {f * 1e3:.2f} MHz = {e:.3f}")
    print(f"inl_lsb = {lin['inl_lsb']:.4f}")
    print(f"dnl_lsb = {lin['dnl_lsb']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
