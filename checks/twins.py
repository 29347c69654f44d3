import argparse
import dataclasses
import functools
import math
import os
import re
import sys
from pathlib import Path

from checks.spice_text import logical_lines, strip_comment

MODEL = 'sky130_fd_pr__res_xhigh_po'
FIXED_WIDTH = re.compile(MODEL + r'_(\d+)p(\d+)')  # kit wrappers such as _1p41
BODY_MODEL = 'resbody'
HEAD_MODEL = 'reshead'
BODY_PARAM = 'rbody'
RES_CORNERS = ('nom', 'low', 'high')

# switches as every non-Monte-Carlo section of sky130.lib.spice sets them
CORNER_SWITCHES = {
    'corner_factor': '1',
    'mc_pr_switch': '0',
    'mc_mm_switch': '0',
    'process_mc_factor': '1',
    'mismatch_factor': '1',
}
FET_PARAMETERS = 'parameters_fet_tt.spice'  # the kit pairs every res corner with fet tt
GLOBAL_PARAMETERS = 'models_global.spice'
RESISTOR_MODELS = 'models_resistors.spice'

SCALE = {'t': 1e12, 'g': 1e9, 'k': 1e3, 'm': 1e-3, 'u': 1e-6, 'n': 1e-9,
         'p': 1e-12, 'f': 1e-15, 'a': 1e-18}
NUMBER = re.compile(r'([+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?)([A-Za-z]*)')


class TwinError(Exception):
    pass


def default_models_dir():
    root = os.environ.get('PDK_ROOT') or '/opt/pdk'
    return Path(root) / 'sky130A' / 'libs.tech' / 'combined' / 'continuous'


# NUMBERS AND EXPRESSIONS

def spice_number(text):
    match = NUMBER.fullmatch(text.strip())
    if not match:
        raise ValueError(f'not a number: {text!r}')
    return float(match.group(1)) * _scale(match.group(2))


def _scale(suffix):
    suffix = suffix.lower()
    if not suffix:
        return 1.0
    if suffix.startswith('meg'):
        return 1e6
    if suffix.startswith('mil'):
        return 25.4e-6
    return SCALE.get(suffix[0], 1.0)


def _nominal(*args):
    return args[0]


FUNCTIONS = {
    'max': max, 'min': min, 'abs': abs, 'sqrt': math.sqrt, 'exp': math.exp,
    'log': math.log, 'ln': math.log, 'log10': math.log10, 'tanh': math.tanh,
    'pow': math.pow,
    # statistical functions give their nominal value
    'gauss': _nominal, 'agauss': _nominal, 'unif': _nominal, 'aunif': _nominal,
}

EXPRESSION_TOKEN = re.compile(
    r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?[A-Za-z]*)"
    r"|(?P<name>[A-Za-z_]\w*)|(?P<op>\*\*|[-+*/^(),{}']))")
CLOSING = {'(': ')', '{': '}', "'": "'"}


class _Expression:
    def __init__(self, text, lookup):
        self.text = text
        self.lookup = lookup
        self.tokens = []
        position = 0
        while position < len(text):
            if not text[position:].strip():
                break
            match = EXPRESSION_TOKEN.match(text, position)
            if not match:
                raise TwinError(f'cannot read expression {text!r}')
            self.tokens.append((match.lastgroup, match.group(match.lastgroup)))
            position = match.end()
        self.index = 0

    def evaluate(self):
        value = self._sum()
        if self.index != len(self.tokens):
            raise TwinError(f'cannot read expression {self.text!r}')
        return value

    def _peek(self):
        if self.index < len(self.tokens):
            return self.tokens[self.index]
        return (None, None)

    def _take(self, expected=None):
        kind, value = self._peek()
        if kind is None or (expected is not None and value != expected):
            raise TwinError(f'cannot read expression {self.text!r}')
        self.index += 1
        return kind, value

    def _sum(self):
        value = self._product()
        while self._peek()[1] in ('+', '-'):
            _, op = self._take()
            right = self._product()
            value = value + right if op == '+' else value - right
        return value

    def _product(self):
        value = self._unary()
        while self._peek()[1] in ('*', '/'):
            _, op = self._take()
            right = self._unary()
            value = value * right if op == '*' else value / right
        return value

    def _unary(self):
        if self._peek()[1] in ('+', '-'):
            _, op = self._take()
            value = self._unary()
            return -value if op == '-' else value
        return self._power()

    def _power(self):
        value = self._atom()
        if self._peek()[1] in ('**', '^'):
            self._take()
            value = value ** self._unary()
        return value

    def _atom(self):
        kind, value = self._take()
        if kind == 'number':
            return spice_number(value)
        if kind == 'name':
            if self._peek()[1] == '(':
                self._take('(')
                args = [self._sum()]
                while self._peek()[1] == ',':
                    self._take(',')
                    args.append(self._sum())
                self._take(')')
                function = FUNCTIONS.get(value.lower())
                if function is None:
                    raise TwinError(f'unknown function {value} in {self.text!r}')
                return float(function(*args))
            return self.lookup(value.lower())
        if value in CLOSING:
            inner = self._sum()
            self._take(CLOSING[value])
            return inner
        raise TwinError(f'cannot read expression {self.text!r}')


