"""GDS layer/datatype of a kit layer by its name ("met2" -> 69/20 drawing), read from the kit's
KLayout layer properties (libs.tech/klayout/tech/sky130A.lyp), so no number is typed here."""
import os
import re

_CACHE = {}


def layer(kit, name, purpose="drawing"):
    if not _CACHE:
        text = open(os.path.join(kit, "libs.tech/klayout/tech/sky130A.lyp")).read()
        for n, p, l, d in re.findall(r"<name>(\w+)\.(\w+) - (\d+)/(\d+)</name>", text):
            _CACHE.setdefault((n, p), (int(l), int(d)))
    if (name, purpose) not in _CACHE:
        raise KeyError("kit layer %s.%s not in sky130A.lyp" % (name, purpose))
    return _CACHE[(name, purpose)]
