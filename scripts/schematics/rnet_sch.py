# tiny xschem text writer: devices at rotation 0, every pin labelled
class Sch:
    def __init__(self):
        self.lines = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.nl = 0
        self.names = set()
    def _lab(self, x, y, net):
        key = (x, y)
        if not hasattr(self, 'pts'): self.pts = {}
        assert self.pts.get(key, net) == net, f'label clash at {key}: {self.pts[key]} vs {net}'
        self.pts[key] = net
        self.nl += 1
        self.lines.append(f'C {{lab_pin.sym}} {x} {y} 0 0 {{name=l{self.nl} lab={net}}}')
    def _chk(self, name):
        assert name not in self.names, name
        self.names.add(name)
    def pin(self, kind, x, y, net):
        self.nl += 1
        self.lines.append(f'C {{{kind}.sym}} {x} {y} 0 0 {{name=p{self.nl} lab={net}}}')
    def text(self, x, y, s):
        self.lines.append(f'T {{{s}}} {x} {y} 0 0 0.2 0.2 {{}}')
    def nmos(self, x, y, name, d, g, s, b, w, l, ng=1, c=None):
        self._mos('sg13_lv_nmos', x, y, name, w, l, ng, c)
        self._lab(x+20, y-30, d); self._lab(x-20, y, g); self._lab(x+20, y+30, s); self._lab(x+20, y, b)
    def pmos(self, x, y, name, d, g, s, b, w, l, ng=1, c=None):
        self._mos('sg13_lv_pmos', x, y, name, w, l, ng, c)
        self._lab(x+20, y-30, s); self._lab(x-20, y, g); self._lab(x+20, y+30, d); self._lab(x+20, y, b)
    def _mos(self, model, x, y, name, w, l, ng, c):
        self._chk(name)
        self.lines.append(f'C {{sg13g2_pr/{model}.sym}} {x} {y} 0 0 {{name={name} l={l} w={w} ng={ng} m=1 model={model} spiceprefix=X}}')
        if c: self.text(x+40, y+20, c)
    def rppd(self, x, y, name, p, m, body, w, l, b=0, c=None):
        self._chk(name)
        self.lines.append(f'C {{sg13g2_pr/rppd.sym}} {x} {y} 0 0 {{name={name} w={w} l={l} model=rppd body={body} spiceprefix=X b={b} m=1}}')
        self._lab(x, y-30, p); self._lab(x, y+30, m)
        if c: self.text(x+40, y+20, c)
    def cmim(self, x, y, name, c0, c1, w, l, c=None):
        self._chk(name)
        self.lines.append(f'C {{sg13g2_pr/cap_cmim.sym}} {x} {y} 0 0 {{name={name} model=cap_cmim w={w} l={l} m=1 spiceprefix=X}}')
        self._lab(x, y-30, c0); self._lab(x, y+30, c1)
        if c: self.text(x+40, y+20, c)
    def write(self, path):
        open(path, 'w').write('\n'.join(self.lines) + '\n')
