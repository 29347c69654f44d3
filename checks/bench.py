import json
import math
import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from checks import rawfile, twins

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


def trim_table(deck_text):
    """The unit-count table named by a '* trim:' line, or None."""
    for line in deck_text.splitlines():
        if line.lower().startswith("* trim:"):
            path = line.split(":", 1)[1].strip()
            if not path:
                raise BenchError("'* trim:' line names no table")
            return path
    return None


def trim_params(table_path):
    """Parameters of the table's default trim code: trim_code and one trim_bN per bit."""
    try:
        table = json.loads(Path(table_path).read_text())
        code = table["default_code"]
        bits = table["trim_bits"]
    except OSError as err:
        raise BenchError(f"trim table {table_path}: {err.strerror}")
    except (ValueError, KeyError, TypeError) as err:
        raise BenchError(f"trim table {table_path}: not a unit-count table ({err})")
    whole = all(isinstance(x, int) and not isinstance(x, bool) for x in (bits, code))
    if not whole or not 1 <= bits <= 8 or not 0 <= code < 1 << bits:
        raise BenchError(f"trim table {table_path}: code {code!r} does not fit {bits!r} bits")
    names = [f"trim_code={code}"] + [f"trim_b{b}={code >> b & 1}" for b in range(bits)]
    return ".param " + " ".join(names)


CODE_MAP_LINE = re.compile(r"^\*\s*code map:(.*)$", re.I)
POST_LINE = re.compile(r"^\*\s*post:(.*)$", re.I)
TOOL_F3DB_LINE = re.compile(r"^\*\s*tool f3db:(.*)$", re.I)


def _plan_and_table(line, plan_path, table_path):
    """The trim plan named by a deck line and the unit-count table of the deck's '* trim:'
    line, both read as JSON."""
    if not plan_path:
        raise BenchError(f"'* {line}:' line names no trim plan")
    if table_path is None:
        raise BenchError(f"'* {line}:' needs the unit-count table of a '* trim:' line")
    try:
        plan = json.loads(Path(plan_path).read_text())
    except OSError as err:
        raise BenchError(f"trim plan {plan_path}: {err.strerror}")
    except ValueError as err:
        raise BenchError(f"trim plan {plan_path}: not a trim plan ({err})")
    try:
        table = json.loads(Path(table_path).read_text())
    except (OSError, ValueError) as err:
        raise BenchError(f"trim table {table_path}: not a unit-count table ({err})")
    return plan, table


def _positive(value):
    return (isinstance(value, (int, float)) and not isinstance(value, bool)
            and math.isfinite(value) and value > 0)


def code_map_lines(plan_path, table_path):
    """ngspice lines that give a deck the tool's map from a part's R C to its trim code:
    the vector code_thresholds, of which the map counts those at or above the part's R C
    relative to nominal, and unit_rc_nominal, the R C of one unit of each kind."""
    plan, table = _plan_and_table("code map", plan_path, table_path)
    try:
        codes = sorted(plan["codes"], key=lambda code: code["code"])
        bits = plan["bits"]
        thresholds = [code["rc_low"] for code in codes[:-1]]
        last = codes[-1]["rc_low"]
    except (KeyError, TypeError, IndexError) as err:
        raise BenchError(f"trim plan {plan_path}: not a trim plan ({err})")
    if ([code["code"] for code in codes] != list(range(len(codes))) or len(codes) < 2
            or not isinstance(bits, int) or len(codes) != 1 << bits or last is not None
            or not all(map(_positive, thresholds))
            or any(a <= b for a, b in zip(thresholds, thresholds[1:]))):
        raise BenchError(f"trim plan {plan_path}: not a trim plan (codes or thresholds out of order)")
    try:
        unit_rc = float(table["res_unit"]["ohms"]) * float(table["cap_unit"]["farads"])
        table_bits = table["trim_bits"]
    except (ValueError, KeyError, TypeError) as err:
        raise BenchError(f"trim table {table_path}: no unit values ({err})")
    if table_bits != bits:
        raise BenchError(f"trim plan {plan_path} has {bits} bits, the table {table_bits}")
    if not unit_rc > 0:
        raise BenchError(f"trim table {table_path}: unit values must be positive")
    return ["compose code_thresholds values " + " ".join(f"{t:.10g}" for t in thresholds),
            f"let unit_rc_nominal = {unit_rc:.10g}"]


