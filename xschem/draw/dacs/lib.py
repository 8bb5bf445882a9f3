import re
def parse(path):
    t = open(path).read()
    devs, ports, comments = {}, [], {}
    last = None
    for m in re.finditer(r'^(C|T) \{([^}]*)\} (\S+) (\S+) (\S+) (\S+)((?: \S+)*?) \{(.*?)\}\n', t, re.M | re.S):
        kind = m.group(1)
        if kind == 'C':
            sym, attrs = m.group(2), m.group(8)
            name = re.search(r'name=(\S+)', attrs).group(1)
            if 'pin.sym' in sym and sym.split('/')[-1] in ('ipin.sym', 'opin.sym', 'iopin.sym'):
                ports.append((sym, float(m.group(3)), float(m.group(4)), m.group(5), m.group(6), attrs)); last = None
            elif 'lab_pin' in sym:
                pass
            else:
                devs[name] = (sym, attrs); last = name
        else:
            if last:
                comments[last] = m.group(2)
            last = None
    return devs, ports, comments

class Sch:
    def __init__(self, src):
        self.devs, self.ports, self.comments = parse(src)
        self.out = ['v {xschem version=3.4.8RC file_version=1.3}', 'G {}', 'K {}', 'V {}', 'S {}', 'E {}']
        self.n = 0
        for p in self.ports:
            self.out.append('C {%s} %g %g %s %s {%s}' % (p[0], p[1], p[2], p[3], p[4], p[5]))
    def head(self, text, x, y):
        self.out.append('T {%s} %g %g 0 0 0.4 0.4 {}' % (text, x, y))
    def dev(self, name, x, y, rot=0, flip=0, cx=None, cy=None):
        sym, attrs = self.devs.pop(name)
        self.out.append('C {%s} %g %g %d %d {%s}' % (sym, x, y, rot, flip, attrs))
        c = self.comments.get(name)
        if c:
            c = re.sub(r'^(W=\S+\s*)?(L=\S+\s*)?', '', c) if re.match(r'^[WL]=', c) else c
            self.out.append('T {%s} %g %g 0 0 0.2 0.2 {}' % (c, x + 60 if cx is None else cx, y + 40 if cy is None else cy))
    def w(self, *pts):
        for (x1, y1), (x2, y2) in zip(pts, pts[1:]):
            self.out.append('N %g %g %g %g {}' % (x1, y1, x2, y2))
    def lab(self, lab, x, y, rot):
        self.n += 1
        self.out.append('C {devices/lab_pin.sym} %g %g %d 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, rot, self.n, lab))
    def wlab(self, lab, x, y, rot=0):
        self.n += 1
        self.out.append('C {devices/lab_wire.sym} %g %g %d 0 {name=l%d sig_type=std_logic lab=%s}' % (x, y, rot, self.n, lab))
    def bus(self, xs, y):
        xs = sorted(set(xs))
        for a, b in zip(xs, xs[1:]):
            self.w((a, y), (b, y))
    def save(self, path):
        assert not self.devs, self.devs
        open(path, 'w').write('\n'.join(self.out) + '\n')
