"""Minimal Liberty reader and writer for the cross-check and the report.

Parses groups, simple attributes (name : value ;) and complex attributes (name (args) ;)
into a tree that writes back unchanged apart from layout, so that test cases can alter
one table and keep the rest. Tables are read at their index values, never interpolated,
except where a caller asks for bilinear interpolation (the report).
"""
import re

_TOKEN = re.compile(r'"(?:[^"\\]|\\.)*"|[A-Za-z0-9_.+\-!&|*\'\[\]^~$]+|[(){}:;,]')


class Group:
    def __init__(self, kind, args, items=None):
        self.kind, self.args, self.items = kind, args, items if items is not None else []

    # simple attributes ------------------------------------------------------------
    def attr(self, name, default=None):
        for it in self.items:
            if isinstance(it, Attr) and it.name == name:
                return it.value
        return default

    def set_attr(self, name, value):
        for it in self.items:
            if isinstance(it, Attr) and it.name == name:
                it.value = value
                return
        raise KeyError(name)

    def complex(self, name):
        for it in self.items:
            if isinstance(it, Complex) and it.name == name:
                return it
        return None

    def groups(self, kind=None, name=None):
        return [g for g in self.items if isinstance(g, Group)
                and (kind is None or g.kind == kind) and (name is None or g.name == name)]

    def group(self, kind, name=None):
        g = self.groups(kind, name)
        if len(g) != 1:
            raise KeyError("%d %s(%s) groups in %s %s" % (len(g), kind, name, self.kind, self.name))
        return g[0]

    @property
    def name(self):
        return unquote(self.args[0]) if self.args else ""

    def write(self, out, ind=0):
        pad = "  " * ind
        out.append("%s%s (%s) {" % (pad, self.kind, ", ".join(self.args)))
        for it in self.items:
            it.write(out, ind + 1)
        out.append(pad + "}")


class Attr:
    def __init__(self, name, value):
        self.name, self.value = name, value

    def write(self, out, ind):
        out.append("%s%s : %s;" % ("  " * ind, self.name, self.value))


class Complex:
    def __init__(self, name, args):
        self.name, self.args = name, args

    def write(self, out, ind):
        out.append("%s%s (%s);" % ("  " * ind, self.name, ", ".join(self.args)))


def unquote(s):
    return s[1:-1] if len(s) >= 2 and s[0] == '"' else s


def floats(s):
    """Numbers of a quoted Liberty list such as index_1 ("0.01, 0.02")."""
    return [float(x) for x in unquote(s).replace(",", " ").split()]


def _tokens(text):
    text = re.sub(r"/\*.*?\*/", " ", text, flags=re.S)
    text = text.replace("\\\n", " ")
    return _TOKEN.findall(text)


def _parse_items(tok, i, nested=False):
    items = []
    while i < len(tok):
        t = tok[i]
        if t == "}":
            return items, i + 1
        name = t
        i += 1
        if tok[i] == ":":                      # simple attribute
            j = i + 1
            while tok[j] != ";" and tok[j] != "}" and not (j > i + 1 and tok[j + 1:j + 2] == [":"]):
                j += 1
            items.append(Attr(name, " ".join(tok[i + 1:j])))
            i = j + 1 if tok[j] == ";" else j
        elif tok[i] == "(":
            j, args, cur = i + 1, [], []
            while tok[j] != ")":
                if tok[j] == ",":
                    args.append(" ".join(cur)); cur = []
                else:
                    cur.append(tok[j])
                j += 1
            if cur:
                args.append(" ".join(cur))
            j += 1
            if j < len(tok) and tok[j] == "{":
                sub, j = _parse_items(tok, j + 1, True)
                items.append(Group(name, args, sub))
            else:
                items.append(Complex(name, args))
                if j < len(tok) and tok[j] == ";":
                    j += 1
            i = j
        else:
            raise ValueError("Liberty syntax near token %d: %r %r" % (i, name, tok[i:i + 5]))
    if nested:
        raise ValueError("Liberty ends inside a group (unbalanced braces; file cut?)")
    return items, i


def parse(text):
    try:
        items, _ = _parse_items(_tokens(text), 0)
    except IndexError:                         # the tokens ran out inside a statement
        raise ValueError("Liberty ends inside a statement (file cut?)")
    groups = [g for g in items if isinstance(g, Group)]
    if len(groups) != 1:
        raise ValueError("expected one top group, found %d" % len(groups))
    return groups[0]


def read(path):
    with open(path) as f:
        return parse(f.read())


def write(lib, path):
    out = []
    lib.write(out)
    with open(path, "w") as f:
        f.write("\n".join(out) + "\n")


