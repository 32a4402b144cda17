#!/usr/bin/env python3
"""places cells/pga_foa.sch: pga_foa.py OUT.sch"""
import json, sys

P = dict(
    w1=3.0, l1=0.25,          # input pair unit
    lt=2.0, wf=2.0,           # mirror finger wf/lt, 1/7 of ib
    wsl=1.0, lsl=0.5,         # load source switch
    wl=1.0, ll=1.0,           # load unit
    wk=2.0, lk=0.25,          # cascode unit
    wd=0.3, ld=2.0,           # cascode bias diode
    w2=12.0, l2=0.15, ng2=2,  # stage-2 pmos unit
    ns=8,                     # sink fingers per unit
    wcm=4.0, lcm=0.5,         # cmfb pair
    rcm_l=290.0, rcm_w=0.5,   # cm sense resistors
    ccm=0.0,                  # cm sense feedforward caps
    cu_w=8.1, cu_l=8.1,       # cc unit
    rc_w=0.5, rc_l=9.5,       # rc for unit branch
    tgn=0.5, tgp=3.0,         # cc tg per unit
    g2n=0.5, g2p=2.0,         # stage-2 gate tg per unit
    cb_w=5.39, cb_l=5.39,     # lead cap
    sw_w=0.5,                 # cpn switch per 0.1 pF
)

SYM = {
    'n': 'sg13g2_pr/sg13_lv_nmos.sym', 'p': 'sg13g2_pr/sg13_lv_pmos.sym',
    'r': 'sg13g2_pr/rppd.sym', 'c': 'sg13g2_pr/cap_cmim.sym',
}
PINS = {
    'n': {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)},
    'p': {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)},
    'r': {'p': (0, -30), 'm': (0, 30)},
    'c': {'p': (0, -30), 'm': (0, 30)},
}

lines = []
INTENT = []
nlab = [0]
ntxt = []


def fmt(v):
    s = ('%.4f' % v).rstrip('0').rstrip('.')
    return s


def lab(x, y, net, right):
    nlab[0] += 1
    lines.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x, y, 1 if right else 0, nlab[0], net))


def dev(kind, name, x, y, nets, comment=None, **kw):
    if kind in 'np':
        attr = 'name=%s l=%su w=%su ng=%d m=1 model=%s spiceprefix=X' % (
            name, fmt(kw['l']), fmt(kw['w']), kw.get('ng', 1),
            'sg13_lv_nmos' if kind == 'n' else 'sg13_lv_pmos')
    elif kind == 'r':
        attr = 'name=%s w=%se-6 l=%se-6 model=rppd body=vss spiceprefix=X b=0 m=1' % (
            name, fmt(kw['w']), fmt(kw['l']))
    else:
        attr = 'name=%s model=cap_cmim w=%se-6 l=%se-6 m=1 spiceprefix=X' % (
            name, fmt(kw['w']), fmt(kw['l']))
    lines.append('C {%s} %d %d 0 0 {%s}' % (SYM[kind], x, y, attr))
    order = {'n': 'dgsb', 'p': 'dgsb', 'r': 'pm', 'c': 'pm'}[kind]
    INTENT.append((name, [nets[q] for q in order] + (['vss'] if kind == 'r' else [])))
    for pin, net in nets.items():
        dx, dy = PINS[kind][pin]
        lab(x + dx, y + dy, net, dx > 0)
    if comment:
        lines.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (comment, x + 40, y - 50))


def nmos(name, x, y, d, g, s, b='vss', c=None, **kw):
    dev('n', name, x, y, dict(d=d, g=g, s=s, b=b), c, **kw)


def pmos(name, x, y, d, g, s, b='vdd', c=None, **kw):
    dev('p', name, x, y, dict(d=d, g=g, s=s, b=b), c, **kw)


def res(name, x, y, a, b, c=None, **kw):
    dev('r', name, x, y, dict(p=a, m=b), c, **kw)


def cap(name, x, y, a, b, c=None, **kw):
    dev('c', name, x, y, dict(p=a, m=b), c, **kw)