class Scope:
    """Lazily evaluated parameter definitions, later ones overriding earlier."""

    def __init__(self, *definitions):
        self.definitions = {}
        for group in definitions:
            self.definitions.update(group)
        self.values = {}
        self.pending = set()

    def value(self, name):
        name = name.lower()
        if name in self.values:
            return self.values[name]
        if name not in self.definitions:
            raise TwinError(f'parameter {name} is not defined in the kit files')
        if name in self.pending:
            raise TwinError(f'parameter {name} refers to itself')
        self.pending.add(name)
        try:
            result = self.evaluate(self.definitions[name])
        finally:
            self.pending.discard(name)
        self.values[name] = result
        return result

    def evaluate(self, text):
        return _Expression(text, self.value).evaluate()


# SPICE TEXT

ASSIGNMENT = re.compile(r'(?<![\w.])([A-Za-z_]\w*)\s*=(?!=)')


def split_assignments(text):
    """Split 'a b x = 1 y = {2*x}' into ('a b', [('x', '1'), ('y', '{2*x}')])."""
    depth = 0
    quoted = False
    top_level = []
    for ch in text:
        top_level.append(depth == 0 and not quoted)
        if ch == "'":
            quoted = not quoted
        elif ch in '({[':
            depth += 1
        elif ch in ')}]':
            depth -= 1
    matches = [m for m in ASSIGNMENT.finditer(text) if top_level[m.start()]]
    if not matches:
        return text.strip(), []
    pairs = []
    for match, following in zip(matches, matches[1:] + [None]):
        end = following.start() if following else len(text)
        pairs.append((match.group(1).lower(), text[match.end():end].strip()))
    return text[:matches[0].start()].strip(), pairs


def _read_kit_file(path):
    try:
        return Path(path).read_text(errors='replace')
    except OSError as error:
        raise TwinError(f'cannot read model file {path}: {error.strerror}') from None


def _file_params(path):
    params = {}
    for _, statement in logical_lines(_read_kit_file(path)):
        if statement.lower().startswith('.param'):
            _, pairs = split_assignments(statement[len('.param'):])
            params.update(pairs)
    return params


# KIT

@dataclasses.dataclass(frozen=True)
class ResistorModel:
    tc1: float
    tc2: float
    tnom: float

    def factor(self, temp):
        dt = temp - self.tnom
        return 1.0 + self.tc1 * dt + self.tc2 * dt * dt


@dataclasses.dataclass(frozen=True)
class Kit:
    models_dir: Path
    res: str
    global_params: dict
    pins: tuple
    defaults: dict
    local_params: dict
    models: dict  # name -> list of (key, expression)
    heads: tuple  # value expression of every head resistor

    def scope(self, w, l, mult=1.0):
        instance = {'w': repr(float(w)), 'l': repr(float(l)), 'mult': repr(float(mult))}
        return Scope(self.global_params, self.defaults, instance, self.local_params)

    def model(self, name, scope):
        if name not in self.models:
            raise TwinError(f'no .model {name} in {self.models_dir / RESISTOR_MODELS}')
        values = dict(self.models[name])
        missing = [key for key in ('tc1', 'tc2', 'tnom') if key not in values]
        if missing:
            raise TwinError(f'.model {name} has no {", ".join(missing)}')
        return ResistorModel(*(scope.evaluate(values[key]) for key in ('tc1', 'tc2', 'tnom')))


