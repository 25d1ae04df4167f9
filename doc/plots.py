"""Draw the datasheet's plots from the typical-corner runs of the f0 and func benches.

Generator of doc/response_tt.png and doc/startup_tt.png; run by `make plots`.
"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from aureate import measure, post, wrdata  # noqa: E402

runs = Path(sys.argv[1])
out = Path(__file__).resolve().parent

# frequency response at the nearest code and at code 8
code, centres, responses = post.trimmed(runs / "f0/spec/f0/tt")
fig, axis = plt.subplots(figsize=(6, 3.6), dpi=100)
for shown, style in ((code, "-"), (post.UNTRIMMED_CODE, ":")):
    frequency, positive, negative = responses[shown]
    with np.errstate(divide="ignore"):
        axis.plot(frequency / 1e6, 10 * np.log10(positive / 2), "C0" + style, label=f"+f, code {shown}")
        axis.plot(frequency / 1e6, 10 * np.log10(negative / 2), "C3" + style, label=f"-f, code {shown}")
axis.set_xlim(0, 40)
axis.set_ylim(-60, 5)
axis.set_xlabel("frequency (MHz)")
axis.set_ylabel("gain, I and Q (dB)")
axis.set_title("Complex response at tt, schematic (f0 bench)")
axis.grid(True, alpha=0.3)
axis.legend(fontsize=8, loc="lower center", ncol=2)
fig.tight_layout()
fig.savefig(out / "response_tt.png")

# power-up and the two tones of the func bench
record = wrdata.read(runs / "func/spec/func/tt/func.txt", "time")
time = record.scale * 1e6
fig, (upper, lower) = plt.subplots(2, 1, figsize=(6, 4.2), dpi=100, sharex=False)
upper.plot(time, record.real("vreg"), "C2")
upper.set_xlabel("time (us)")
upper.set_ylabel("vreg (V)")
upper.set_title("Power-up from a 10 us ramp at tt, schematic (func bench)")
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