def inv(tag, x, y, a, y_, c=None):
    pmos('MI%sp' % tag, x, y - 60, y_, a, 'vdd', c=c, w=0.6, l=0.13)
    nmos('MI%sn' % tag, x, y + 60, y_, a, 'vss', w=0.3, l=0.13)


def tg(tag, x, y, a, b, on, off, wn, wp, c=None, well=None):
    nmos('MT%sn' % tag, x, y, a, on, b, c=c, w=wn, l=0.13, ng=max(1, int(round(wn / 0.5))))
    pmos('MT%sp' % tag, x + 160, y, b, off, a, b=well, w=wp, l=0.13, ng=max(1, int(round(wp / 1.0))))


ports = [('xsp', 'ipin'), ('xsn', 'ipin'), ('outp', 'opin'), ('outn', 'opin'),
         ('pp', 'iopin'), ('pn', 'iopin')] + \
    [('sec%d' % i, 'ipin') for i in (3, 2, 1, 0)] + \
    [('cc%d' % i, 'ipin') for i in (3, 2, 1, 0)] + \
    [('cpn%d' % i, 'ipin') for i in (3, 2, 1, 0)] + \
    [('vcm', 'ipin'), ('ib', 'iopin'), ('en', 'ipin'), ('vdd', 'iopin'), ('vss', 'iopin')]

hdr = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}',
       'T {mos as/ad/ps/pd left unset: the kit computes them from w, l, ng} -400 -200 0 0 0.3 0.3 {}']
for i, (n, t) in enumerate(ports):
    lines.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (t, -400, i * 40, i + 1, n))

X0 = 0
row = [0]


def newrow(title):
    row[0] += 1
    y = row[0] * 400
    lines.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (title, X0, y - 150))
    return y


# bias and enable
y = newrow('bias, enable')
nmos('MB0', 0, y, 'ib', 'ib', 'vss', c='7 fingers: 1.43u per finger', w=7 * P['wf'], l=P['lt'], ng=7)
nmos('MB1', 400, y, 'ib', 'enb', 'vss', c='off: bias to vss', w=0.3, l=0.13)
inv('en', 700, y, 'en', 'enb')
pmos('MB2', 1000, y, 'cma', 'en', 'vdd', w=0.3, l=0.13)
pmos('MB3', 1200, y, 'cmb', 'en', 'vdd', w=0.3, l=0.13)
pmos('MB4', 1400, y, 'n1p', 'en', 'vdd', w=0.3, l=0.13)
pmos('MB5', 1600, y, 'n1n', 'en', 'vdd', c='off: stage 2 off', w=0.3, l=0.13)

# output cmfb
y = newrow('output cmfb')
res('RCp', 0, y, 'outp', 'vocm', c='150k: light load on out', w=P['rcm_w'], l=P['rcm_l'])
res('RCn', 200, y, 'outn', 'vocm', w=P['rcm_w'], l=P['rcm_l'])
if P['ccm'] > 0:
    cap('CCp', 1800, y, 'outp', 'vocm', c='feedforward: cm loop phase', w=P['ccm'], l=P['ccm'])
    cap('CCn', 1950, y, 'outn', 'vocm', w=P['ccm'], l=P['ccm'])
nmos('MC1', 400, y, 'cma', 'vocm', 'cmt', c='weak inversion: headroom', w=P['wcm'], l=P['lcm'])
nmos('MC2', 600, y, 'cmb', 'vcm', 'cmt', w=P['wcm'], l=P['lcm'])
nmos('MC3', 800, y, 'cmt', 'ib', 'vss', c='10u tail', w=7 * P['wf'], l=P['lt'], ng=7)
pmos('MC4', 1000, y, 'cma', 'cma', 'sla', c='7 load units: 5u', w=7 * P['wl'], l=P['ll'], ng=7)
pmos('MC5', 1200, y, 'cmb', 'cmb', 'slb', w=7 * P['wl'], l=P['ll'], ng=7)
pmos('MC7', 1400, y, 'sla', 'vss', 'vdd', c='dummy source switch: same drop as loads', w=3.5 * P['wsl'], l=P['lsl'], ng=7)
pmos('MC8', 1600, y, 'slb', 'vss', 'vdd', w=3.5 * P['wsl'], l=P['lsl'], ng=7)

