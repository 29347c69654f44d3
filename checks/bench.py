import math
import os
import re
import subprocess
import sys
from pathlib import Path

FIGURE = re.compile(r"^([a-z][a-z0-9_]*)\s*=\s*(\S+)\s*$")
RES_CORNERS = {"": "nom", "typ": "nom", "typical": "nom", "nom": "nom", "low": "low", "high": "high"}


class BenchError(Exception):
    pass


def declared_figures(deck_text):
    for line in deck_text.splitlines():
        if line.lower().startswith("* figures:"):
            names = line.split(":", 1)[1].split()
            if names:
                return names
    raise BenchError("deck declares no '* figures:' line")


def assemble(deck_text, header, netlist):
    lines = deck_text.splitlines()
    title = lines[0]
    body = lines[1:]
    out = [title, ".option num_threads=1", f".include {header}", f".include {netlist}"]
    return "\n".join(out + body) + "\n"


def parse_figures(log_text, names):
    found = {}
    for line in log_text.splitlines():
        m = FIGURE.match(line.strip())
        if not m or m.group(1) not in names:
            continue
        name, raw = m.groups()
        try:
            value = float(raw)
        except ValueError:
            raise BenchError(f"figure {name} is not a number: {raw!r}")
        if math.isnan(value) or math.isinf(value):
            raise BenchError(f"figure {name} is {raw}")
        if name in found:
            raise BenchError(f"figure {name} printed twice")
        found[name] = value
    missing = [n for n in names if n not in found]
    if missing:
        raise BenchError("figures not printed: " + " ".join(missing))
    return found


def run(deck_path, env=os.environ):
    deck_text = Path(deck_path).read_text()
    names = declared_figures(deck_text)
    try:
        run_dir = Path(env["SIGNOFF_DIR"])
        header = Path(env["SIGNOFF_HEADER"]).resolve()
        netlist = Path(env["SIGNOFF_NETLIST"])
        raw_temp = env["SIGNOFF_TEMP"]
    except KeyError as missing:
        raise BenchError(f"environment variable {missing} is not set")
    try:
        temp = float(raw_temp)
    except ValueError:
        raise BenchError(f"SIGNOFF_TEMP is not a number: {raw_temp!r}")
    res = env.get("SIGNOFF_RES", "")
    if res not in RES_CORNERS:
        raise BenchError(f"unknown resistor corner {res!r}")

    # resistor twins
    twinned = run_dir / "cells_twins.spice"
    cmd = [sys.executable, "-m", "checks.twins", str(netlist), str(twinned),
           "--temp", str(temp), "--res", RES_CORNERS[res]]
    done = subprocess.run(cmd, capture_output=True, text=True)
    if done.returncode != 0:
        raise BenchError("twins failed: " + (done.stderr.strip() or done.stdout.strip()))

    deck = run_dir / "deck.sp"
    deck.write_text(assemble(deck_text, header, twinned.name))
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (run_dir / "ngspice.out").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}")
    for line in log.splitlines():
        low = line.lower()
        # a vector that does not exist only draws a warning, and the line using it is skipped
        missing = "checkvalid" in low or "is not available" in low
        if low.startswith("error") or "fatal" in low or ("meas" in low and "failed" in low) or missing:
            raise BenchError("ngspice: " + line.strip())
    return parse_figures(log, names)


def main(argv):
    if len(argv) != 2:
        print("usage: python3 -m checks.bench DECK", file=sys.stderr)
        return 2
    try:
        figures = run(argv[1])
    except (BenchError, OSError) as err:
        print(f"bench {argv[1]}: {err}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
