"""Reader of the rule tables (template.rules, corners.rules) for Python and KLayout scripts."""
import os
import sys

ROOT = os.path.normpath(os.path.join(os.path.dirname(os.path.abspath(__file__)), ".."))


def _lines(path):
    with open(path) as f:
        for line in f:
            line = line.split("#", 1)[0].split()
            if line:
                yield line


def _val(words):
    out = []
    for w in words:
        try:
            out.append(float(w) if any(c in w for c in ".eE") else int(w))
        except ValueError:
            out.append(w)
    return out[0] if len(out) == 1 else out


RULES = {w[0]: _val(w[1:]) for w in _lines(os.path.join(ROOT, "template.rules"))}
CORNERS = {}
for w in _lines(os.path.join(ROOT, "corners.rules")):
    if w[0] == "corner":
        CORNERS[w[1]] = {k: _val([v]) for k, v in zip(w[2::2], w[3::2])}


def r(name):
    """Value of a template rule; an unknown name is an error, never a default."""
    if name not in RULES:
        raise KeyError("template.rules has no rule '%s'" % name)
    return RULES[name]


def kit():
    """Path of the kit, or stop with a clear 'nokit' message."""
    want = r("kit")
    root, pdk = os.environ.get("PDK_ROOT"), os.environ.get("PDK")
    if not root or not pdk:
        sys.exit("nokit: PDK_ROOT and PDK must name the %s kit" % want)
    path = os.path.join(root, pdk)
    if pdk != want or not os.path.isdir(os.path.join(path, "libs.tech")):
        sys.exit("nokit: kit '%s' under '%s' is not %s; OGLE is drawn for %s only" % (pdk, root, want, want))
    return path


def tracks(layer, axis):
    """(offset, pitch) of a layer's track grid, read from the kit's tracks file."""
    with open(os.path.join(kit(), r("tracks_file"))) as f:
        for line in f:
            w = line.split()
            if len(w) == 4 and w[0] == layer and w[1] == axis:
                return float(w[2]), float(w[3])
    raise KeyError("no %s %s tracks in %s" % (layer, axis, r("tracks_file")))