@functools.lru_cache(maxsize=None)
def load_kit(res='nom', models_dir=None):
    if res not in RES_CORNERS:
        raise TwinError(f'res corner must be one of {", ".join(RES_CORNERS)}, not {res!r}')
    directory = Path(models_dir) if models_dir else default_models_dir()
    if not directory.is_dir():
        raise TwinError(f'model folder {directory} not found')

    params = dict(CORNER_SWITCHES)
    for name in (FET_PARAMETERS, f'parameters_res_{res}.spice', GLOBAL_PARAMETERS):
        params.update(_file_params(directory / name))

    inside = False
    pins = None
    defaults, local_params, models, heads = {}, {}, {}, []
    for _, statement in logical_lines(_read_kit_file(directory / RESISTOR_MODELS)):
        lowered = statement.lower()
        words = lowered.split()
        if not words:
            continue
        if words[0] == '.subckt' and len(words) > 1 and words[1] == MODEL:
            inside = True
            prefix, pairs = split_assignments(statement)
            pins = tuple(prefix.lower().split()[2:])
            defaults.update(pairs)
        elif not inside:
            continue
        elif words[0] == '.ends':
            break
        elif words[0] == '.param':
            local_params.update(split_assignments(statement[len('.param'):])[1])
        elif words[0] == '.model':
            prefix, pairs = split_assignments(statement[len('.model'):])
            if prefix.split():
                models[prefix.split()[0].lower()] = pairs
        elif lowered.startswith('r'):
            prefix, pairs = split_assignments(statement)
            parts = prefix.lower().split()
            if len(parts) >= 4 and parts[3] == HEAD_MODEL:
                heads.append(dict(pairs).get('r', ''))
    if pins is None:
        raise TwinError(f'no .subckt {MODEL} in {directory / RESISTOR_MODELS}')
    if pins != ('r0', 'r1', 'sub'):
        raise TwinError(f'{MODEL} pins are {" ".join(pins)}, expected r0 r1 sub')
    for name in (BODY_MODEL, HEAD_MODEL):
        if name not in models:
            raise TwinError(f'no .model {name} in {MODEL} of {directory / RESISTOR_MODELS}')
    if BODY_PARAM not in local_params:
        raise TwinError(f'no parameter {BODY_PARAM} in {MODEL} of {directory / RESISTOR_MODELS}')
    if not heads or not all(heads):
        raise TwinError(f'no {HEAD_MODEL} resistor in {MODEL} of {directory / RESISTOR_MODELS}')

    kit = Kit(directory, res, params, pins, defaults, local_params, models, tuple(heads))
    kit.model(BODY_MODEL, kit.scope(1.0, 1.0))  # fail early on a broken tc expression
    return kit


@dataclasses.dataclass(frozen=True)
class UnitValues:
    temp: float
    body: float  # at the body's tnom
    body_model: ResistorModel
    heads: tuple  # each at the head's tnom
    head_model: ResistorModel

    @property
    def tc1(self):
        return self.body_model.tc1

    @property
    def tc2(self):
        return self.body_model.tc2

    @property
    def body_factor(self):
        return self.body_model.factor(self.temp)

    @property
    def body_at_temp(self):
        return self.body * self.body_factor

    @property
    def heads_at_temp(self):
        return sum(self.heads) * self.head_model.factor(self.temp)

    @property
    def total_at_temp(self):
        return self.body_at_temp + self.heads_at_temp

    @property
    def twinned_at_temp(self):
        return (self.body + self.heads_at_temp) * self.body_factor

    @property
    def noise_twin(self):
        # The twin's noise current flows through the heads too, so it is sized to put
        # exactly the body's 4kTR across the unit's terminals.
        return self.twinned_at_temp ** 2 / self.body_at_temp


# a filter has hundreds of units of a few sizes, and evaluating the kit's expressions
# for each is most of the time
@functools.lru_cache(maxsize=None)
def unit_values(w, l, res='nom', temp=25.0, models_dir=None, mult=1.0):
    """Body and head values of one unit (w, l in microns) as the kit defines them."""
    kit = load_kit(res, str(models_dir) if models_dir else None)
    scope = kit.scope(w, l, mult)
    return UnitValues(
        temp=float(temp),
        body=scope.value(BODY_PARAM),
        body_model=kit.model(BODY_MODEL, scope),
        heads=tuple(scope.evaluate(text) for text in kit.heads),
        head_model=kit.model(HEAD_MODEL, scope),
    )


# NETLIST

@dataclasses.dataclass(frozen=True)
class Token:
    line: int  # index into the physical lines
    start: int
    end: int
    text: str


@dataclasses.dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple  # r0, r1, sub
    model: str
    w: float  # microns
    l: float  # microns
    mult: float = None
    m: float = None
    line: int = 1  # first physical line, counted from 1

    @property
    def count(self):
        return 1.0 if self.m is None else self.m


