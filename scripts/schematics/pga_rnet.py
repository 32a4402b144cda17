import sys, os; sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from rnet_sch import Sch
W = 2e-6                      # common unit width
def seg_len(r):               # kit rppd: 70e-6/w + 260*l/(w+6n)
    return (r * 1.00299 - 70e-6/W) * (W + 6e-9) / 260.0   # 1.003: model reads 0.3% low
rb = [2000 * 10**(k/10) for k in range(13)]
seg = [rb[0]] + [rb[k] - rb[k-1] for k in range(1, 13)]
s = Sch()
ports = [('iopin','pp'),('iopin','pn'),('iopin','xsp'),('iopin','xsn'),('iopin','outp'),('iopin','outn')] + \
        [('ipin', f'g{k}') for k in range(10, -1, -1)] + [('iopin','vdd'),('iopin','vss')]
for i, (k, n) in enumerate(ports):
    s.pin(k, -400, i*40, n)
s.text(-400, -80, 'rppd w=2u all, l from kit formula; junction areas from w, l, ng (kit)')
# strings, one per side: outp -- tp0 -- ... -- tp12
for side, o, t, y0 in (('p', 'outp', 'tp', 0), ('n', 'outn', 'tn', 300)):
    s.text(0, y0 - 80, f'{side}-side string, Rb(k) = 2k*10^(k/10) from {o} to {t}k')
    for k in range(13):
        a = o if k == 0 else f'{t}{k-1}'
        L = round(seg_len(seg[k]) * 1e6 / 0.005) * 0.005
        s.rppd(k*200, y0, f'R{side}{k}', a, f'{t}{k}', 'vss', '2e-6', f'{L:.3f}e-6', 0,
               c=f'{seg[k]:.0f} ohm' if side == 'p' else None)
# per code: inverter, sense and entry gates, both sides
for k in range(11):
    x = k*300; y = 800
    g, gb = f'g{k}', f'gb{k}'
    s.pmos(x, y, f'MIP{k}', gb, g, 'vdd', 'vdd', '1u', '0.13u', 1, c='local inverter, drives 4 pmos gates' if k == 0 else None)
    s.nmos(x, y+100, f'MIN{k}', gb, g, 'vss', 'vss', '0.5u', '0.13u', 1)
    for j, (side, xs, p, t) in enumerate((('p', 'xsp', 'pp', 'tp'), ('n', 'xsn', 'pn', 'tn'))):
        yy = y + 300 + j*500
        # sense: tap k to x node, D (inner diffusion) at x
        s.nmos(x, yy, f'MSN{side}{k}', xs, g, f'{t}{k}', 'vss', '1.8u', '0.5u', int('2'),
               c='L=0.5u: most g per junction, carries vcm' if k == 0 and j == 0 else None)
        s.pmos(x, yy+100, f'MSP{side}{k}', xs, gb, f'{t}{k}', 'vdd', '2.6u', '0.15u', int('2'),
               c='sense 10k at ss_cold, 30 fF for 11 off' if k == 0 and j == 0 else None)
        # entry: p node to tap k+2, D (inner) at tap, off the x node
        s.nmos(x, yy+250, f'MEN{side}{k}', *((p, g, f'{t}{k+2}') if '1'=='0' else (f'{t}{k+2}', g, p)), 'vss', '%gu' % (round(6 * min(float('2'), max(1, 10**((6-k)/10))) / 0.1) * 0.1), '0.5u', 2,
               c='entry 2.5k at ss_cold; 2x on codes 0-3 for ra' if k == 0 and j == 0 else None)
        s.pmos(x, yy+350, f'MEP{side}{k}', *((p, gb, f'{t}{k+2}') if '1'=='0' else (f'{t}{k+2}', gb, p)), 'vdd', '%gu' % (round(8 * min(float('2'), max(1, 10**((6-k)/10))) / 0.1) * 0.1), '0.15u', 2,
               c='L=0.15u: pmos helps above vcm' if k == 0 and j == 0 else None)
s.write(sys.argv[1])
for k in range(13): print(k, round(rb[k],1), round(seg[k],1), round(seg_len(seg[k])*1e6,3))
