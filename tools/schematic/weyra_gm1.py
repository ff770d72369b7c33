import draw
from draw import emit, inverter, label, nor, pfet_rail, place, text, wire

draw.VDD, draw.VSS = -650, 300
VDD, VSS = draw.VDD, draw.VSS

place('p1', -100, VDD, 0, 1); place('p2', -100, VSS, 0, 1)
wire(-100, VDD, 9100, VDD, 'vdd'); wire(-100, VSS, 9100, VSS, 'vss')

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

# input chopper, the cross-coupling sits in the bus order
y0 = -150
for xk, nmos, pmos, bus, node, nmos_gate, pmos_gate in [(3300, 'M25', 'M26', 'inp', 'g_p', 'pa_d', 'pa_n'),
                                                              (3800, 'M31', 'M32', 'inp', 'g_n', 'pb_d', 'pb_n'),
                                                              (4300, 'M27', 'M28', 'inn', 'g_n', 'pa_d', 'pa_n'),
                                                              (4800, 'M29', 'M30', 'inn', 'g_p', 'pb_d', 'pb_n')]:
    place(nmos, xk, y0); place(pmos, xk+260, y0, 2, 1)
    for x in (xk+20, xk+280):
        wire(x, y0-30, x, y0-60, bus); wire(x, y0+30, x, y0+60, node)
    wire(xk+20, y0-60, xk+280, y0-60, bus); wire(xk+150, y0-60, xk+150, y0-110, bus)
    wire(xk+20, y0+60, xk+280, y0+60, node); wire(xk+150, y0+60, xk+150, y0+(150 if node == 'g_p' else 110), node)
    wire(xk-20, y0, xk-60, y0, nmos_gate); label(xk-60, y0, nmos_gate)
    wire(xk+240, y0, xk+200, y0, pmos_gate); label(xk+200, y0, pmos_gate)
    wire(xk+20, y0, xk+110, y0, 'vss'); label(xk+110, y0, 'vss', 1)
    wire(xk+280, y0, xk+340, y0, 'vdd'); label(xk+340, y0, 'vdd', 1)
wire(3200, y0-110, 3950, y0-110, 'inp'); place('p3', 3200, y0-110, 0, 1)
wire(3200, y0-200, 4450, y0-200, 'inn'); wire(4450, y0-200, 4450, y0-110, 'inn'); wire(4450, y0-110, 4950, y0-110, 'inn')
place('p4', 3200, y0-200, 0, 1)
wire(3950, y0+110, 4450, y0+110, 'g_n'); label(4200, y0+110, 'g_n')
wire(3450, y0+150, 4950, y0+150, 'g_p'); label(4200, y0+150, 'g_p')
text('input chopper, small for charge injection', 3300, y0-260)

