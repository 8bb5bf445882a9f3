import re, sys

def parse(path):
    txt = open(path).read().split('\n')
    elems = []; cur = None
    for line in txt:
        if re.match(r'^[vGKVSECTNLBAP] ', line) or re.match(r'^[vGKVSE] \{', line):
            cur = [line]; elems.append(cur)
        else:
            if cur is not None: cur.append(line)
    return ['\n'.join(e) for e in elems]

PINS = {
 'sg13_lv_nmos': {'D': (20, -30), 'G': (-20, 0), 'B': (20, 0), 'S': (20, 30)},
 'sg13_lv_pmos': {'D': (20, 30), 'G': (-20, 0), 'B': (20, 0), 'S': (20, -30)},
 'rppd': {'P': (0, -30), 'M': (0, 30)},
 'cap_cmim': {'c0': (0, -30), 'c1': (0, 30)},
}

def load(path):
    elems = parse(path)
    header, ports, devs, order = [], [], {}, []
    last = None
    for e in elems:
        m = re.match(r'^C \{([^}]*)\} (\S+) (\S+) (\S+) (\S+) \{(.*)', e, re.S)
        if e.startswith('T ') and last:
            devs[last]['comment'] = re.match(r'^T \{(.*?)\}', e).group(1); continue
        if not m:
            if e[0] in 'vGKVSE': header.append(e)
            continue
        sym, x, y = m.group(1), int(m.group(2)), int(m.group(3))
        assert m.group(4) == '0' and m.group(5) == '0' or 'lab_pin' in sym or 'pin.sym' in sym
        rest = m.group(6)
        if sym.endswith(('ipin.sym', 'opin.sym', 'iopin.sym')):
            ports.append(e); continue
        if 'lab_pin' in sym:
            lab = re.search(r'lab=(\S+)\}', e).group(1)
            d = devs[last]
            off = (x - d['x'], y - d['y'])
            pin = [p for p, o in PINS[d['kind']].items() if o == off]
            assert len(pin) == 1, (last, off)
            d['nets'][pin[0]] = lab
            continue
        name = re.search(r'name=(\S+)', rest).group(1)
        kind = sym.split('/')[-1][:-4]
        devs[name] = dict(sym=sym, kind=kind, x=x, y=y, body=rest, nets={}, comment='')
        order.append(name); last = name
    return header, ports, devs, order

def on_seg(p, s):
    (x1, y1), (x2, y2) = s
    if x1 == x2 == p[0]:
        return min(y1, y2) <= p[1] <= max(y1, y2)
    if y1 == y2 == p[1]:
        return min(x1, x2) <= p[0] <= max(x1, x2)
    return False

def trim(c):
    m = re.match(r'^\s*((W|L|ng)=\S+\s+|[\d.]+u x [\d.]+u\s+)+', c)
    if m and m.end() < len(c): c = c[m.end():]
    elif m: c = ''
    return c.strip()
