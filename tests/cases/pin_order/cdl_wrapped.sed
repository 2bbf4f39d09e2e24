# expect: pass
# target: cdl
# Twin of cdl_ports_swapped: the same .SUBCKT line split after SI onto a "+" line, the
# order unchanged.
s/^\(\.SUBCKT og_sdfso_4 CLK D SE SI\) /\1\n+ /
