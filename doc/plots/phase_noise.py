#!/usr/bin/env python3
"""Phase noise of the 800 MHz output by source, from the loop model.

usage: python3 doc/plots/phase_noise.py FIT [PNG]
FIT is a fit file of one corner that holds noise records, such as the fit.txt that the jitter bench
leaves in its run folder; the table comes from build/bin/yanvel-model phase-noise FIT, and the PNG
is written beside this script unless named.

phase_noise_tt_25C_1v80.png was made from the fit.txt of the jitter bench at tt_25C_1v80 in the run
of .ci/run on a clean clone of commit 4f28487, with the band-following edge trims.
"""
import pathlib
import subprocess
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt

here = pathlib.Path(__file__).resolve().parent
root = here.parent.parent
fit = pathlib.Path(sys.argv[1])
corner = next(line.split()[1] for line in fit.read_text().splitlines() if line.startswith("corner "))
output = pathlib.Path(sys.argv[2]) if len(sys.argv) > 2 else here / f"phase_noise_{corner}.png"

table = subprocess.run([str(root / "build/bin/yanvel-model"), "phase-noise", str(fit)],
                       check=True, capture_output=True, text=True).stdout.splitlines()
names = table[0].split()[1:]
rows = [[float(word) for word in line.split()] for line in table[1:]]
if not rows or any(len(row) != len(names) + 1 for row in rows):
    sys.exit("phase_noise.py: no phase-noise table from the model")
offsets = [row[0] for row in rows]

figure, axes = plt.subplots(figsize=(7, 4.5))
# twelve sources and more, beyond the default cycle of ten colours
colours = plt.cm.tab20.colors
for i, name in enumerate(names):
    axes.semilogx(offsets, [row[i + 1] for row in rows], label=name,
                  linewidth=2.2 if name == "total" else 1.2, color="black" if name == "total" else colours[i % 20])
axes.set_xlabel("offset frequency (Hz)")
axes.set_ylabel("phase noise at 800 MHz (dBc/Hz)")
axes.set_title(f"model estimate from simulated device noise, {corner}")
axes.grid(True, which="both", linewidth=0.4)
axes.legend(fontsize=8)
figure.tight_layout()
figure.savefig(output, dpi=120)
print(output)
