#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import events

table = events.read_table(sys.argv[1], ["vdd", "en", "error", "gain", "limit"])
time = table["time"] * 1e6
gain = events.constant(table, "gain")
limit = events.constant(table, "limit")

figure, (supply, node) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), height_ratios=[1, 3])
supply.plot(time, table["vdd"], linewidth=0.8, label="vdd")
supply.plot(time, table["en"], linewidth=0.8, linestyle="--", label="en")
supply.set_ylabel("V")
supply.legend(loc="lower right", fontsize=7)
node.plot(time, 1e3 * table["error"] / gain, linewidth=0.5)
for level in (limit, -limit):
    node.axhline(1e3 * level, color="gray", linestyle="--", linewidth=0.6)
node.set_ylim(-400, 400)
node.set_ylabel("error, input-referred (mV)")
node.set_xlabel("time (us)")
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=80)