def tool_f3db_lines(plan_path, table_path):
    """ngspice lines that give a deck the tool's predicted -3 dB frequency of every code, with
    the switch at tt, as the vector tool_f3db_hz indexed by code, and the table's default code
    as default_code."""
    plan, table = _plan_and_table("tool f3db", plan_path, table_path)
    try:
        codes = sorted(plan["codes"], key=lambda code: code["code"])
        bits, name = plan["bits"], plan["name"]
        f3db = [code["f3db_hz"] for code in codes]
    except (KeyError, TypeError) as err:
        raise BenchError(f"trim plan {plan_path}: not a trim plan ({err})")
    if (not isinstance(bits, int) or [code["code"] for code in codes] != list(range(1 << bits))
            or not all(map(_positive, f3db))):
        raise BenchError(f"trim plan {plan_path}: not a trim plan (codes or f3db_hz out of order)")
    try:
        table_bits, table_name, code = table["trim_bits"], table["name"], table["default_code"]
    except (KeyError, TypeError) as err:
        raise BenchError(f"trim table {table_path}: no name, bits or default code ({err})")
    if table_bits != bits:
        raise BenchError(f"trim plan {plan_path} has {bits} bits, the table {table_bits}")
    if table_name != name:
        raise BenchError(f"trim plan {plan_path} is for {name!r}, the table for {table_name!r}")
    return ["compose tool_f3db_hz values " + " ".join(f"{f:.10g}" for f in f3db),
            f"let default_code = {code}"]


def post_command(deck_text):
    """The module and arguments of a '* post:' line, run in the run folder after ngspice."""
    for line in deck_text.splitlines():
        match = POST_LINE.match(line.strip())
        if match:
            words = match.group(1).split()
            if not words:
                raise BenchError("'* post:' line names no module")
            return words
    return None


# nets of each element kind; controlled sources count only their outputs, whose
# controlling nets are driven by other elements
TERMINALS = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "f": 2, "g": 2, "e": 2, "h": 2,
             "b": 2, "d": 2, "w": 2, "j": 3, "q": 3, "m": 4, "s": 4}
RAIL_LINE = re.compile(r"^\*\s*rail check:\s*(.*)$", re.I)
RAIL_MARK = re.compile(r"^rail file (\d+): (\S+)$")
RAIL_MARGIN = 0.2


@dataclass
class RailCheck:
    index: int
    raw: str
    instance: str
    supply: str
    nets: list


