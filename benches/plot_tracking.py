#!/usr/bin/env python3
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt

import events

table = events.read_table(sys.argv[1], ["error", "inc", "dec", "gain", "threshold", "start", "stop"])
span = (table["time"] >= events.constant(table, "start")) & (table["time"] <= events.constant(table, "stop"))
time = table["time"][span] * 1e6
gain = events.constant(table, "gain")
vt = events.constant(table, "threshold")

figure, (node, pulses) = plt.subplots(2, 1, sharex=True, figsize=(8, 4.5), height_ratios=[3, 1])
node.plot(time, 1e3 * table["error"][span] / gain, linewidth=0.6)
for level in (vt, -vt):
    node.axhline(1e3 * level / gain, color="gray", linestyle="--", linewidth=0.6)
node.set_ylabel("error, input-referred (mV)")
pulses.plot(time, table["inc"][span], linewidth=0.6, label="inc")
pulses.plot(time, -table["dec"][span], linewidth=0.6, label="dec (inverted)")
pulses.set_xlabel("time (us)")
pulses.legend(loc="upper right", fontsize=7)
figure.tight_layout()
figure.savefig(sys.argv[2], dpi=80)