# cascode bias: vcas = vs(pair) + vgs(MD)
y = newrow('cascode bias')
nmos('MD1', 0, y, 'vdd', 'vcm', 'sr', c='pair replica: sr = vs', w=P['w1'], l=P['l1'])
nmos('MD2', 200, y, 'sr', 'ib', 'vss', c='1.43u', w=P['wf'], l=P['lt'])
nmos('MD6', 1000, y, 'vbp', 'ib', 'vss', c='1.43u', w=P['wf'], l=P['lt'])
pmos('MD7', 1200, y, 'vbp', 'vbp', 'vdd', w=2 * P['wl'], l=P['ll'], ng=2)
pmos('MD3', 400, y, 'vcas', 'vbp', 'vdd', c='0.71u', w=P['wl'], l=P['ll'])
pmos('MD8', 1400, y, 'vbp', 'en', 'vdd', w=0.3, l=0.13)

nmos('MD4', 600, y, 'vcas', 'vcas', 'sr', c='narrow: vgs_k + vds_1', w=P['wd'], l=P['ld'])
nmos('MD5', 800, y, 'vcas', 'enb', 'vss', w=0.3, l=0.13)

# sections
for k in (0, 1, 2, 3):
    m = 1 << k
    s = str(k)
    y = newrow('section %d, %d unit%s' % (k, m, 's' if m > 1 else ''))
    inv('s' + s, 0, y, 'sec' + s, 'secb' + s)
    nmos('MS%sa' % s, 200, y, 'gn' + s, 'sec' + s, 'ib', w=0.3, l=0.13)
    nmos('MS%sb' % s, 350, y, 'gn' + s, 'secb' + s, 'vss', c='off: tail, sink off' if k == 0 else None, w=0.3, l=0.13)
    pmos('MS%sc' % s, 600, y, 'sl' + s, 'secb' + s, 'vdd', c='source switch: loads off; full vgs at ss_cold' if k == 0 else None,
         w=P['wsl'] * m, l=P['lsl'], ng=m)
    nmos('MT%s' % s, 800, y, 't' + s, 'gn' + s, 'vss', c='1.43u per unit' if k == 0 else None, w=m * P['wf'], l=P['lt'], ng=m)
    nmos('MK%sp' % s, 950, y + 200, 'n1n', 'vcas', 'c1n' + s, c='cascode: a1 > 35 dB' if k == 0 else None, w=P['wk'] * m, l=P['lk'], ng=m)
    nmos('MK%sn' % s, 1100, y + 200, 'n1p', 'vcas', 'c1p' + s, w=P['wk'] * m, l=P['lk'], ng=m)
    nmos('M1%sp' % s, 950, y, 'c1n' + s, 'xsp', 't' + s, c='small: Cx budget' if k == 0 else None, w=P['w1'] * m, l=P['l1'], ng=m)
    nmos('M1%sn' % s, 1100, y, 'c1p' + s, 'xsn', 't' + s, w=P['w1'] * m, l=P['l1'], ng=m)
    pmos('ML%sp' % s, 1250, y, 'n1p', 'cma', 'sl' + s, c='l=1u: rout, match' if k == 0 else None, w=P['wl'] * m, l=P['ll'], ng=m)
    pmos('ML%sn' % s, 1400, y, 'n1n', 'cma', 'sl' + s, w=P['wl'] * m, l=P['ll'], ng=m)
    tg('G%sp' % s, 1550, y, 'n1p', 'g2p' + s, 'sec' + s, 'secb' + s, P['g2n'] * m, P['g2p'] * m, well='g2p' + s,
       c='pmos well on gate side: no body effect on, reverse when off' if k == 0 else None)
    tg('G%sn' % s, 1900, y, 'n1n', 'g2n' + s, 'sec' + s, 'secb' + s, P['g2n'] * m, P['g2p'] * m, well='g2n' + s)
    pmos('MS%se' % s, 2250, y, 'g2p' + s, 'sec' + s, 'vdd', w=0.3, l=0.13)
    pmos('MS%sf' % s, 2400, y, 'g2n' + s, 'sec' + s, 'vdd', c='off: stage 2 gate to vdd' if k == 0 else None, w=0.3, l=0.13)
    pmos('M2%sp' % s, 2550, y, 'outp', 'g2p' + s, 'vdd', c='short l: gm2 for p2; wide: n1 up' if k == 0 else None,
         w=P['w2'] * m, l=P['l2'], ng=P['ng2'] * m)
    pmos('M2%sn' % s, 2700, y, 'outn', 'g2n' + s, 'vdd', w=P['w2'] * m, l=P['l2'], ng=P['ng2'] * m)
    nmos('M3%sp' % s, 2850, y, 'outp', 'gn' + s, 'vss', c='8 fingers: >= 12u per unit' if k == 0 else None,
         w=P['ns'] * m * P['wf'], l=P['lt'], ng=P['ns'] * m)
    nmos('M3%sn' % s, 3000, y, 'outn', 'gn' + s, 'vss', w=P['ns'] * m * P['wf'], l=P['lt'], ng=P['ns'] * m)

