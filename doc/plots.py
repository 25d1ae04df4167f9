"""Draw the datasheet's curves from fresh bench runs.

Generator of doc/response_corners.png, doc/image_rejection.png,
doc/startup_tt.png, doc/im3_spectrum.png and doc/noise_density.png; run by
`make plots`, which leaves the runs under build/plots.
"""

import subprocess
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

root = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(root))
from aureate import measure, post, wrdata  # noqa: E402

runs = Path(sys.argv[1]) if len(sys.argv) > 1 else root / "build/plots"
out = root / "doc"
corners = ("tt", "ss_cold", "ff_hot")
commit = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=root, capture_output=True, text=True).stdout.strip()
source = f"extracted pole pair, {commit}"


def only(pattern):
    found = sorted(runs.glob(pattern))
    if len(found) != 1:
        raise SystemExit(f"plots: expected one run folder for {pattern}, found {len(found)}")
    return found[0]


def decibel(power):
    with np.errstate(divide="ignore"):
        return 10 * np.log10(power)


# complex response and image rejection at each corner's nearest code
responses = {}
for corner in corners:
    code, _, every = post.trimmed(only(f"f0_{corner}/spec/f0/{corner}"))
    responses[corner] = (code,) + every[code]

fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
for index, corner in enumerate(corners):
    code, frequency, positive, negative = responses[corner]
    axis.plot(frequency / 1e6, decibel(positive / 2), f"C{index}-", lw=1, label=f"{corner}, +f, code {code}")
    axis.plot(frequency / 1e6, decibel(negative / 2), f"C{index}:", lw=1, label=f"{corner}, -f")
axis.set_xlim(0, 50)
axis.set_ylim(-70, 5)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("gain, I and Q (dB)")
axis.set_title(f"Complex response at the nearest code (f0 bench, {source})", fontsize=8)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=7, loc="lower center", ncol=3)
fig.tight_layout()
fig.savefig(out / "response_corners.png")

fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
for index, corner in enumerate(corners):
    code, frequency, positive, negative = responses[corner]
    band = (frequency >= 5e6) & (frequency <= 35e6)
    axis.plot(frequency[band] / 1e6, decibel(positive[band]) - decibel(negative[band]), f"C{index}",
              label=f"{corner}, code {code}")
axis.axvspan(*(edge / 1e6 for edge in measure.IMAGE_BAND), color="0.9")
axis.axhline(25, color="k", lw=0.6, ls="--")
axis.axhline(30, color="k", lw=0.6, ls=":")
axis.set_xlabel("frequency f (MHz): tone at +f against its image at -f")
axis.set_ylabel("image rejection (dB)")
axis.set_title(f"Image rejection across the band (f0 bench, {source})", fontsize=8)
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8)
fig.tight_layout()
fig.savefig(out / "image_rejection.png")

# power-up and the two tones of the func bench
record = wrdata.read(only("func/spec/func/tt") / "func.txt", "time")
time = record.scale * 1e6
fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100)
upper.plot(time, record.real("vreg"), "C2")
upper.set_xlabel("time (us)")
upper.set_ylabel("vreg (V)")
upper.set_title(f"Power-up from a 10 us ramp at tt (func bench, {source})", fontsize=8)
upper.grid(True, alpha=0.3)
window = time >= 30.0
lower.plot(time[window], record.real("yi")[window], "C0", lw=0.6, label="I out")
lower.plot(time[window], record.real("yq")[window], "C1", lw=0.6, label="Q out")
lower.axvline(31.5, color="k", lw=0.5)
lower.set_xlabel("time (us): +20 MHz tone, then -20 MHz from 31.5 us")
lower.set_ylabel("output (V)")
lower.grid(True, alpha=0.3)
lower.legend(fontsize=8, loc="upper right")
fig.tight_layout()
fig.savefig(out / "startup_tt.png")

# IM3 spectrum at the worst corner
record = wrdata.read(only("im3/spec/im3/ff_hot") / "im3.txt", "time")
y = record.real("yi") + 1j * record.real("yq")
stop = float(record.scale[-1])
grid, samples = measure.resample(record.scale, y, stop - measure.IM3_WINDOW, stop, 100e6)
spectrum = np.fft.fftshift(np.abs(np.fft.fft(samples)) / samples.size)
frequency = np.fft.fftshift(np.fft.fftfreq(samples.size, grid[1] - grid[0]))
tone = min(spectrum[np.argmin(np.abs(frequency - line))] for line in measure.IM3_TONES)
fig, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
axis.plot(frequency / 1e6, 20 * np.log10(np.maximum(spectrum / tone, 1e-9)), "C0.-", lw=0.6, ms=2)
for line in measure.IM3_PRODUCTS:
    axis.axvline(line / 1e6, color="C3", lw=0.5, ls=":")
axis.set_xlim(-45, 45)
axis.set_ylim(-100, 5)
axis.set_xlabel("frequency of y_I + j y_Q (MHz)")
axis.set_ylabel("relative to the smaller tone (dB)")
axis.set_title(f"Two tones at +18 and +22 MHz, 100 mV each, ff_hot (im3, {source})", fontsize=8)
axis.grid(True, alpha=0.3)
fig.tight_layout()
fig.savefig(out / "im3_spectrum.png")

# noise density at the I output, tt at 125 C
record = wrdata.read(only("noise/spec/noise/tt*") / "noise_density.txt", "frequency")
fig, axis = plt.subplots(figsize=(6, 3.2), dpi=100)
axis.plot(record.scale / 1e6, record.real("onoise_spectrum") * 1e9, "C0")
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("output noise (nV/rtHz)")
axis.set_title(f"Differential noise at the I output, tt at 125 C (noise bench, {source})", fontsize=8)
axis.grid(True, alpha=0.3)
fig.tight_layout()
fig.savefig(out / "noise_density.png")
