import draw
from draw import emit, inverter, label, nand, nor, nor3, pfet_rail, place, text, wire

draw.VDD, draw.VSS = -900, 400
VDD, VSS = draw.VDD, draw.VSS

place('p1', -100, VDD, 0, 1); place('p2', -100, VSS, 0, 1)
wire(-100, VDD, 13100, VDD, 'vdd'); wire(-100, VSS, 13100, VSS, 'vss')

X = nor(100, 'M1', 'M2', 'M3', 'M4', 'chop2', 'qb', 'qa', 'q', mirror_b=True, pin_a='p8')
text('phase latch, set by chop1', X+110, -490)
X = nor(600, 'M5', 'M6', 'M7', 'M8', 'chop1', 'q', 'qc', 'qb', pin_a='p7')
text('reset by chop2', X+110, -490)
X = nor(1100, 'M9', 'M10', 'M11', 'M12', 'qb', 'pb_d', 'pa1', 'pa')
text('break-before-make', X+110, -490)
nor(1600, 'M13', 'M14', 'M15', 'M16', 'q', 'pa_d', 'pb1', 'pb')

# switch drives
for x, pmos, nmos, a, out in [(2200, 'M17', 'M18', 'pa', 'pa_n'), (2420, 'M19', 'M20', 'pa_n', 'pa_d'),
                         (2700, 'M21', 'M22', 'pb', 'pb_n'), (2920, 'M23', 'M24', 'pb_n', 'pb_d')]:
    inverter(x, pmos, nmos, a, out)
text('drives', 2260, -600)
label(2160, -100, 'pa'); wire(2220, -150, 2380, -150, 'pa_n'); label(2300, -150, 'pa_n')
wire(2440, -200, 2520, -200, 'pa_d'); label(2520, -200, 'pa_d', 1)
label(2660, -100, 'pb'); wire(2720, -150, 2880, -150, 'pb_n'); label(2800, -150, 'pb_n')
wire(2940, -200, 3020, -200, 'pb_d'); label(3020, -200, 'pb_d', 1)

# integrate and shuffle timing
inverter(3300, 'M29', 'M30', 'integrate', 'int_n'); inverter(3520, 'M31', 'M32', 'int_n', 'int_on')
place('p9', 3200, -100); wire(3200, -100, 3260, -100, 'integrate')
wire(3320, -150, 3480, -150, 'int_n'); label(3400, -150, 'int_n')
wire(3540, -200, 3620, -200, 'int_on'); label(3620, -200, 'int_on', 1)
text('local drives', 3360, -600)
inverter(3800, 'M33', 'M34', 'shuffle', 'sh_n')
place('p10', 3700, -100); wire(3700, -100, 3760, -100, 'shuffle')
wire(3820, -200, 3900, -200, 'sh_n'); label(3900, -200, 'sh_n', 1)
X = nor(4200, 'M66', 'M35', 'M67', 'M36', 'cross', 'sh_n', 'shp', 'sh_on')
text('shuffle waits for cross to fall', X+110, -490)
inverter(4800, 'M37', 'M38', 'rr_en', 'bypass')
place('p12', 4700, -100); wire(4700, -100, 4760, -100, 'rr_en')
wire(4820, -200, 4900, -200, 'bypass'); label(4900, -200, 'bypass', 1)
inverter(5020, 'M39', 'M40', 'clear', 'clear_n')
place('p11', 4940, -100); wire(4940, -100, 4980, -100, 'clear')
wire(5040, -200, 5120, -200, 'clear_n'); label(5120, -200, 'clear_n', 1)
nand(5400, 'M41', 'M42', 'M43', 'M44', 'clear_n', 'rr_en', 'tie1', 'tie')
text('tie = clear or not rr_en', 5340, -560, 1)
X = nor3(6200, 'M60', 'M68', 'M61', 'M62', 'M69', 'M63', 'integrate', 'done_n', 'sh_on', 'rs1', 'rs2', 'restore')
text('restore = gap after the shuffle', X+110, -730)
X = nor3(7000, 'M78', 'M79', 'M80', 'M81', 'M82', 'M83', 'int_on', 'shuffle', 'done', 'cr1', 'cr2', 'cross')
text('cross = gap before the shuffle, after integrate has opened', X+110, -730)
X = nor(7900, 'M70', 'M71', 'M72', 'M73', 'integrate', 'done_n', 'dl1', 'done')
text('shuffle-done latch, set by shuffle, cleared by integrate', X+110, -490)
nor(8700, 'M74', 'M75', 'M76', 'M77', 'shuffle', 'done', 'dl2', 'done_n')

