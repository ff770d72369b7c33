VDD, VSS = -650, 300
shift = 0
places, texts, raw = [], [], []
labels = 0


def place(name, x, y, rotation=0, flip=0):
    places.append(f'C {name} {x + shift} {y} {rotation} {flip}')


def text(words, x, y, flip=0):
    texts.append(f'T {words}|{x + shift} {y} {flip}')


def wire(x1, y1, x2, y2, net):
    raw.append(f'N {x1 + shift} {y1} {x2 + shift} {y2} {{lab={net}}}')


def label(x, y, net, flip=0):
    global labels
    labels += 1
    raw.append(f'C {{devices/lab_pin.sym}} {x + shift} {y} 0 {flip} {{name=l{labels} lab={net}}}')


def emit():
    print('\n'.join(places + texts + ['RAW'] + raw))


# source and body to the rail, X is the source and drain column
def pfet_rail(X, y):
    wire(X, y-30, X, VDD, 'vdd'); wire(X, y, X+30, y, 'vdd'); wire(X+30, y, X+30, VDD, 'vdd')


def nfet_rail(X, y):
    wire(X, y+30, X, VSS, 'vss'); wire(X, y, X+30, y, 'vss'); wire(X+30, y, X+30, VSS, 'vss')


def nor(x0, pmos_a, pmos_b, nmos_a, nmos_b, a, b, middle, out, mirror_b=False, pin_a=None):
    X = x0 + 160
    place(pmos_a, x0+140, -480); place(pmos_b, x0+140, -360, 2 if mirror_b else 0, 1 if mirror_b else 0)
    place(nmos_a, x0, 150); place(nmos_b, x0+140, 150)
    pfet_rail(X, -480); wire(X, -360, X+30, -360, 'vdd'); wire(X+30, -360, X+30, -480, 'vdd')
    wire(X, -450, X, -390, middle); label(X, -420, middle, 1)
    wire(X, -330, X, 120, out); wire(x0+20, 120, x0+20, 80, out); wire(x0+20, 80, X, 80, out)
    wire(X, -200, X+80, -200, out); label(X+80, -200, out, 1)
    nfet_rail(x0+20, 150); nfet_rail(X, 150)
    wire(x0+120, -480, x0-40, -480, a); wire(x0-40, -480, x0-40, 150, a); wire(x0-40, 150, x0-20, 150, a)
    if pin_a:
        place(pin_a, x0-100, -100); wire(x0-100, -100, x0-40, -100, a)
    else:
        label(x0-40, -100, a)
    wire(x0+120, -360, x0+100, -360, b); wire(x0+100, -360, x0+100, 150, b); wire(x0+100, 150, x0+120, 150, b)
    label(x0+100, -100, b)
    return X


def inverter(x, pmos, nmos, a, out):
    place(pmos, x, -480); place(nmos, x, 150)
    pfet_rail(x+20, -480); nfet_rail(x+20, 150)
    wire(x+20, -450, x+20, 120, out)
    wire(x-20, -480, x-40, -480, a); wire(x-40, -480, x-40, 150, a); wire(x-40, 150, x-20, 150, a)


def nor3(x0, p1, p2, p3, n1, n2, n3, a, b, c, m1, m2, out):
    X = x0 + 160
    place(p1, x0+140, -720); place(p2, x0+140, -600); place(p3, x0+140, -480)
    pfet_rail(X, -720)
    for y in (-600, -480):
        wire(X, y, X+30, y, 'vdd'); wire(X+30, y, X+30, y-120, 'vdd')
    wire(X, -690, X, -630, m1); label(X, -660, m1, 1)
    wire(X, -570, X, -510, m2); label(X, -540, m2, 1)
    for y, gate in ((-720, a), (-600, b), (-480, c)):
        wire(x0+120, y, x0+90, y, gate); label(x0+90, y, gate)
    for x, nmos, gate in zip((x0-300, x0-80, x0+140), (n1, n2, n3), (a, b, c)):
        place(nmos, x, 150); nfet_rail(x+20, 150)
        wire(x-20, 150, x-50, 150, gate); label(x-50, 150, gate)
        wire(x+20, 120, x+20, 80, out)
    wire(X, -450, X, 80, out); wire(x0-280, 80, X, 80, out)
    wire(X, -200, X+80, -200, out); label(X+80, -200, out, 1)
    return X


def nand(x0, pmos_a, pmos_b, nmos_a, nmos_b, a, b, middle, out):
    place(pmos_a, x0, -480); place(pmos_b, x0+200, -480); place(nmos_a, x0+200, 30); place(nmos_b, x0+200, 150)
    pfet_rail(x0+20, -480); pfet_rail(x0+220, -480)
    wire(x0+20, -450, x0+20, -420, out); wire(x0+20, -420, x0+220, -420, out); wire(x0+220, -450, x0+220, 0, out)
    wire(x0+220, 60, x0+220, 120, middle); label(x0+220, 90, middle, 1)
    wire(x0+220, 180, x0+220, VSS, 'vss'); wire(x0+220, 30, x0+250, 30, 'vss'); wire(x0+250, 30, x0+250, VSS, 'vss')
    wire(x0+220, 150, x0+250, 150, 'vss')
    for x, y, gate in ((x0-20, -480, a), (x0+180, -480, b), (x0+180, 30, a), (x0+180, 150, b)):
        wire(x, y, x-30, y, gate); label(x-30, y, gate)
    wire(x0+220, -200, x0+300, -200, out); label(x0+300, -200, out, 1)
