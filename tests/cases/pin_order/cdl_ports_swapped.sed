# expect: fail
# target: cdl
# Deliberate test bug: D and SI exchanged in the CDL's .SUBCKT line.
s/^\.SUBCKT og_sdfso_4 CLK D SE SI /.SUBCKT og_sdfso_4 CLK SI SE D /