def _physical_lines(text):
    return re.findall(r'[^\n]*\n|[^\n]+\Z', text)


def _statements(lines):
    """Group physical lines into statements, each a list of line indices."""
    statements = []
    in_control = False
    for index, line in enumerate(lines):
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        lowered = stripped.lower()
        if in_control:
            in_control = not lowered.startswith('.endc')
            continue
        if lowered.startswith('.control'):
            in_control = True
            continue
        if stripped.startswith('+'):
            if statements:
                statements[-1].append(index)
            continue
        statements.append([index])
    return statements


def _tokens(lines, indices):
    tokens = []
    for index in indices:
        text = strip_comment(lines[index].rstrip('\r\n'))
        start = 0
        if index != indices[0]:
            start = text.index('+') + 1
        for match in re.finditer(r'\S+', text[start:]):
            tokens.append(Token(index, start + match.start(), start + match.end(), match.group()))
    return tokens


def _is_model(word):
    word = word.lower()
    return word == MODEL or FIXED_WIDTH.fullmatch(word) is not None


def _length(key, text):
    """Length in microns: plain numbers are microns, suffixed or tiny ones metres."""
    value = text
    if len(value) > 2 and value[0] + value[-1] in ('{}', "''"):
        value = value[1:-1]
    match = NUMBER.fullmatch(value.strip())
    if not match:
        raise ValueError(f'{key}={text} is not a number')
    number = float(match.group(1))
    suffix = match.group(2).lower()
    if suffix:
        if not (suffix[0] in SCALE or suffix.startswith(('meg', 'mil'))):
            raise ValueError(f'{key}={text} has an unknown unit')
        number *= _scale(suffix) * 1e6
    elif abs(number) < 1e-3:
        number *= 1e6
    if number <= 0:
        raise ValueError(f'{key}={text} is not positive')
    return number


def _count(key, text):
    match = NUMBER.fullmatch(text)
    if not match or match.group(2):
        raise ValueError(f'{key}={text} is not a plain number')
    number = float(match.group(1))
    if number <= 0:
        raise ValueError(f'{key}={text} is not positive')
    return number


def _instance(tokens, line_number):
    words = [token.text for token in tokens]
    first_param = len(words)
    for i, word in enumerate(words):
        if '=' in word or (i + 1 < len(words) and words[i + 1].startswith('=')):
            first_param = i
            break
    positional = words[:first_param]
    if not positional or not _is_model(positional[-1]):
        raise ValueError(f'{MODEL} is not the last word before the parameters')
    model = positional[-1]
    nodes = positional[1:-1]
    if len(nodes) != 3:
        raise ValueError(f'expected 3 nodes (r0 r1 sub), found {len(nodes)}')

    params = {}
    text = ' '.join(words[first_param:])
    position = 0
    for match in re.finditer(r'\s*([A-Za-z_]\w*)\s*=\s*([^\s=]+)\s*', text):
        if match.start() != position:
            break
        key = match.group(1).lower()
        if key in params:
            raise ValueError(f'{key} is given twice')
        params[key] = match.group(2)
        position = match.end()
    if position != len(text):
        raise ValueError(f'cannot read parameters "{text[position:].strip()}"')

    fixed = FIXED_WIDTH.fullmatch(model.lower())
    allowed = {'l', 'mult', 'm'} if fixed else {'w', 'l', 'mult', 'm'}
    unknown = sorted(set(params) - allowed)
    if unknown:
        raise ValueError(f'unexpected parameter {unknown[0]}')
    if fixed:
        w = float(f'{fixed.group(1)}.{fixed.group(2)}')
    elif 'w' in params:
        w = _length('w', params['w'])
    else:
        raise ValueError('w is missing')
    if 'l' not in params:
        raise ValueError('l is missing')
    l = _length('l', params['l'])
    mult = _count('mult', params['mult']) if 'mult' in params else None
    m = _count('m', params['m']) if 'm' in params else None

    # ngspice multiplies a subcircuit only by m; the kit's mult only scales mismatch
    if mult is not None and not math.isclose(mult, 1.0 if m is None else m):
        raise ValueError(f'mult={params["mult"]} without a matching m, '
                         'and ngspice parallels only by m')
    return Instance(words[0], tuple(nodes), model, w, l, mult, m, line_number)


