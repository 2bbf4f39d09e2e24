"""Items of a KLayout report database: total and per rule. Categories are always listed in the
report, so only <item> elements count. A missing or unreadable report is an error, never zero.
usage: $PYTHON_EXE drc_count.py REPORT.lyrdb   -> "drc: N items" then "RULE COUNT" lines"""
import collections
import sys
import xml.etree.ElementTree as ET

root = ET.parse(sys.argv[1]).getroot()
items = root.find("items")
if items is None:
    sys.exit("drc_count: no <items> in %s" % sys.argv[1])
per = collections.Counter(i.findtext("category", "?").strip("'") for i in items.iter("item"))
print("drc: %d items" % sum(per.values()))
for rule, n in sorted(per.items()):
    print("%s %d" % (rule, n))
