"""Phase noise by source at the output, from the noise budget's CSV (model estimate).

Usage: python doc/plots/plot_noise.py CSV PNG [RUN_NAME]
CSV is phase_noise.csv of a run of benches/lib/noise.tcl (through the bench
`model` or alone); RUN_NAME names the command that made it (default: the run
folder written in the CSV).
"""
import csv
import math
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

LABELS = {
    "tdc_quant": "TDC quantization",
    "dco_thermal": "DCO, white noise",
    "dco_flicker": "DCO core, flicker",
    "bias_flicker": "bias block via DCO, flicker",
    "fine_quant": "FINE quantization",
    "div_retime": "divider and retime",
    "tdc_lines": "TDC lines",
    "dither": "dither delay",
    "outbuf": "output buffer",
}


def read(path: Path):
    header, rows = {}, []
    with open(path) as f:
        lines = f.readlines()
    for line in lines:
        if line.startswith("#") and "=" in line:
            key, _, value = line[1:].partition("=")
            header[key.strip()] = value.strip()
    body = [line for line in lines if not line.startswith("#")]
    for r in csv.DictReader(body):
        rows.append({k: float(v) for k, v in r.items()})
    if not rows or "total" not in rows[0] or "jitter_ps" not in header:
        sys.exit(f"plot_noise: {path} is not a noise budget CSV")
    for r in rows:
        if not all(math.isfinite(v) for v in r.values()):
            sys.exit(f"plot_noise: {path} holds a value that is not finite")
    return header, rows


def main(csv_path: Path, png: Path, run_name: str = "") -> None:
    header, rows = read(csv_path)
    f = [r["f_hz"] for r in rows]
    fig, ax = plt.subplots(figsize=(6.4, 4.2), dpi=100)
    ax.semilogx(f, [r["total"] for r in rows], color="0.75", lw=4, label="total")
    ax.semilogx(f, [r["dco_free"] for r in rows], "k:", lw=1, label="DCO free-running")
    for name, label in LABELS.items():
        if name in rows[0]:
            ax.semilogx(f, [r[name] for r in rows], lw=1.2, label=label)
    ax.set_xlim(f[0], f[-1])
    low = min(r["total"] for r in rows) - 50
    ax.set_ylim(max(low, -180), max(r["total"] for r in rows) + 20)
    ax.set_xlabel("offset frequency (Hz)")
    ax.set_ylabel("phase noise at 4 GHz (dBc/Hz)")
    ax.set_title("Phase noise by source, %s ps rms from 10 kHz to 62.5 MHz (model)"
                 % header["jitter_ps"].split()[0], fontsize=9)
    ax.grid(True, which="both", lw=0.3)
    ax.legend(fontsize=7, ncol=2, loc="lower left")
    run = run_name or header.get("run", "unnamed run")
    fig.text(0.01, 0.01, "run: %s, corner %s; tag: model (estimate from .noise and simulated sensitivities)"
             % (run, header.get("corner", "?")), fontsize=6)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(png)


if __name__ == "__main__":
    if len(sys.argv) not in (3, 4):
        sys.exit("usage: plot_noise.py CSV PNG [RUN_NAME]")
    main(Path(sys.argv[1]), Path(sys.argv[2]), *sys.argv[3:])
