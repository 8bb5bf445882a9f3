import sys, re

from gen import *

def build(src, dst, place, groups, label_nets, headings):
    header, ports, devs, order = load(src)
    # absolute pins
    pins = []  # (dev, pin, net, (x,y), group)
    for n in order:
        d = devs[n]; x, y = place[n]
        d['nx'], d['ny'] = x, y
        for p, net in d['nets'].items():
            ox, oy = PINS[d['kind']][p]
            pins.append((n, p, net, (x + ox, y + oy), groups[n]))
    segs = []   # (net, seg)
    points = [(q[3], q[2]) for q in pins]  # (pt, net)
    labels = []  # (kind, pt, net, pinname)
    def ok(seg, net):
        if seg[0] == seg[1]: return False
        for pt, nn in points:
            if nn != net and on_seg(pt, seg): return False
        for nn, s in segs:
            if nn != net and (on_seg(seg[0], s) or on_seg(seg[1], s)): return False
        return True
    def add(seg, net):
        segs.append((net, seg)); points.append((seg[0], net)); points.append((seg[1], net))
    def connect(a, b, net):
        if a[0] == b[0] or a[1] == b[1]:
            cands = [[(a, b)]]
        else:
            cands = [[(a, (b[0], a[1])), ((b[0], a[1]), b)], [(a, (a[0], b[1])), ((a[0], b[1]), b)]]
        for c in cands:
            if all(ok(s, net) for s in c):
                for s in c: add(s, net)
                return True
        return False
    nets = {}
    for q in pins:
        nets.setdefault((q[2], q[4]), []).append(q)
    wired = {}
    for (net, g), qs in nets.items():
        if net in label_nets:
            for q in qs: labels.append(('pin', q[3], net, q[1]))
            continue
        tree = [qs[0]]; rest = qs[1:]; fallback = []
        while rest:
            best = None
            for r in rest:
                for t in tree:
                    dist = abs(r[3][0]-t[3][0]) + abs(r[3][1]-t[3][1])
                    if best is None or dist < best[0]: best = (dist, r, t)
            _, r, t = best
            rest.remove(r)
            # try nearest tree members in order
            done = False
            for t in sorted(tree, key=lambda t: abs(r[3][0]-t[3][0]) + abs(r[3][1]-t[3][1])):
                if connect(r[3], t[3], net): done = True; break
            if done:
                tree.append(r); rest.extend(fallback); fallback = []
            else: fallback.append(r)
        wired[(net, g)] = (tree, fallback)
    # labels for wired clusters
    for (net, g), (tree, fallback) in wired.items():
        for q in fallback: labels.append(('pin', q[3], net, q[1]))
        mysegs = [s for nn, s in segs if nn == net and any(on_seg(q[3], s) for q in tree)]
        if len(tree) == 1:
            labels.append(('pin', tree[0][3], net, tree[0][1]))
            continue
        placed = False
        for s in sorted(mysegs, key=lambda s: -(abs(s[0][0]-s[1][0]) + abs(s[0][1]-s[1][1]))):
            mx = (s[0][0] + s[1][0]) // 20 * 10; my = (s[0][1] + s[1][1]) // 20 * 10
            pt = (mx, my)
            if all(not (nn != net and on_seg(pt, ss)) for nn, ss in segs) and all(not (nn != net and p2 == pt) for p2, nn in points):
                labels.append(('wire', pt, net, 'h' if s[0][1] == s[1][1] else 'v')); placed = True; break
        if not placed: labels.append(('pin', tree[0][3], net, tree[0][1]))
    out = list(header) + list(ports)
    for t, x, y in headings:
        out.append('T {%s} %d %d 0 0 0.4 0.4 {}' % (t, x, y))
    for n in order:
        d = devs[n]
        out.append('C {%s} %d %d 0 0 {%s' % (d['sym'], d['nx'], d['ny'], d['body']))
        c = trim(d['comment'])
        if c: out.append('T {%s} %d %d 0 0 0.2 0.2 {}' % (c, d['nx'] + 50, d['ny'] + 34))
    for i, (net, s) in enumerate(segs):
        out.append('N %d %d %d %d {lab=%s}' % (s[0][0], s[0][1], s[1][0], s[1][1], net))
    k = 1
    for kind, pt, net, info in labels:
        if kind == 'wire':
            rot = '0 0' if info == 'h' else '3 0'
            out.append('C {devices/lab_wire.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}' % (pt[0], pt[1], rot, k, net))
        else:
            rot = {'G': '0 0', 'B': '2 0'}.get(info)
            if rot is None:
                # top pin or bottom pin
                rot = '1 0' if info in ('c0', 'P') else '3 0'
                if info in ('S', 'D'):
                    rot = None
            if rot is None:
                rot = '2 0'
            out.append('C {devices/lab_pin.sym} %d %d %s {name=l%d sig_type=std_logic lab=%s}' % (pt[0], pt[1], rot, k, net))
        k += 1
    open(dst, 'w').write('\n'.join(out) + '\n')
    nfb = sum(len(f) for t, f in wired.values())
    print('segments', len(segs), 'labels', len(labels), 'fallback pins', nfb, [ (q[0],q[1]) for t,f in wired.values() for q in f])