# miller arrays
for side in 'pn':
    y = newrow('cc array, %s side' % ('outp' if side == 'p' else 'outn'))
    x = 0
    for k, m in (('b', 1), ('0', 1), ('1', 2), ('2', 4), ('3', 8)):
        if k == 'b':
            on, off = 'vdd', 'vss'
        else:
            on, off = 'cc' + k, 'ccb' + k
            if side == 'p':
                inv('c' + k, x, y, 'cc' + k, 'ccb' + k)
            x += 150
        tg('C%s%s' % (k, side), x, y, 'n1' + side, 'cr%s%s' % (k, side), on, off, P['tgn'] * m, P['tgp'] * m, well='n1' + side,
           c='base tg always on; pmos bulk on n1: ron at ss_cold' if k == 'b' else None)
        res('RC%s%s' % (k, side), x + 330, y, 'cr%s%s' % (k, side), 'ct%s%s' % (k, side),
            c='rc 5k + ron: rc*cc same in every branch' if k == 'b' else None, w=P['rc_w'] * m, l=P['rc_l'])
        cap('CC%s%s' % (k, side), x + 430, y, 'ct%s%s' % (k, side), 'out' + side,
            c='%d cu, cu = 0.1p' % m if m > 1 or k == 'b' else None, w=P['cu_w'] * m, l=P['cu_l'])
        x += 600

# lead caps
y = newrow('lead caps')
cap('CBp', 0, y, 'xsp', 'outp', c='cb = 0.585 cx, cx = 76f', w=P['cb_w'], l=P['cb_l'])
cap('CBn', 200, y, 'xsn', 'outn', w=P['cb_w'], l=P['cb_l'])

# cpn arrays
CPN = (('3', 64.8, 8.1, 8), ('2', 32.4, 8.1, 4), ('1', 16.2, 8.1, 2), ('0', 8.1, 8.1, 1))
for side, node in (('p', 'pp'), ('n', 'pn')):
    y = newrow('cpn array at %s' % node)
    cap('CP%sb' % side, 0, y, node, 'vss', c='0.25p base', w=12.85, l=12.85)
    x = 250
    for k, w, l, m in CPN:
        cap('CP%s%s' % (side, k), x, y, node, 'bp%s%s' % (side, k), c='%.1fp' % (0.1 * m), w=8.14 * m, l=8.14)
        nmos('MP%s%s' % (side, k), x + 100, y + 100, 'bp%s%s' % (side, k), 'cpn' + k, 'vss',
             c='ron*c < 0.5n at ss_cold' if k == '3' else None, w=P['sw_w'] * m, l=0.13, ng=m)
        x += 350

open(sys.argv[1], 'w').write('\n'.join(hdr + lines) + '\n')