def _logical(text):
    lines = []
    for raw in text.splitlines():
        line = raw.split(";", 1)[0] if not raw.lstrip().startswith("*") else ""
        # ngspice also ends a line at a $ after white space
        line = re.split(r"\s\$", line, maxsplit=1)[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip():
            lines.append(line.strip())
    return lines


def subcircuits(netlist_text):
    """Ports, and instances as (name, nodes, cell), of every subcircuit in a netlist."""
    cells = {}
    current = None
    for line in _logical(netlist_text):
        words = line.split()
        key = words[0].lower()
        if key == ".subckt":
            if current is not None or len(words) < 2:
                raise BenchError(f"unreadable subcircuit line: {line}")
            ports = [w.lower() for w in words[2:] if "=" not in w]
            current = (words[1].lower(), ports, [])
        elif key == ".ends":
            if current is None:
                raise BenchError(".ends without .subckt")
            cells[current[0]] = (current[1], current[2])
            current = None
        elif current is not None and not key.startswith("."):
            words = [w.lower() for w in words]
            if "params:" in words:
                words = words[:words.index("params:")]
            nodes = [w for w in words[1:] if "=" not in w]
            if key.startswith("x"):
                current[2].append((key, nodes[:-1], nodes[-1] if nodes else ""))
            elif key[0] in TERMINALS:
                current[2].append((key, nodes[:TERMINALS[key[0]]], None))
    if current is not None:
        raise BenchError(f"subcircuit {current[0]} has no .ends")
    return cells


def inner_nets(netlist_text, instance, cell):
    """Every net inside an instance of a cell, with ngspice's hierarchical names; the
    subcircuits of the kit are not entered."""
    cells = subcircuits(netlist_text)
    if cell.lower() not in cells:
        raise BenchError(f"rail check: no subcircuit {cell} in the netlist")
    found = []

    def walk(path, name):
        ports, instances = cells[name]
        local = []
        for inst, nodes, child in instances:
            for node in nodes:
                if node not in ports and node != "0" and node not in local:
                    local.append(node)
        found.extend(f"{path}.{node}" for node in local)
        for inst, nodes, child in instances:
            if child in cells:
                walk(f"{path}.{inst}", child)

    walk(instance.lower(), cell.lower())
    return found


def rail_lines(netlist_text, spec, index=1):
    """ngspice lines that save the current plot for a rail check of 'INSTANCE CELL SUPPLY',
    and the check that rail_report makes of the saved plot after the run."""
    words = spec.split()
    if len(words) != 3:
        raise BenchError(f"rail check needs an instance, a cell and a supply net: {spec!r}")
    instance, cell, supply = words
    nets = inner_nets(netlist_text, instance, cell)
    if not nets:
        raise BenchError(f"rail check: {cell} has no inner nets")
    raw = f"rail_{index}.raw"
    # ngspice takes about a millisecond to look up a vector by name, so the whole plot is
    # written and read back here
    lines = ["set filetype=binary", f"write {raw}", f'echo "rail file {index}: {raw}"']
    return lines, RailCheck(index, raw, instance.lower(), supply.lower(), nets)


def rail_report(folder, check):
    """Log lines of one rail check: an error for each inner net that goes above the supply's
    peak or below ground by more than the margin, then the count of nets read."""
    path = Path(folder) / check.raw
    try:
        plot, names, values = rawfile.read(path)
    except rawfile.RawError as err:
        return [f"error: rail check {check.index}: {err}"]
    finally:
        path.unlink(missing_ok=True)
    column = {name: k for k, name in enumerate(names)}
    wanted = [check.supply] + check.nets
    missing = [net for net in wanted if f"v({net})" not in column]
    if missing:
        return [f"error: rail check {check.index}: the {plot} plot lacks {len(missing)} of the "
                f"nets, v({missing[0]}) the first"]
    block = values[:, [column[f"v({net})"] for net in wanted]]
    out = []
    if not np.isfinite(block[:, 0]).all():
        out.append(f"error: v({check.supply}) is not finite")
    top = block[:, 0].max() + RAIL_MARGIN
    for net, series in zip(check.nets, block[:, 1:].T):
        if not np.isfinite(series).all():
            out.append(f"error: v({net}) is not finite")
        elif series.max() > top or series.min() < -RAIL_MARGIN:
            out.append(f"error: v({net}) leaves the rails")
    out.append(f"rail check: {len(check.nets)} nets of {check.instance}")
    return out


def judge_rails(log_text, folder, checks):
    """The log with each rail check's report in place of its mark; a check that did not run,
    or ran twice, is an error."""
    by_index = {check.index: check for check in checks}
    seen = set()
    out = []
    for line in log_text.splitlines():
        mark = RAIL_MARK.match(line.strip())
        if not mark or int(mark.group(1)) not in by_index:
            out.append(line)
            continue
        index = int(mark.group(1))
        if index in seen:
            out.append(f"error: rail check {index} ran twice")
        else:
            seen.add(index)
            out += rail_report(folder, by_index[index])
    out += [f"error: rail check {index} did not run" for index in by_index if index not in seen]
    return "\n".join(out) + "\n"


def expand_lines(deck_text, netlist_text, table_path):
    """The deck with its rail, code map and tool f3db lines in ngspice's words, and the rail
    checks to make after the run."""
    out = []
    checks = []
    for line in deck_text.splitlines():
        rail = RAIL_LINE.match(line.strip())
        code_map = CODE_MAP_LINE.match(line.strip())
        tool_f3db = TOOL_F3DB_LINE.match(line.strip())
        if rail:
            lines, check = rail_lines(netlist_text, rail.group(1), len(checks) + 1)
            out += lines
            checks.append(check)
        elif code_map:
            out += code_map_lines(code_map.group(1).strip(), table_path)
        elif tool_f3db:
            out += tool_f3db_lines(tool_f3db.group(1).strip(), table_path)
        else:
            out.append(line)
    return "\n".join(out) + "\n", checks


def assemble(deck_text, header, netlist, params=None):
    lines = deck_text.splitlines()
    title = lines[0]
    body = lines[1:]
    out = [title, ".option num_threads=1", f".include {header}", f".include {netlist}"]
    if params:
        out.append(params)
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
    table = trim_table(deck_text)
    params = trim_params(table) if table else None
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

    # the deck's own resistor units get their twins too
    try:
        if twins.find_instances(deck_text):
            deck_text = twins.add_twins(deck_text, temp, RES_CORNERS[res])
    except twins.TwinError as err:
        raise BenchError(f"twins of the deck failed: {err}")
    post = post_command(deck_text)

    deck = run_dir / "deck.sp"
    deck_text, rails = expand_lines(deck_text, twinned.read_text(), table)
    deck.write_text(assemble(deck_text, header, twinned.name, params))
    for check in rails:
        (run_dir / check.raw).unlink(missing_ok=True)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=run_dir, capture_output=True, text=True)
    log = judge_rails(done.stdout + done.stderr, run_dir, rails)
    (run_dir / "ngspice.out").write_text(log)
    if done.returncode != 0:
        raise BenchError(f"ngspice exited with {done.returncode}")
    for line in log.splitlines():
        low = line.lower()
        # a vector that does not exist only draws a warning, and the line using it is skipped
        missing = "checkvalid" in low or "is not available" in low
        if low.startswith("error") or "fatal" in low or ("meas" in low and "failed" in low) or missing:
            raise BenchError("ngspice: " + line.strip())
    if post:
        env_post = dict(env, PYTHONPATH=str(Path(__file__).resolve().parents[1]))
        done = subprocess.run([sys.executable, "-m"] + post, cwd=run_dir, env=env_post,
                              capture_output=True, text=True)
        (run_dir / "post.out").write_text(done.stdout + done.stderr)
        if done.returncode != 0:
            raise BenchError(f"post {post[0]} exited with {done.returncode}: "
                             + (done.stderr.strip() or done.stdout.strip()))
        log += "\n" + done.stdout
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
