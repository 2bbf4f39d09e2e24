#!/usr/bin/env python3
"""Function check of a netlist of og_sdfso_4_c in ngspice (tt, 1.8 V, 25 C).
usage: func.py NETLIST [SUBCKT]   (run in a scratch folder; writes deck and log there)
Drives D, SI, SE, CLK through a fixed sequence; after each rising edge checks
Q and SO against next = SE ? SI : D. Exit 0 when every check passes."""
import os, subprocess, sys
net = os.path.abspath(sys.argv[1]); sub = sys.argv[2] if len(sys.argv) > 2 else 'og_sdfso_4_c'
kit = os.path.join(os.environ['PDK_ROOT'], os.environ['PDK'], 'libs.tech/combined/sky130.lib.spice')
T = 4.0  # clock period, ns
# (D, SI, SE) applied mid-low phase of each cycle; rising edge at k*T + T/2... see below
seq = [(1,0,0),(0,1,0),(1,1,0),(0,0,1),(0,1,1),(1,0,1),(1,1,1),(0,0,0),(1,0,0),(1,0,0),(0,1,1),(0,0,1)]
def pwl(vals):  # value changes at t = k*T + 0.2 ns (clock low), 50 ps edges
    pts = ['0 %g' % (1.8*vals[0])]
    for k, v in enumerate(vals[1:], 1):
        t = k*T + 0.2
        pts += ['%gn %g' % (t, 1.8*vals[k-1]), '%gn %g' % (t+0.05, 1.8*v)]
    return 'PWL(' + ' '.join(pts) + ')'
n = len(seq)
stop = n*T + 1
with open('func.sp', 'w') as f:
    f.write('* og_sdfso_4_c function\n.lib "%s" tt\n.include "%s"\n' % (kit, net))
    f.write('VDD vdd 0 1.8\nVSS vss 0 0\n')
    for name, i in (('D',0),('SI',1),('SE',2)):
        f.write('V%s %s 0 %s\n' % (name, name.lower(), pwl([s[i] for s in seq])))
    # clock: low for first half, rising edge at k*T + T/2 + 1
    f.write('VCLK clk 0 PULSE(0 1.8 %gn 50p 50p %gn %gn)\n' % (T/2+1, T/2-0.05, T))
    f.write('X1 clk d se si vss vss vdd vdd q so %s\n' % sub)
    f.write('CQ q 0 10f\nCSO so 0 2f\n')
    f.write('.option reltol=1e-4\n.tran 10p %gn\n.control\nrun\n' % stop)
    for k in range(n):
        t = k*T + T/2 + 1 + 1.5  # 1.5 ns after the rising edge
        f.write('meas tran q%d find v(q) at=%gn\nmeas tran so%d find v(so) at=%gn\n' % (k, t, k, t))
    f.write('quit\n.endc\n.end\n')
out = subprocess.run(['ngspice', '-b', 'func.sp'], capture_output=True, text=True).stdout
open('func.log', 'w').write(out)
vals = {}
for line in out.splitlines():
    p = line.split()
    if len(p) >= 3 and p[1] == '=' and (p[0].startswith('q') or p[0].startswith('so')):
        vals[p[0]] = float(p[2])
bad = 0
for k, (d, si, se) in enumerate(seq):
    want = si if se else d
    for s in ('q', 'so'):
        v = vals.get('%s%d' % (s, k))
        ok = v is not None and abs(v - 1.8*want) < 0.2
        bad += not ok
        if not ok: print('FAIL edge %d %s=%s want %d' % (k, s, v, want))
print('%d checks, %d failed' % (2*n, bad))
sys.exit(1 if bad else 0)
