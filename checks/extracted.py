import argparse
import dataclasses
import json
from pathlib import Path

from checks.spice_text import statements


class TableError(Exception):
    pass


# TABLE

def field(record, key, kind, where, error=TableError):
    if not isinstance(record, dict) or key not in record:
        raise error(f'{where} has no {key}')
    value = record[key]
    if kind is int:
        good = isinstance(value, int) and not isinstance(value, bool)
    elif kind is float:
        good = isinstance(value, (int, float)) and not isinstance(value, bool)
    else:
        good = isinstance(value, kind)
    if not good:
        raise error(f'{key} of {where} is {value!r}, not a {kind.__name__}')
    return value


def read_json(path, error=TableError):
    try:
        text = Path(path).read_text()
    except OSError as failure:
        raise error(f'cannot read: {failure.strerror}') from None
    except UnicodeDecodeError:
        raise error('is not text') from None
    try:
        return json.loads(text)
    except json.JSONDecodeError as failure:
        raise error(f'is not JSON ({failure})') from None


# NETLIST

@dataclasses.dataclass
class Subcircuit:
    cell: str = None
    ports: list = dataclasses.field(default_factory=list)
    failures: list = dataclasses.field(default_factory=list)


def read_subcircuit(text, element, netlist):
    """Fills netlist (a Subcircuit) from the one subcircuit of an extracted netlist. Each
    element statement inside goes to element(words, number), which returns a failure or None."""
    state = 'before'
    for number, words in statements(text):
        head = words[0].lower()
        where = f'line {number}'
        if state == 'after end':
            netlist.failures.append(f'{where}: {words[0]} follows .end')
        elif head == '.subckt':
            if state != 'before':
                netlist.failures.append(f'{where}: a second .subckt')
            elif len(words) < 2 or any('=' in word for word in words):
                netlist.failures.append(f'{where}: cannot read {" ".join(words)}')
                state = 'inside'
            else:
                netlist.cell, netlist.ports = words[1], words[2:]
                state = 'inside'
        elif head == '.ends':
            if state != 'inside':
                netlist.failures.append(f'{where}: .ends without .subckt')
            elif len(words) > 1 and words[1] != netlist.cell:
                netlist.failures.append(f'{where}: .ends {words[1]} closes {netlist.cell}')
            state = 'after'
        elif head == '.end':
            state = 'after end'
        elif head.startswith('.') or head.startswith('+'):
            netlist.failures.append(f'{where}: cannot read {" ".join(words)}')
        elif state != 'inside':
            netlist.failures.append(f'{where}: {words[0]} lies outside the subcircuit')
        else:
            failure = element(words, number)
            if failure:
                netlist.failures.append(f'{where}: {failure}')
    if state == 'inside':
        netlist.failures.append(f'{netlist.cell} has no .ends')
    return netlist


def check_file(table, path, seen, prefix, parse, check, fail_mark=''):
    """Output lines and pass flag of one extracted netlist. parse(text) gives a Subcircuit,
    check(table, netlist) its report lines, failures and pass summary; seen maps the cells
    already checked to their files."""
    def line(cell, message):
        return f'{prefix}: {cell}: {message}'

    try:
        text = Path(path).read_bytes().decode('utf-8', errors='replace')
    except OSError as error:
        return [line(path, f'cannot read: {error.strerror}')], False
    if not text.strip():
        return [line(path, 'empty netlist')], False
    netlist = parse(text)
    if netlist.cell is None:
        return [line(path, failure) for failure in netlist.failures + ['no .subckt']], False
    if netlist.cell not in table.arrays:
        known = ', '.join(table.arrays)
        return [line(netlist.cell, f'{path} holds no array of the table ({known})')], False
    if seen is not None:
        if netlist.cell in seen:
            return [line(netlist.cell, f'{path} repeats {seen[netlist.cell]}')], False
        seen[netlist.cell] = path

    report, failures, summary = check(table, netlist)
    lines = [line(netlist.cell, text) for text in report]
    if failures:
        return lines + [line(netlist.cell, f'{fail_mark}{failure}') for failure in failures], False
    return lines + [line(netlist.cell, f'pass ({summary})')], True


# COMMAND LINE

def main(argv, prog, description, prefix, load_table, check_file_of):
    """Checks every file given against the table; an array of the table that no file holds
    is not checked, so it fails."""
    parser = argparse.ArgumentParser(prog=prog, description=description)
    parser.add_argument('table', metavar='TABLE')
    parser.add_argument('netlists', metavar='EXTRACTED.spice', nargs='+')
    args = parser.parse_args(argv)

    try:
        table = load_table(args.table)
    except TableError as error:
        print(f'{prefix}: {args.table}: {error}')
        return 1
    passed = True
    seen = {}
    for path in args.netlists:
        lines, good = check_file_of(table, path, seen)
        print('\n'.join(lines))
        passed = passed and good
    for cell in sorted(set(table.arrays) - set(seen)):
        print(f'{prefix}: {cell}: no extracted netlist given')
        passed = False
    return 0 if passed else 1
