#!/usr/bin/env python3
"""Static error of a held-vs detector and pump run (benches/blocks/pfdcp_static_tb.sp), split by the
block that draws the charge, in the windows of the sign-off detector and pump bench."""
import sys
import numpy as np

names = ["i(vs)", "i(vmrep)", "i(vmcp)", "i(vmbuf)", "i(vmlf)"]
windows = [39.5, 40.4, 41, 42, 43, 44, 46, 48, 50, 52]


def rising(t, v, level):
    k = np.nonzero((v[:-1] < level) & (v[1:] >= level))[0]
    return t[k] + (level - v[k]) / (v[k + 1] - v[k]) * (t[k + 1] - t[k])


for path in sys.argv[1:]:
    with open(path) as f:
        head = f.readline().split()
    d = np.loadtxt(path, skiprows=1)
    col = {n: k for k, n in enumerate(head)}
    t = d[:, 0]

    def charge(name, a, b):
        i = d[:, col[name]]
        q = np.concatenate([[0], np.cumsum(0.5 * (i[1:] + i[:-1]) * np.diff(t))])
        return np.interp(b * 1e-9, t, q) - np.interp(a * 1e-9, t, q)

    def mean(name, a, b):
        return charge(name, a, b) / ((b - a) * 1e-9)

    vdd = d[:, col["v(a)"]].max()
    q = charge("i(vs)", 39.5, 52)
    i_up = -mean("i(vs)", 53.8, 55.5)
    i_dn = mean("i(vs)", 63.3, 65)
    ta = rising(t, d[:, col["v(a)"]], vdd / 2)[3]
    tb = rising(t, d[:, col["v(b)"]], vdd / 2)[3]
    i_eff = i_up if q > 0 else i_dn
    print(path)
    print("up_ua = %.3f" % (i_up * 1e6))
    print("dn_ua = %.3f" % (i_dn * 1e6))
    print("charge_fc = %.3f" % (q * 1e15))
    print("skew_ps = %.2f" % ((tb - ta) * 1e12))
    print("error_ps = %.2f" % ((q / i_eff + tb - ta) * 1e12))
    for n in names:
        parts = " ".join("%+.2f" % (charge(n, windows[k], windows[k + 1]) * 1e15) for k in range(len(windows) - 1))
        print("  %-9s %+.3f fC  [%s]" % (n, charge(n, 39.5, 52) * 1e15, parts))
    idle = d[:, col["v(idle)"]]
    sel = (t > 39.5e-9) & (t < 52e-9)
    vbn = d[sel, col["v(vbn)"]]
    print("  idle %.4f..%.4f V, vbn %.4f..%.4f V" % (idle[sel].min(), idle[sel].max(), vbn.min(), vbn.max()))
