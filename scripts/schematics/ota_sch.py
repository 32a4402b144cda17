# write an xschem schematic from a device list; every pin gets a lab_pin at its pin point
PINS = {
    'nmos': ('sg13g2_pr/sg13_lv_nmos.sym', {'d': (20, -30), 'g': (-20, 0), 's': (20, 30), 'b': (20, 0)}),
    'pmos': ('sg13g2_pr/sg13_lv_pmos.sym', {'s': (20, -30), 'g': (-20, 0), 'd': (20, 30), 'b': (20, 0)}),
    'rppd': ('sg13g2_pr/rppd.sym', {'p': (0, -30), 'm': (0, 30)}),
    'cmim': ('sg13g2_pr/cap_cmim.sym', {'c0': (0, -30), 'c1': (0, 30)}),
}

def row(y, items, x0=0, dx=300):
    """Devices of one row, 300 apart from x0."""
    return [(k, n, x0 + i * dx, y, a, nets, note) for i, (k, n, a, nets, note) in enumerate(items)]


def write(path, ports, devs, texts=()):
    out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
    for t, x, y in texts:
        out.append('T {%s} %d %d 0 0 0.3 0.3 {}' % (t, x, y))
    px, py = -400, -600
    for i, (kind, lab) in enumerate(ports):
        out.append('C {%s.sym} %d %d 0 0 {name=p%d lab=%s}' % (kind, px, py + 30 * i, i + 1, lab))
    n = 0
    for d in devs:
        kind, name, x, y, attrs, nets, note = d
        sym, pins = PINS[kind]
        if kind in ('nmos', 'pmos'):
            model = 'sg13_lv_' + kind
            a = 'name=%s l=%s w=%s ng=%s m=1 model=%s spiceprefix=X' % (name, attrs['l'], attrs['w'], attrs.get('ng', 1), model)
        elif kind == 'rppd':
            a = 'name=%s w=%s l=%s model=rppd body=%s spiceprefix=X b=0 m=1' % (name, attrs['w'], attrs['l'], attrs.get('body', 'vss'))
        else:
            a = 'name=%s model=cap_cmim w=%s l=%s m=1 spiceprefix=X' % (name, attrs['w'], attrs['l'])
        out.append('C {%s} %d %d 0 0 {%s}' % (sym, x, y, a))
        for pin, (dx, dy) in pins.items():
            if pin not in nets:
                continue
            n += 1
            flip = 0 if dx < 0 else 1
            out.append('C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}' % (x + dx, y + dy, flip, n, nets[pin]))
        if note:
            out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (note, x + 45, y + 40))
    open(path, 'w').write('\n'.join(out) + '\n')