def read_cell(path, cell):
    """The library header (without cells) and one cell of a large library, e.g. the kit's."""
    with open(path) as f:
        text = f.read()
    m = re.search(r'\bcell\s*\(\s*"?%s"?\s*\)\s*\{' % re.escape(cell), text)
    if not m:
        raise KeyError("no cell %s in %s" % (cell, path))
    depth, j = 0, m.end() - 1
    while True:
        if j >= len(text):
            raise ValueError("cell %s in %s is not closed (unbalanced braces; file cut?)" % (cell, path))
        c = text[j]
        if c == "{":
            depth += 1
        elif c == "}":
            depth -= 1
            if depth == 0:
                break
        j += 1
    first = re.search(r'\bcell\s*\(', text)
    lib = parse(text[:first.start()] + text[m.start():j + 1] + "\n}\n")
    return lib, lib.group("cell", cell)


# --- tables -------------------------------------------------------------------------
class Table:
    """A Liberty table with its variables named from the template."""

    def __init__(self, group, lib):
        self.group = group
        tmpl = None
        for kind in ("lu_table_template", "power_lut_template"):
            for t in lib.groups(kind):
                if t.name == group.name:
                    tmpl = t
        self.var, self.index = [], []
        for k in (1, 2, 3):
            c = group.complex("index_%d" % k) or (tmpl.complex("index_%d" % k) if tmpl else None)
            if c is None:
                break
            self.index.append(floats(c.args[0]))
            v = tmpl.attr("variable_%d" % k) if tmpl else None
            self.var.append(v)
        vals = group.complex("values")
        rows = [floats(a) for a in vals.args]
        if len(self.index) == 2:
            self.values = rows
        else:
            self.values = [x for r in rows for x in r]

    def shape(self):
        return [len(i) for i in self.index]

    def _pos(self, axis, x):
        for k, v in enumerate(self.index[axis]):
            if abs(v - x) <= 1e-5 * abs(x) + 1e-15:     # index values written to 6-10 digits
                return k
        raise KeyError("index_%d of %s has no %g (has %s)" % (axis + 1, self.group.kind, x, self.index[axis]))

    def at(self, *xs):
        """Value at exact index values (one per axis)."""
        if len(xs) != len(self.index):
            raise KeyError("%s has %d axes, asked %d" % (self.group.kind, len(self.index), len(xs)))
        if len(self.index) == 0:
            return self.values[0]
        if len(self.index) == 1:
            return self.values[self._pos(0, xs[0])]
        return self.values[self._pos(0, xs[0])][self._pos(1, xs[1])]

    def interp(self, *xs):
        """Bilinear (linear on one axis) interpolation, extrapolating from the end segments."""
        def seg(axis, x):
            idx = self.index[axis]
            if len(idx) == 1:
                return 0, 0, 0.0
            k = 0
            while k < len(idx) - 2 and x > idx[k + 1]:
                k += 1
            return k, k + 1, (x - idx[k]) / (idx[k + 1] - idx[k])
        if len(self.index) == 1:
            a, b, f = seg(0, xs[0])
            return self.values[a] + f * (self.values[b] - self.values[a])
        a, b, f = seg(0, xs[0])
        c, d, g = seg(1, xs[1])
        v = self.values
        return ((1 - f) * (1 - g) * v[a][c] + (1 - f) * g * v[a][d]
                + f * (1 - g) * v[b][c] + f * g * v[b][d])

    def set_values(self, values):
        fmt = lambda row: '"%s"' % ", ".join("%.10g" % x for x in row)
        c = self.group.complex("values")
        if len(self.index) == 2:
            c.args = [fmt(r) for r in values]
        else:
            c.args = [fmt(values)]
        self.values = values


# --- boolean 'when' conditions --------------------------------------------------------
def when_true(expr, state):
    """Evaluate a Liberty boolean expression (! ' & * | + ^ and blank as AND) on {pin: 0/1}."""
    s = unquote(expr).strip()
    tok = re.findall(r"[A-Za-z_][A-Za-z0-9_\[\]]*|[01]|[!'&*|+^()]", s)
    # insert implicit ANDs between adjacent operands
    out = []
    for t in tok:
        if out and (re.match(r"[A-Za-z_01(!]", t) and t not in ("'",)) and (
                re.match(r"[A-Za-z_0-9\])']", out[-1][-1]) and out[-1] not in ("!",)):
            out.append("&")
        out.append(t)
    pos = [0]

    def peek():
        return out[pos[0]] if pos[0] < len(out) else None

    def take():
        pos[0] += 1
        return out[pos[0] - 1]

    def atom():
        t = take()
        if t == "!":
            v = not atom()
        elif t == "(":
            v = orx()
            assert take() == ")"
        elif t in ("0", "1"):
            v = t == "1"
        else:
            if t not in state:
                raise KeyError("condition %r names %s, state has %s" % (s, t, sorted(state)))
            v = bool(state[t])
        while peek() == "'":
            take()
            v = not v
        return v

    def andx():
        v = atom()
        while peek() in ("&", "*"):
            take()
            v = atom() and v
        return v

    def xorx():
        v = andx()
        while peek() == "^":
            take()
            v = v != andx()
        return v

    def orx():
        v = xorx()
        while peek() in ("|", "+"):
            take()
            v = xorx() or v
        return v

    v = orx()
    if pos[0] != len(out):
        raise ValueError("cannot read condition %r" % s)
    return v