# ripple reduction, p plates on the left column and n plates on the right
XP, XN = 9900, 11100
XC = (XP + XN) // 2
place('M57', XC-20, -800); pfet_rail(XC, -800); wire(XC, -770, XC, -740, 'ctail')
place('p13', XC-100, -800); wire(XC-100, -800, XC-40, -800, 'vbp')
text('0.25 uA, twice its 4/4 share', XC+60, -810)
wire(XP-30, -740, XN+30, -740, 'ctail'); label(XC, -740, 'ctail', 1)
place('M58', XP-20, -680); place('M59', XN+20, -680, 0, 1)
text('0.85/16 for 0.6 uS at ff_hot, strong inversion over +-0.2 V', XP+120, -700)
text('top of each Cs to the bottom of the other: keeps the difference, clears the sum', XP+300, -560)
text('integrate switches', XP+70, -545)
text('22 pF, correction gain near 1.3 per frame', XP+100, -350)
text('shuffle switches', XP-290, -400)
text('bypass with ripple reduction off', XP-280, -255)
text('gm_c gates to vsh', XP-560, -140)
text('hold, 0.5 pF', XP-290, -50)
text('bottom plates back to vcm before Cs returns, so n1 pays no charge', XP+60, 80)
for side, X, d, f, a, sample, share, cap, bypass, shuffle, restore, gate, hold, tie, integrate, top, bottom, pin_a in (
        ('p', XP, 1, 0, 'a_p', 'M45', 'M49', 'C1', 'M53', 'M51', 'M64', 'gc_p', 'C3', 'M55', 'M47', 'cs_pt', 'cs_pb', 'p3'),
        ('n', XN, -1, 1, 'a_n', 'M46', 'M50', 'C2', 'M54', 'M52', 'M65', 'gc_n', 'C4', 'M56', 'M48', 'cs_nt', 'cs_nb', 'p4')):
    # correction pair
    wire(X, -710, X, -740, 'ctail'); wire(X, -680, X+30*d, -680, 'ctail'); wire(X+30*d, -680, X+30*d, -740, 'ctail')
    wire(X, -650, X, -560, a); wire(X, -600, X+100*d, -600, a); place(pin_a, X+100*d, -600, 0, f)
    # integrate switch
    place(sample, X-20*d, -530, 0, f)
    wire(X-40*d, -530, X-70*d, -530, 'int_on'); label(X-70*d, -530, 'int_on', f)
    wire(X, -530, X+30*d, -530, 'vss'); label(X+30*d, -530, 'vss', 1-f)
    wire(X, -500, X, -370, top); label(X, -420 if side == 'p' else -395, top, 1-f)
    place(cap, X, -340, 0, f)
    # shuffle switch to the gm_c gate and its hold capacitor
    if side == 'p':
        place(share, X-180, -470, 1, 0)
    else:
        place(share, X+180, -470, 3, 1)
    wire(X-150*d, -450, X, -450, top)
    wire(X-180*d, -490, X-180*d, -510, 'sh_on'); label(X-180*d, -510, 'sh_on', f)
    wire(X-180*d, -450, X-180*d, -425, 'vss'); label(X-180*d, -425, 'vss', 1)
    wire(X-210*d, -450, X-300*d, -450, gate); wire(X-300*d, -680, X-300*d, -130, gate); wire(X-300*d, -680, X-40*d, -680, gate)
    label(X-300*d, -550, gate, f)
    place(hold, X-300*d, -100); wire(X-300*d, -70, X-300*d, VSS, 'vss')
    if side == 'p':
        place(tie, X-400, -270, 1, 0)
    else:
        place(tie, X+400, -270, 3, 1)
    wire(X-370*d, -250, X-300*d, -250, gate)
    wire(X-400*d, -290, X-400*d, -310, 'tie'); label(X-400*d, -310, 'tie', f)
    wire(X-400*d, -250, X-400*d, -225, 'vss'); label(X-400*d, -225, 'vss', 1)
    wire(X-430*d, -250, X-480*d, -250, 'vsh'); label(X-480*d, -250, 'vsh', f)
    # bypass across the plates
    place(bypass, X-120*d, -340, 0, f)
    wire(X, -400, X-100*d, -400, top); wire(X-100*d, -400, X-100*d, -370, top)
    wire(X-100*d, -310, X-100*d, -280, bottom); wire(X-100*d, -280, X, -280, bottom)
    wire(X-140*d, -340, X-160*d, -340, 'bypass'); label(X-160*d, -340, 'bypass', f)
    wire(X-100*d, -340, X-70*d, -340, 'vss'); label(X-70*d, -340, 'vss', 1-f)
    # bottom plate switches
    wire(X, -310, X, 0, bottom); label(X, -100, bottom, 1-f)
    if side == 'p':
        place(shuffle, X+150, -270, 3, 1); place(restore, X+150, -70, 3, 1)
    else:
        place(shuffle, X-150, -270, 1, 0); place(restore, X-150, -70, 1, 0)
    for y, control, net, pin in ((-250, 'sh_on', 'vsh', 'p15'), (-50, 'restore', 'vcm', 'p14')):
        wire(X, y, X+120*d, y, bottom); wire(X+180*d, y, X+230*d, y, net)
        if side == 'p':
            place(pin, X+230, y)
        else:
            label(X-230, y, net)
        wire(X+150*d, y-40, X+150*d, y-60, control); label(X+150*d, y-60, control, f)
        wire(X+150*d, y, X+150*d, y+25, 'vss'); label(X+150*d, y+25, 'vss', 1)
    # integrate switch to the chopper
    place(integrate, X-20*d, 30, 0, f)
    wire(X-40*d, 30, X-70*d, 30, 'int_on'); label(X-70*d, 30, 'int_on', f)
    wire(X, 30, X+30*d, 30, 'vss'); label(X+30*d, 30, 'vss', 1-f)
    wire(X, 60, X, 120, 'b_' + side); label(X, 120, 'b_' + side, f)

