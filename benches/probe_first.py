#!/usr/bin/env python3
import argparse
import os
import subprocess
import sys
from pathlib import Path

import events

ROOT = Path(__file__).resolve().parent.parent


def deck(template, lines):
    """The template deck with lines added under its title line."""
    title, body = (ROOT / template).read_text().replace("$ROOT", str(ROOT)).split("\n", 1)
    return "\n".join([title, *lines, body])


def simulate(folder, name, text):
    """Run one deck in folder and return its log, which is also copied to stdout."""
    path = folder / f"{name}.sp"
    path.write_text(text)

    # Without stdbuf a message on stderr can land in the middle of a printed number.
    done = subprocess.run(["stdbuf", "-oL", "ngspice", "-b", str(path)], cwd=folder,
                          stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    (folder / f"{name}.log").write_text(done.stdout)
    sys.stdout.write(done.stdout)
    sys.stdout.flush()

    if done.returncode:
        raise events.MeasureError(f"{name}: ngspice exited with {done.returncode}")
    errors = events.log_errors(done.stdout)
    if errors:
        raise events.MeasureError(f"{name}: {errors[0]}")
    return done.stdout


def main(argv=None):
    parser = argparse.ArgumentParser(description="Gain probe at the corner, then the bench deck with that gain.")
    parser.add_argument("bench", help="deck benches/BENCH.sp, which reads the gain as the parameter probe_gain")
    args = parser.parse_args(argv)
    try:
        if not (ROOT / "benches" / f"{args.bench}.sp").is_file():
            raise events.MeasureError(f"no deck benches/{args.bench}.sp")
        missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST") if not os.environ.get(name)]
        if missing:
            raise events.MeasureError(f"{', '.join(missing)} not set; run the bench through signoff")
        folder = Path(os.environ["SIGNOFF_DIR"])
        included = [f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"']

        gain = events.probe_gain(simulate(folder, "gain_probe", deck("benches/gain_probe.sp", included)))
        simulate(folder, args.bench, deck(f"benches/{args.bench}.sp", [*included, f".param probe_gain = {gain:.10g}"]))

        if args.bench in events.BENCHES:
            events.BENCHES[args.bench](str(folder / f"{args.bench}.txt"))
    except events.MeasureError as error:
        print(f"probe_first.py: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