def _scan(lines):
    """Yield (statement line indices, tokens, Instance) for every resistor instance."""
    for indices in _statements(lines):
        tokens = _tokens(lines, indices)
        if not tokens or tokens[0].text[0] not in 'xX':
            continue
        if not any(_is_model(token.text) for token in tokens):
            continue
        try:
            instance = _instance(tokens, indices[0] + 1)
        except ValueError as error:
            joined = ' '.join(token.text for token in tokens)
            raise TwinError(f'line {indices[0] + 1}: {error}: {joined}') from None
        yield indices, tokens, instance


def find_instances(text):
    return [instance for _, _, instance in _scan(_physical_lines(text))]


def parse_instance(text):
    instances = find_instances(text)
    if len(instances) != 1:
        raise TwinError(f'expected one {MODEL} instance, found {len(instances)}')
    return instances[0]


def _used_words(lines):
    used = set()
    for line in lines:
        used.update(word.lower() for word in re.split(r'[\s=(),{}\']+', line) if word)
    return used


def _unique(candidate, used):
    name = candidate
    serial = 1
    while name.lower() in used:
        serial += 1
        name = f'{candidate}_{serial}'
    used.add(name.lower())
    return name


def twin_lines(instance, values, temp, res, used):
    """Lines of the temperature and noise twins of one instance."""
    base = re.sub(r'\W', '_', instance.name)
    source = _unique(f'Vtwin_{base}', used)
    follower = _unique(f'Ftwin_{base}', used)
    resistor = _unique(f'Rtwin_{base}', used)
    canceller = _unique(f'Gtwin_{base}', used)
    inner = _unique(f'twin_{base}_r0', used)
    r0, r1 = instance.nodes[0], instance.nodes[1]

    gain = 1.0 / values.body_factor - 1.0
    body = values.noise_twin / instance.count
    lines = [
        f'* {instance.name} twins for {temp:g} C, res {res}',
        f'{source} {r0} {inner} 0',
        f'{follower} {r0} {r1} {source} {gain:.10g}',
        f'{resistor} {r0} {r1} {body:.10g}',
        f'{canceller} {r0} {r1} {r0} {r1} {-1.0 / body:.10g}',
    ]
    return inner, lines


def add_twins(text, temp, res='nom', models_dir=None):
    load_kit(res, str(models_dir) if models_dir else None)
    lines = _physical_lines(text)
    found = list(_scan(lines))
    if not found:
        return text

    used = _used_words(lines)
    inserts = {}
    for indices, tokens, instance in found:
        values = unit_values(instance.w, instance.l, res, temp, models_dir,
                             1.0 if instance.mult is None else instance.mult)
        inner, extra = twin_lines(instance, values, temp, res, used)

        node = tokens[1]
        line = lines[node.line]
        lines[node.line] = line[:node.start] + inner + line[node.end:]

        last = indices[-1]
        ending = lines[last][len(lines[last].rstrip('\r\n')):] or '\n'
        if not lines[last].endswith('\n'):
            lines[last] += ending
        inserts[last] = [entry + ending for entry in extra]

    output = []
    for index, line in enumerate(lines):
        output.append(line)
        output.extend(inserts.get(index, []))
    return ''.join(output)


# COMMAND LINE

def main(argv=None):
    parser = argparse.ArgumentParser(
        prog='python3 -m checks.twins',
        description=f'Give every {MODEL} instance a temperature twin and a noise twin.')
    parser.add_argument('input', metavar='IN')
    parser.add_argument('output', metavar='OUT')
    parser.add_argument('--temp', type=float, required=True, help='simulation temperature in C')
    parser.add_argument('--res', choices=RES_CORNERS, required=True)
    parser.add_argument('--models', metavar='DIR', default=None,
                        help='kit model folder (default $PDK_ROOT/sky130A/libs.tech/combined/continuous)')
    args = parser.parse_args(argv)

    try:
        try:
            data = Path(args.input).read_bytes()
        except OSError as error:
            raise TwinError(error.strerror) from None
        text = data.decode('utf-8', errors='surrogateescape')
        result = add_twins(text, args.temp, args.res, args.models)
        Path(args.output).write_bytes(result.encode('utf-8', errors='surrogateescape'))
    except TwinError as error:
        print(f'twins: {args.input}: {error}', file=sys.stderr)
        return 1
    except OSError as error:
        print(f'twins: cannot write {args.output}: {error.strerror}', file=sys.stderr)
        return 1
    return 0


if __name__ == '__main__':
    sys.exit(main())