# cross switches, the one crossing of the two sides
place('M84', XP+300, -470, 3, 1); place('M85', XN-300, -440, 1, 0)
wire(XP, -450, XP+270, -450, 'cs_pt'); wire(XP+330, -450, XC-20, -450, 'cs_nb'); wire(XC-20, -450, XC-20, -130, 'cs_nb'); wire(XC-20, -130, XN, -130, 'cs_nb')
wire(XN-270, -420, XN, -420, 'cs_nt'); wire(XN-330, -420, XC+20, -420, 'cs_pb'); wire(XC+20, -420, XC+20, -150, 'cs_pb'); wire(XC+20, -150, XP, -150, 'cs_pb')
wire(XP+300, -490, XP+300, -510, 'cross'); label(XP+300, -510, 'cross')
wire(XN-300, -460, XN-300, -480, 'cross'); label(XN-300, -480, 'cross')
wire(XP+300, -450, XP+300, -425, 'vss'); label(XP+300, -425, 'vss', 1)
wire(XN-300, -420, XN-300, -395, 'vss'); label(XN-300, -395, 'vss', 1)

# output chopper
for xk, dev, top, bottom, g in ((11900, 'M25', 'b_p', 'n1_p', 'pa_d'), (12200, 'M27', 'b_p', 'n1_n', 'pb_d'),
                                (12500, 'M26', 'b_n', 'n1_n', 'pa_d'), (12800, 'M28', 'b_n', 'n1_p', 'pb_d')):
    place(dev, xk, -150)
    wire(xk+20, -180, xk+20, -260, top); wire(xk+20, -120, xk+20, -40 if bottom == 'n1_n' else 0, bottom)
    wire(xk-20, -150, xk-60, -150, g); label(xk-60, -150, g)
    wire(xk+20, -150, xk+60, -150, 'vss'); label(xk+60, -150, 'vss', 1)
wire(11850, -260, 12220, -260, 'b_p'); label(11850, -260, 'b_p')
wire(12520, -260, 12890, -260, 'b_n'); label(12890, -260, 'b_n', 1)
wire(12220, -40, 12520, -40, 'n1_n'); wire(12370, -40, 12370, -350, 'n1_n'); wire(12370, -350, 13000, -350, 'n1_n'); place('p6', 13000, -350)
wire(11920, 0, 12820, 0, 'n1_p'); wire(12820, 0, 13000, 0, 'n1_p'); place('p5', 13000, 0)
text('output chopper, nmos alone near vcm', 11850, -420)
text('weyra_rrn', -100, -1030)

emit()
