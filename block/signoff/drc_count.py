"""Items of a KLayout report database: total, per rule, and per cell they were found in.
Categories are always listed in the report, so only <item> elements count. A missing or
unreadable report is an error, never zero.
usage: $PYTHON_EXE drc_count.py REPORT.lyrdb
  -> "drc: N items", then "RULE COUNT" lines, then "cell:NAME COUNT" lines"""
import collections
import os
import sys
import xml.etree.ElementTree as ET

if not os.path.isfile(sys.argv[1]):
    sys.exit("drc_count: report %s missing" % sys.argv[1])
try:
    root = ET.parse(sys.argv[1]).getroot()
except ET.ParseError as e:
    sys.exit("drc_count: report %s does not parse: %s" % (sys.argv[1], e))
items = root.find("items")
if items is None:
    sys.exit("drc_count: no <items> in %s" % sys.argv[1])
per = collections.Counter()
cells = collections.Counter()
for i in items.iter("item"):
    per[i.findtext("category", "?").strip("'")] += 1
    cells[i.findtext("cell", "?")] += 1
print("drc: %d items" % sum(per.values()))
for rule, n in sorted(per.items()):
    print("%s %d" % (rule, n))
for cell, n in sorted(cells.items()):
    print("cell:%s %d" % (cell, n))
