"""Small writer for wired xschem leaf schematics."""
import re

PINS = {
    'nmos': {'D': (20, -30), 'G': (-20, 0), 'B': (20, 0), 'S': (20, 30)},
    'pmos': {'S': (20, -30), 'G': (-20, 0), 'B': (20, 0), 'D': (20, 30)},
    'two': {'A': (0, -30), 'B': (0, 30)},
}


def xform(p, rot, flip):
    x, y = p
    if flip:
        x = -x
    for _ in range(rot):
        x, y = -y, x
    return x, y


class Sheet:
    def __init__(self, header):
        self.header = header
        self.lines = []
        self.points = set()
        self.segments = []
        self.dx = 0

    def raw(self, text):
        self.lines.append(text)

    def inst(self, sym, kind, x, y, rot, flip, props):
        x += self.dx
        self.lines.append('C {%s} %d %d %d %d {%s}' % (sym, x, y, rot, flip, props))
        pins = {}
        for name, p in PINS[kind].items():
            dx, dy = xform(p, rot, flip)
            pins[name] = (x + dx, y + dy)
            self.points.add((x + dx, y + dy))
        return pins

    def label(self, x, y, net, rot=0, wire=False):
        x += self.dx
        sym = 'devices/lab_wire.sym' if wire else 'devices/lab_pin.sym'
        self.lines.append('C {%s} %d %d %d 0 {name=l%d sig_type=std_logic lab=%s}'
                          % (sym, x, y, rot, len(self.lines), net))
        self.points.add((x, y))

    def text(self, s, x, y, size=0.2, right=False):
        x += self.dx
        self.lines.append('T {%s} %d %d 0 %d %s %s {}' % (s, x, y, 1 if right else 0, size, size))

    def wire(self, *pts):
        pts = [(x + self.dx, y) for x, y in pts]
        for a, b in zip(pts, pts[1:]):
            assert a[0] == b[0] or a[1] == b[1], (a, b)
            self.segments.append((a, b))
            self.points.add(a)
            self.points.add(b)

    def write(self, path):
        out = []
        for a, b in self.segments:
            cuts = [a, b]
            for p in self.points:
                if p in (a, b):
                    continue
                if a[0] == b[0] == p[0] and min(a[1], b[1]) < p[1] < max(a[1], b[1]):
                    cuts.append(p)
                if a[1] == b[1] == p[1] and min(a[0], b[0]) < p[0] < max(a[0], b[0]):
                    cuts.append(p)
            cuts.sort()
            for c, d in zip(cuts, cuts[1:]):
                out.append('N %d %d %d %d {}' % (c[0], c[1], d[0], d[1]))
        with open(path, 'w') as f:
            f.write(self.header)
            f.write('\n'.join(self.lines + out) + '\n')


def originals(path):
    text = open(path).read()
    props = {}
    for m in re.finditer(r'^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*?)\}$', text, re.S | re.M):
        name = re.match(r'name=(\S+)', m.group(6)).group(1)
        props[name] = (m.group(1), m.group(6))
    return text, props
