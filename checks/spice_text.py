import re

NUMBER = r'[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?'
# a plain number is in microns, as is one with the u suffix
LENGTH = re.compile(rf'({NUMBER})(u?)', re.I)


def strip_comment(text):
    text = text.split(';', 1)[0]
    match = re.search(r'\s\$', text)
    return text[:match.start()] if match else text


def logical_lines(text):
    """Joined statements as (first line number, text), comments removed."""
    statements = []
    for number, line in enumerate(text.splitlines(), 1):
        stripped = line.strip()
        if not stripped or stripped.startswith('*'):
            continue
        if stripped.startswith('+'):
            if statements:
                statements[-1][1] += ' ' + strip_comment(stripped[1:])
            continue
        statements.append([number, strip_comment(stripped)])
    return [(number, body.strip()) for number, body in statements]


def statements(text):
    """Joined statements as [first line number, words], comments removed and 'k = v' closed
    up to 'k=v'. A continuation with nothing before it stays a statement of its own."""
    found = []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith('*'):
            continue
        body = re.sub(r'\s*=\s*', '=', strip_comment(line).strip())
        if body.startswith('+') and found:
            found[-1][1] += body[1:].split()
        elif body:
            found.append([number, body.split()])
    return found


def length(key, text):
    """Microns of a w= or l= value."""
    match = LENGTH.fullmatch(text)
    if not match:
        raise ValueError(f'{key}={text} is not a length')
    number = float(match.group(1))
    if number <= 0:
        raise ValueError(f'{key}={text} is not positive')
    return number


def instance(words, nodes):
    """Model, nodes and parameters of an X statement with the given node count."""
    positional = []
    for word in words:
        if '=' in word:
            break
        positional.append(word)
    if len(positional) < 2:
        raise ValueError('no model')
    model = positional[-1]
    found = positional[1:-1]
    if len(found) != nodes:
        raise ValueError(f'{len(found)} nodes, not {nodes}')
    params = {}
    for word in words[len(positional):]:
        key, _, value = word.partition('=')
        key = key.lower()
        if not key or not value or '=' in value:
            raise ValueError(f'cannot read {word}')
        if key in params:
            raise ValueError(f'{key} is given twice')
        params[key] = value
    return model, found, params