draw.shift = 1200
# gm1 core
XL, XR = 4400, 4800
place('M33', 4580, -520); pfet_rail(4600, -520); wire(4600, -490, 4600, -450, 'tail')
place('p10', 4500, -520); wire(4500, -520, 4560, -520, 'vbp')
text('7 uA, gm1 against the load noise', 4700, -530)
wire(XL-30, -450, XR+30, -450, 'tail'); label(4600, -450, 'tail', 1)
place('M34', XL+20, -380, 0, 1); place('M35', XR-20, -380)
wire(XL, -410, XL, -450, 'tail'); wire(XR, -410, XR, -450, 'tail')
wire(XL, -380, XL-30, -380, 'tail'); wire(XL-30, -380, XL-30, -450, 'tail')
wire(XR, -380, XR+30, -380, 'tail'); wire(XR+30, -380, XR+30, -450, 'tail')
wire(XL+40, -380, XL+80, -380, 'g_p'); label(XL+80, -380, 'g_p', 1)
wire(XR-40, -380, XR-80, -380, 'g_n'); label(XR-80, -380, 'g_n')
text('200 um2 for 0.55 mV sigma, near weak inversion', XL-60, -390, 1)
wire(XL, -350, XL, -290, 'd_n'); label(XL, -330, 'd_n', 1)
wire(XR, -350, XR, -290, 'd_p'); label(XR, -330, 'd_p')
place('M36', XL+20, -260, 0, 1); place('M37', XR-20, -260)
wire(XL, -260, XL-30, -260, 'd_n'); wire(XL-30, -260, XL-30, -320, 'd_n'); wire(XL-30, -320, XL, -320, 'd_n')
wire(XR, -260, XR+30, -260, 'd_p'); wire(XR+30, -260, XR+30, -320, 'd_p'); wire(XR+30, -320, XR, -320, 'd_p')
wire(XL+40, -260, XR-40, -260, 'vcp'); place('p11', 4600, -220, 3, 0); wire(4600, -260, 4600, -220, 'vcp')
text('lvt cascode keeps the pair saturated at vicm 0', XL-60, -270, 1)
wire(XL, -230, XL, -110, 'a_n'); wire(XR, -230, XR, -110, 'a_p')
wire(XL, -170, XL-100, -170, 'a_n'); place('p6', XL-100, -170, 0, 1)
wire(XR, -170, XR+100, -170, 'a_p'); place('p5', XR+100, -170)
place('M38', XL+20, -80, 0, 1); place('M39', XR-20, -80)
wire(XL+40, -80, XR-40, -80, 'vcn'); place('p12', 4600, -40, 3, 0); wire(4600, -80, 4600, -40, 'vcn')
text('load cascodes', XL-60, -90, 1)
wire(XL, -50, XL, 50, 's_n'); label(XL, 0, 's_n', 1)
wire(XR, -50, XR, 50, 's_p'); label(XR, 0, 's_p')
place('M40', XL+20, 80, 0, 1); place('M41', XR-20, 80)
wire(XL+40, 80, XR-40, 80, 'hold'); label(4600, 80, 'hold')
text('L of 10 for flicker, W/L for saturation at ff_hot', XL-60, 70, 1)
wire(XL, 110, XL, VSS, 'vss'); wire(XR, 110, XR, VSS, 'vss')
wire(XL, -80, XL-30, -80, 'vss'); wire(XL-30, -80, XL-30, VSS, 'vss'); wire(XL, 80, XL-30, 80, 'vss')
wire(XR, -80, XR+30, -80, 'vss'); wire(XR+30, -80, XR+30, VSS, 'vss'); wire(XR, 80, XR+30, 80, 'vss')

# common-mode sense
s = 300
place('M42', 5470+s, -500, 0, 1); place('M57', 5630+s, -500)
wire(5450+s, -530, 5450+s, VDD, 'vdd'); wire(5650+s, -530, 5650+s, VDD, 'vdd')
wire(5450+s, -500, 5420+s, -500, 'vdd'); wire(5420+s, -500, 5420+s, VDD, 'vdd')
wire(5650+s, -500, 5680+s, -500, 'vdd'); wire(5680+s, -500, 5680+s, VDD, 'vdd')
wire(5490+s, -500, 5610+s, -500, 'vbp'); label(5550+s, -500, 'vbp')
wire(5450+s, -470, 5450+s, -380, 'ct'); wire(5650+s, -470, 5650+s, -380, 'ct')
text('common-mode sense, 0.5 uA', 5380+s, -510, 1)
text('gm_c tail share, holds nodes a on vcm', 5760+s, -510)
wire(5220+s, -380, 5880+s, -380, 'ct'); label(5550+s, -380, 'ct', 1)
place('M43', 5270+s, -300, 0, 1); place('M45', 5430+s, -300); place('M44', 5670+s, -300, 0, 1); place('M46', 5830+s, -300)
for X in (5250, 5450, 5650, 5850):
    wire(X+s, -330, X+s, -380, 'ct')
for X, d in ((5250, -30), (5450, 30), (5650, -30), (5850, 30)):
    wire(X+s, -300, X+d+s, -300, 'ct'); wire(X+d+s, -300, X+d+s, -380, 'ct')
