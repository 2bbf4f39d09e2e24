# Deliberate test bug: a line no LEF reader knows added inside the committed OGLE LEF; the block build must stop, naming it.
# input: ogle_lef
# expect: OGLE LEF .*/lef/ogle.lef does not parse
sed -i "/^MACRO og_sdfso_4/a @@ garbled ;" "$1"
