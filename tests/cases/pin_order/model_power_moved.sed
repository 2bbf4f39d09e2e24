# expect: fail
# target: v
# Deliberate test bug: the model's power pins listed last, after Q and SO (the order the
# kit's models use, not this library's one order).
1,/^);/{
/^`ifdef USE_POWER_PINS$/,/^`endif$/d
s/^    SO$/    SO\n`ifdef USE_POWER_PINS\n    ,VGND, VNB, VPB, VPWR\n`endif/
}