wire(5290+s, -300, 5310+s, -300, 'a_p'); label(5310+s, -300, 'a_p', 1)
wire(5410+s, -300, 5390+s, -300, 'a_n'); label(5390+s, -300, 'a_n')
wire(5690+s, -300, 5810+s, -300, 'vcm'); place('p13', 5750+s, -260, 3, 0); wire(5750+s, -300, 5750+s, -260, 'vcm')
text('sense pair, low W/L keeps the crossover below the hold node pole', 5160+s, -310, 1)
for a, b, net in ((5250, 5450, 'sense'), (5650, 5850, 'cmfb')):
    wire(a+s, -270, a+s, -220, net); wire(b+s, -270, b+s, -220, net); wire(a+s, -220, b+s, -220, net)
# cascoded diodes
place('M55', 5330+s, 0); place('M47', 5330+s, 150)
wire(5350+s, -220, 5350+s, -30, 'sense'); label(5350+s, -160, 'sense'); wire(5350+s, 30, 5350+s, 120, 'sense_d'); label(5350+s, 75, 'sense_d', 1)
wire(5350+s, 180, 5350+s, VSS, 'vss'); wire(5350+s, 0, 5380+s, 0, 'vss'); wire(5380+s, 0, 5380+s, VSS, 'vss'); wire(5350+s, 150, 5380+s, 150, 'vss')
wire(5310+s, 0, 5290+s, 0, 'vcn'); label(5290+s, 0, 'vcn')
wire(5310+s, 150, 5250+s, 150, 'sense'); wire(5250+s, 150, 5250+s, -100, 'sense'); wire(5250+s, -100, 5350+s, -100, 'sense')
place('M56', 5770+s, 0, 0, 1); place('M48', 5770+s, 150, 0, 1)
wire(5750+s, -220, 5750+s, -30, 'cmfb'); label(5750+s, -160, 'cmfb', 1)
wire(5750+s, 30, 5750+s, 120, 'cmfb_d'); label(5750+s, 75, 'cmfb_d')
wire(5750+s, 180, 5750+s, VSS, 'vss'); wire(5750+s, 0, 5720+s, 0, 'vss'); wire(5720+s, 0, 5720+s, VSS, 'vss'); wire(5750+s, 150, 5720+s, 150, 'vss')
wire(5790+s, 0, 5810+s, 0, 'vcn'); label(5810+s, 0, 'vcn', 1)
wire(5790+s, 150, 5850+s, 150, 'cmfb'); wire(5850+s, 150, 5850+s, -100, 'cmfb'); wire(5850+s, -100, 5750+s, -100, 'cmfb')
text('cascodes give the diodes the load drain voltage', 5870+s, -10)
text('unit of the loads, one fourteenth of their current', 5870+s, 140)

# hold switch
inverter(6700, 'M49', 'M50', 'integrate', 'int_n'); inverter(6920, 'M51', 'M52', 'int_n', 'int_on')
place('p9', 6600, -150); wire(6600, -150, 6660, -150, 'integrate')
wire(6720, -150, 6880, -150, 'int_n'); label(6800, -150, 'int_n')
text('hold drive', 6760, -600)
wire(6940, -330, 7200, -330, 'int_on'); wire(7200, -330, 7200, -290, 'int_on'); label(7070, -330, 'int_on')
place('M53', 7200, -270, 3, 1); place('M54', 7450, -270, 3, 1)
wire(7100, -250, 7170, -250, 'cmfb'); label(7100, -250, 'cmfb')
wire(7200, -250, 7200, -170, 'vss'); label(7200, -170, 'vss', 1)
wire(7450, -250, 7450, -170, 'vss'); label(7450, -170, 'vss', 1)
wire(7230, -250, 7420, -250, 'hold')
wire(7480, -250, 7510, -250, 'hold'); wire(7510, -250, 7510, -130, 'hold'); wire(7510, -130, 7340, -130, 'hold'); wire(7340, -130, 7340, -250, 'hold')
wire(7450, -290, 7450, -330, 'int_n'); label(7450, -330, 'int_n')
place('C1', 7300, -100)
wire(7300, -250, 7300, -130, 'hold'); label(7300, -160, 'hold'); wire(7300, -70, 7300, VSS, 'vss')
text('holds the load gates while Cs is away, the loop has no pole to spare then', 7110, -400)
text('dummy takes back the hold switch charge', 7530, -260)
text('0.2 pF, small beside the load gates for the same pole', 7320, -50)
draw.shift = 0
text('weyra_gm1', -100, -780)

emit()
